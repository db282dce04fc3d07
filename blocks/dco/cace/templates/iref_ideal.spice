* The ideal IREF as a stand-in for the bias block (diagnostic variant only: bospur.flow feeds
* with ideal=True, `python -m bospur.flow sim --block dco --ideal-feeds`; never a signed-off
* figure).  Same pins as the bias block's subcircuit; its value and line sensitivity per corner
* come from iref.lib (irefp, irs), which every DCO bench loads.
.subckt bias VDD VSS IOUT_DCO IOUT_AUX
Biref VDD IOUT_DCO I = irefp * (1 + irs * (V(VDD, VSS) - 1.2))
Raux IOUT_AUX VSS 1G
.ends bias
