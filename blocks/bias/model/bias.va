// bias: behavioural model of the CMOS bias for the HBT DCO core (Bospur).
// For the top-level bench and the loop model: the module has the block's name and the block's
// ports in the block's order (block.yaml pins; bospur.ports holds every view to them), so a
// netlist instances it where the block goes; IOUT_DCO drives the DCO model's IREF (the DCO
// model's fit_model.py --check instances the two so).  The transistor-level block is
// blocks/bias/xschem/bias.sch.  Parameters between the FIT markers are
// written by fit_model.py from the measured typical-corner figures
// (build/bias/results/schematic.json); do not edit them by hand.
`include "disciplines.vams"

module bias(VDD, VSS, IOUT_DCO, IOUT_AUX);
    inout VDD, VSS, IOUT_DCO, IOUT_AUX;
    electrical VDD, VSS, IOUT_DCO, IOUT_AUX;

    // FIT BEGIN
    parameter real i0 = 9.66996e-05;
    parameter real sens = 0.0420189;
    parameter real sens2 = -0.059225;
    parameter real ratio_aux = 0.478391;
    parameter real iq = 2.95486e-05;
    // FIT END
    parameter real vdd_nom = 1.2;     // where i0 is given
    parameter real v_on = 0.75;       // supply at which the start-up circuit has the core running
    parameter real v_sat = 0.08;      // output compliance: headroom of the cascoded PMOS output

    real v, en, i, hd, ha;

    analog begin
        v  = V(VDD, VSS);
        en = 0.5 * (1.0 + tanh((v - v_on) / 0.03));
        // the line: the bench's currents rise faster near 1.08 V than near 1.32 V (a quadratic;
        // the DCO model's pushing is calibrated with this reference, so its slope matters)
        i  = i0 * (1.0 + sens * (v - vdd_nom) + sens2 * (v - vdd_nom) * (v - vdd_nom)) * en;
        hd = V(VDD, IOUT_DCO);
        ha = V(VDD, IOUT_AUX);
        // current sources out of VDD into each output, collapsing as headroom vanishes
        I(VDD, IOUT_DCO) <+ i * tanh(max(hd, 0.0) / v_sat);
        I(VDD, IOUT_AUX) <+ ratio_aux * i * tanh(max(ha, 0.0) / v_sat);
        // the block's own branches (core, cascode bias, start-up)
        I(VDD, VSS) <+ iq * en * (1.0 + sens * (v - vdd_nom) + sens2 * (v - vdd_nom) * (v - vdd_nom));
    end
endmodule
