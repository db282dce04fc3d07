// dco: behavioural model of the LC DCO with coded supply-ripple replication (Bospur).
// For the top-level bench and the loop model: the module has the block's name and the block's
// ports in the block's order (block.yaml pins, the symbol, the LEF and the netlist's .subckt line:
// bospur.ports holds them to each other), so a netlist instances it where the block goes, by
// position (an N line against `.model <m> dco`).  The transistor-level block is
// blocks/dco/xschem/dco.sch.  Parameters between the FIT markers are written by fit_model.py
// from the measured typical-corner tables (the tuning staircase, the pushing calibration traces
// and the IREF sweep under build/dco); do not edit them by hand.
//
// IREF:       the tail mirror's diode: the pin sinks iref = ((V(IREF) - vir0) / kvir)^2 to VSS,
//             and that current sets the core: as in the block, the tail mirrors IREF.
// Core:       i_core = sum_k t_k (gk iref + hk), t = (1, dv, c, dv c), dv = VDD - vnom,
//             c = replication code / 127: the mirror ratio and the replication's share of the
//             diode current, both moved by the supply and the code.
// Frequency:  1/fb^2 = kc0 + kcc*cw + kcf*fw + kcc2*cw^2   (cw, fw: coarse/fine words, bit =
//             capacitor in; an LC tank: 1/f^2 = 4 pi^2 L C, C nearly linear in the words)
//             f = fb + int_vnom^VDD K(R, v) dv + D,  K(R, VDD) = sum_ij aij R^i (VDD - vnom)^j
//             (the pushing as calibrated with the bias block's own reference, whose current
//             follows the supply as irb(VDD) = irb0 + irb1 dv + irb2 dv^2, the bias model's
//             IOUT_DCO), and
//             D = Phi(i_core) - Phi(i_core at irb(VDD)), Phi(i) = sum_k (pk + qk fb/5GHz) (i/mA)^k:
//             the core current's own pull on the frequency (the HBTs' capacitance at large swing),
//             zero when IREF is the reference the pushing was measured with.  Fed any other IREF
//             (an ideal source, another bias), the frequency and the current follow it as the
//             block's do; fed the bias model, the pair reproduces the benches.
// Output:     a quadrature oscillator (states x, y) at 2 pi f with amplitude regulation to
//             swing(i_core, fb)/2, V(OUTP, OUTN) = x, common mode vcm below VDD; no state grows
//             with time.
// Operating-point values (ngspice: @<instance>[name]): freq (Hz), iref, icore (A), swing (Vpp).
`include "disciplines.vams"
`include "constants.vams"

module dco(VDD, VSS, IREF, OUTP, OUTN, C0, C1, C2, C3, F0, F1, F2, F3, F4,
           R0, R1, R2, R3, R4, R5, R6);
    inout VDD, VSS;
    input IREF;
    output OUTP, OUTN;
    input C0, C1, C2, C3, F0, F1, F2, F3, F4, R0, R1, R2, R3, R4, R5, R6;
    electrical VDD, VSS, IREF, OUTP, OUTN, C0, C1, C2, C3, F0, F1, F2, F3, F4;
    electrical R0, R1, R2, R3, R4, R5, R6;
    electrical x, y;

    // FIT BEGIN
    parameter real a00 = -1.307799e+07;
    parameter real a01 = -6.079071e+07;
    parameter real a02 = 1.379538e+08;
    parameter real a10 = 2.846874e+05;
    parameter real a11 = 3.337267e+06;
    parameter real a12 = -1.263158e+06;
    parameter real a20 = 1.028840e+02;
    parameter real a21 = -3.239962e+04;
    parameter real a22 = -4.098842e+04;
    parameter real kc0 = 2.957661e-20;
    parameter real kcc = 1.658959e-21;
    parameter real kcf = 7.884302e-23;
    parameter real kcc2 = 1.486454e-24;
    parameter real irb0 = 9.669960e-05;
    parameter real irb1 = 4.063211e-06;
    parameter real irb2 = -5.727034e-06;
    parameter real vir0 = 1.286515e-01;
    parameter real kvir = 2.796141e+01;
    parameter real g0 = 4.121660e+01;
    parameter real g1 = 1.068102e+01;
    parameter real g2 = 8.306659e+00;
    parameter real g3 = 4.519584e+00;
    parameter real h0 = -8.173079e-04;
    parameter real h1 = 4.629775e-04;
    parameter real h2 = -8.701539e-04;
    parameter real h3 = -4.657666e-03;
    parameter real p1 = 1.310104e+08;
    parameter real p2 = -5.323927e+07;
    parameter real p3 = 1.009853e+07;
    parameter real q1 = -1.997566e+08;
    parameter real q2 = 8.379165e+07;
    parameter real q3 = -1.470992e+07;
    parameter real s0 = 2.204355e+00;
    parameter real s1 = -2.976734e+00;
    parameter real s2 = -2.123523e+00;
    parameter real s3 = 3.000389e+00;
    parameter real s4 = 4.065025e-01;
    parameter real s5 = -4.881758e-01;
    // FIT END
    parameter real vnom = 1.2;       // supply where fb is given
    parameter real vcm_drop = 0.0;   // output common mode below VDD (centre-tapped tank at VDD)
    parameter real lam = 0.05;       // amplitude-regulation rate, relative to w
    parameter real rout = 50.0;      // output resistance
    parameter real gmin_iref = 1e-9; // leak of the IREF pin below the diode's knee

    (*desc="oscillation frequency", units="Hz"*) real freq;
    (*desc="current into IREF", units="A"*) real iref;
    (*desc="core supply current", units="A"*) real icore;
    (*desc="differential swing", units="V"*) real swing;
    real v, cw, fw, rc, c, fb, dv, w, r2, amp, vov, icb, irb, in, inb, fn, phi, phib;

    analog function real soft;       // smooth max(a, lo): keeps currents and swings positive
        input a, lo, width;
        real a, lo, width, z;
        begin
            z = (a - lo) / width;
            soft = (z > 40) ? a : lo + width * ln(1 + exp(z));
        end
    endfunction

    analog begin
        v  = V(VDD, VSS);
        cw = (V(C0, VSS) > v / 2) + 2 * (V(C1, VSS) > v / 2) + 4 * (V(C2, VSS) > v / 2)
           + 8 * (V(C3, VSS) > v / 2);
        fw = (V(F0, VSS) > v / 2) + 2 * (V(F1, VSS) > v / 2) + 4 * (V(F2, VSS) > v / 2)
           + 8 * (V(F3, VSS) > v / 2) + 16 * (V(F4, VSS) > v / 2);
        rc = (V(R0, VSS) > v / 2) + 2 * (V(R1, VSS) > v / 2) + 4 * (V(R2, VSS) > v / 2)
           + 8 * (V(R3, VSS) > v / 2) + 16 * (V(R4, VSS) > v / 2) + 32 * (V(R5, VSS) > v / 2)
           + 64 * (V(R6, VSS) > v / 2);
        c  = rc / 127.0;
        dv = v - vnom;
        // the tail mirror's diode: IREF sinks the square-law current above its knee vir0
        vov  = V(IREF, VSS) - vir0;
        iref = (vov > 0) ? (vov / kvir) * (vov / kvir) : 0.0;
        I(IREF, VSS) <+ iref + gmin_iref * V(IREF, VSS);
        // the core current, and what it is with the reference the pushing was calibrated with
        irb   = irb0 + irb1 * dv + irb2 * dv * dv;
        icore = soft((g0 + g1 * dv + g2 * c + g3 * dv * c) * iref
                     + (h0 + h1 * dv + h2 * c + h3 * dv * c), 0.0, 1e-5);
        icb   = soft((g0 + g1 * dv + g2 * c + g3 * dv * c) * irb
                     + (h0 + h1 * dv + h2 * c + h3 * dv * c), 0.0, 1e-5);
        fb = 1.0 / sqrt(kc0 + kcc * cw + kcf * fw + kcc2 * cw * cw);
        fn = fb / 5e9;
        in = icore / 1e-3;
        inb = icb / 1e-3;
        phi  = (p1 + q1 * fn) * in  + (p2 + q2 * fn) * in * in  + (p3 + q3 * fn) * in * in * in;
        phib = (p1 + q1 * fn) * inb + (p2 + q2 * fn) * inb * inb + (p3 + q3 * fn) * inb * inb * inb;
        freq = fb + (a00 + a10 * rc + a20 * rc * rc) * dv
                  + (a01 + a11 * rc + a21 * rc * rc) * dv * dv / 2
                  + (a02 + a12 * rc + a22 * rc * rc) * dv * dv * dv / 3
                  + phi - phib;
        swing = soft(s0 + s1 * fn + (s2 + s3 * fn) * in + (s4 + s5 * fn) * in * in, 0.0, 1e-3);
        amp = swing / 2 + 1e-6;
        w  = 2 * `M_PI * freq;
        r2 = (V(x) * V(x) + V(y) * V(y)) / (amp * amp);
        // x' = -w y + lam w (1 - r2) x ;  y' = w x + lam w (1 - r2) y   (unit capacitors, scaled 1e-12)
        I(x) <+ 1e-12 * ddt(V(x)) + 1e-12 * w * (V(y) - lam * (1 - r2) * V(x));
        I(y) <+ 1e-12 * ddt(V(y)) - 1e-12 * w * (V(x) + lam * (1 - r2) * V(y));
        // a small kick so that the oscillator starts from the symmetric DC point
        I(x) <+ -1e-12 * 1e9 * 0.01 * amp * exp(-1e9 * $abstime);
        // outputs: differential x around the common mode, through rout
        I(OUTP, VSS) <+ (V(OUTP, VSS) - (v - vcm_drop + 0.5 * V(x))) / rout;
        I(OUTN, VSS) <+ (V(OUTN, VSS) - (v - vcm_drop - 0.5 * V(x))) / rout;
        I(VDD, VSS) <+ icore;
    end
endmodule
