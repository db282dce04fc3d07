// bias: behavioural model of the CMOS bias for the HBT DCO core (Bospur).
// For the top-level bench and the loop model; the transistor-level block is
// blocks/bias/xschem/bias.sch.  Parameters between the FIT markers are
// written by fit_model.py from the measured typical-corner figures
// (build/bias/results/schematic.json); do not edit them by hand.
`include "disciplines.vams"

module bias_va(VDD, VSS, IOUT_DCO, IOUT_AUX);
    inout VDD, VSS, IOUT_DCO, IOUT_AUX;
    electrical VDD, VSS, IOUT_DCO, IOUT_AUX;

    // FIT BEGIN
    parameter real i0 = 9.663e-05;
    parameter real sens = 0.0437;
    parameter real ratio_aux = 0.4784;
    parameter real iq = 2.955e-05;
    // FIT END
    parameter real vdd_nom = 1.2;     // where i0 is given
    parameter real v_on = 0.75;       // supply at which the start-up circuit has the core running
    parameter real v_sat = 0.08;      // output compliance: headroom of the cascoded PMOS output

    real v, en, i, hd, ha;

    analog begin
        v  = V(VDD, VSS);
        en = 0.5 * (1.0 + tanh((v - v_on) / 0.03));
        i  = i0 * (1.0 + sens * (v - vdd_nom)) * en;
        hd = V(VDD, IOUT_DCO);
        ha = V(VDD, IOUT_AUX);
        // current sources out of VDD into each output, collapsing as headroom vanishes
        I(VDD, IOUT_DCO) <+ i * tanh(max(hd, 0.0) / v_sat);
        I(VDD, IOUT_AUX) <+ ratio_aux * i * tanh(max(ha, 0.0) / v_sat);
        // the block's own branches (core, cascode bias, start-up)
        I(VDD, VSS) <+ iq * en * (1.0 + sens * (v - vdd_nom));
    end
endmodule
