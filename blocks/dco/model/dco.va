// dco: behavioural model of the LC DCO with coded supply-ripple replication (Bospur).
// For the top-level bench and the loop model: the module has the block's name and the block's
// ports in the block's order (block.yaml pins, the symbol, the LEF and the netlist's .subckt line:
// bospur.ports holds them to each other), so a netlist instances it where the block goes, by
// position (an N line against `.model <m> dco`).  The transistor-level block is
// blocks/dco/xschem/dco.sch.  Parameters between the FIT markers are written by fit_model.py
// from the measured typical-corner tables (the tuning staircase and the IREF sweep under
// build/dco, the pushing grid model/push_grid.yaml), and so are the statements between the PUSHING markers
// (the pushing table's interpolation); do not edit either by hand.
//
// IREF:       the tail mirror's diode: the pin sinks iref = ((V(IREF) - vir0) / kvir)^2 to VSS,
//             and that current sets the core: as in the block, the tail mirrors IREF.
// Core:       i_core = sum_k t_k (gk iref + hk), t = (1, dv, c, dv c), dv = VDD - vnom,
//             c = replication code / 127: the mirror ratio and the replication's share of the
//             diode current, both moved by the supply and the code.
// Frequency:  1/fb^2 = kc0 + kcc*cw + kcf*fw + kcc2*cw^2   (cw, fw: coarse/fine words, bit =
//             capacitor in; an LC tank: 1/f^2 = 4 pi^2 L C, C nearly linear in the words)
//             f = fb + int_vnom^VDD K(R, v) dv + D, K(R, VDD) the block's static pushing as
//             measured on a grid of replication codes R at the supply nodes (push_grid.yaml,
//             parameters kp<mV>_<code>, Hz/V): linear in R between grid codes and in VDD between
//             nodes (flat beyond the end nodes), its node values solved so that its mean over
//             each node's +-25 mV, the block's central difference, is that node's K; the shift
//             is its integral from vnom (issue 35: a 2x2 polynomial in R and VDD fitted near the
//             calibrated codes had a false null near code 115 at 1.32 V).  K is the pushing
//             with the bias block's own reference, whose current follows the supply as
//             irb(VDD) = irb0 + irb1 dv + irb2 dv^2 (the bias model's IOUT_DCO), and
//             D = Phi(i_core) - Phi(i_core at irb(VDD)), Phi(i) = sum_k (pk + qk fb/5GHz) (i/mA)^k:
//             the core current's own pull on the frequency (the HBTs' capacitance at large swing),
//             zero when IREF is the reference the pushing was measured with.  Fed any other IREF
//             (an ideal source, another bias), the frequency and the current follow it as the
//             block's do; fed the bias model, the pair reproduces the benches.
// Output:     a quadrature oscillator (states x, y) at 2 pi f with amplitude regulation to
//             swing(i_core, fb)/2, V(OUTP, OUTN) = x, common mode vcm below VDD; no state grows
//             with time.
// Operating-point values (ngspice: @<instance>[name]): freq (Hz), iref, icore (A), swing (Vpp),
// kpush (Hz/V: the table's K at the supply and code, without the core current's pull D).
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
    parameter real kp1055_000 = -4.853000e+06;
    parameter real kp1055_008 = -4.980000e+06;
    parameter real kp1055_016 = -5.027000e+06;
    parameter real kp1055_024 = -4.925000e+06;
    parameter real kp1055_032 = -4.592000e+06;
    parameter real kp1055_040 = -3.958000e+06;
    parameter real kp1055_048 = -2.956000e+06;
    parameter real kp1055_056 = -1.532000e+06;
    parameter real kp1055_064 = 3.600000e+05;
    parameter real kp1055_072 = 2.747000e+06;
    parameter real kp1055_080 = 5.646000e+06;
    parameter real kp1055_088 = 9.085000e+06;
    parameter real kp1055_096 = 1.305100e+07;
    parameter real kp1055_104 = 1.757100e+07;
    parameter real kp1055_112 = 2.261700e+07;
    parameter real kp1055_120 = 2.818500e+07;
    parameter real kp1055_127 = 3.346700e+07;
    parameter real kp1080_000 = -5.820000e+06;
    parameter real kp1080_008 = -5.800000e+06;
    parameter real kp1080_016 = -5.638000e+06;
    parameter real kp1080_024 = -5.276000e+06;
    parameter real kp1080_032 = -4.653000e+06;
    parameter real kp1080_040 = -3.723000e+06;
    parameter real kp1080_048 = -2.438000e+06;
    parameter real kp1080_056 = -7.510000e+05;
    parameter real kp1080_064 = 1.367000e+06;
    parameter real kp1080_072 = 3.949000e+06;
    parameter real kp1080_080 = 7.000000e+06;
    parameter real kp1080_088 = 1.056100e+07;
    parameter real kp1080_096 = 1.463600e+07;
    parameter real kp1080_104 = 1.923000e+07;
    parameter real kp1080_112 = 2.434600e+07;
    parameter real kp1080_120 = 2.999600e+07;
    parameter real kp1080_127 = 3.536000e+07;
    parameter real kp1140_000 = -8.948000e+06;
    parameter real kp1140_016 = -7.058000e+06;
    parameter real kp1140_032 = -4.426000e+06;
    parameter real kp1140_048 = -9.100000e+05;
    parameter real kp1140_064 = 3.636000e+06;
    parameter real kp1140_080 = 9.326000e+06;
    parameter real kp1140_096 = 1.629000e+07;
    parameter real kp1140_112 = 2.462400e+07;
    parameter real kp1140_127 = 3.380500e+07;
    parameter real kp1200_000 = -1.244700e+07;
    parameter real kp1200_008 = -1.029200e+07;
    parameter real kp1200_016 = -8.117000e+06;
    parameter real kp1200_024 = -5.923000e+06;
    parameter real kp1200_032 = -3.708000e+06;
    parameter real kp1200_040 = -1.477000e+06;
    parameter real kp1200_048 = 7.740000e+05;
    parameter real kp1200_056 = 3.043000e+06;
    parameter real kp1200_064 = 5.333000e+06;
    parameter real kp1200_072 = 7.639000e+06;
    parameter real kp1200_080 = 9.962000e+06;
    parameter real kp1200_088 = 1.230600e+07;
    parameter real kp1200_096 = 1.467000e+07;
    parameter real kp1200_104 = 1.705300e+07;
    parameter real kp1200_112 = 1.945600e+07;
    parameter real kp1200_120 = 2.187800e+07;
    parameter real kp1200_127 = 2.401400e+07;
    parameter real kp1260_000 = -1.563900e+07;
    parameter real kp1260_016 = -8.686000e+06;
    parameter real kp1260_032 = -2.668000e+06;
    parameter real kp1260_048 = 2.298000e+06;
    parameter real kp1260_064 = 6.116000e+06;
    parameter real kp1260_080 = 8.748000e+06;
    parameter real kp1260_096 = 1.024100e+07;
    parameter real kp1260_112 = 1.079800e+07;
    parameter real kp1260_127 = 1.076300e+07;
    parameter real kp1320_000 = -1.831700e+07;
    parameter real kp1320_004 = -1.575200e+07;
    parameter real kp1320_008 = -1.332000e+07;
    parameter real kp1320_012 = -1.101000e+07;
    parameter real kp1320_016 = -8.826000e+06;
    parameter real kp1320_020 = -6.776000e+06;
    parameter real kp1320_024 = -4.867000e+06;
    parameter real kp1320_028 = -3.100000e+06;
    parameter real kp1320_032 = -1.479000e+06;
    parameter real kp1320_036 = -1.100000e+04;
    parameter real kp1320_040 = 1.302000e+06;
    parameter real kp1320_044 = 2.458000e+06;
    parameter real kp1320_048 = 3.452000e+06;
    parameter real kp1320_052 = 4.291000e+06;
    parameter real kp1320_056 = 4.978000e+06;
    parameter real kp1320_060 = 5.512000e+06;
    parameter real kp1320_064 = 5.905000e+06;
    parameter real kp1320_072 = 6.306000e+06;
    parameter real kp1320_080 = 6.310000e+06;
    parameter real kp1320_088 = 6.083000e+06;
    parameter real kp1320_096 = 5.772000e+06;
    parameter real kp1320_104 = 5.489000e+06;
    parameter real kp1320_112 = 5.305000e+06;
    parameter real kp1320_120 = 5.251000e+06;
    parameter real kp1320_127 = 5.312000e+06;
    parameter real kc0 = 2.957675e-20;
    parameter real kcc = 1.658989e-21;
    parameter real kcf = 7.884484e-23;
    parameter real kcc2 = 1.485467e-24;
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
    real kt0, kt1, kt2, kt3, kt4, kt5;   // K at each supply node, at the code
    real ku0, ku1, ku2, ku3, ku4, ku5;   // the piecewise-linear K's node values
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
    (*desc="static pushing of the table", units="Hz/V"*) real kpush;
    real v, cw, fw, rc, c, fb, dv, w, r2, amp, vov, icb, irb, in, inb, fn, phi, phib, fpush;

    analog function real soft;       // smooth max(a, lo): keeps currents and swings positive
        input a, lo, width;
        real a, lo, width, z;
        begin
            z = (a - lo) / width;
            soft = (z > 40) ? a : lo + width * ln(1 + exp(z));
        end
    endfunction

    analog function real hat;        // 1 at mid, linear to 0 at lo and at hi, 0 beyond;
        input x, lo, mid, hi;        // lo == mid: 1 all the way left, hi == mid: right
        real x, lo, mid, hi;
        begin
            if (x <= mid)
                hat = (lo == mid) ? 1.0 : max(0.0, (x - lo) / (mid - lo));
            else
                hat = (hi == mid) ? 1.0 : max(0.0, (hi - x) / (hi - mid));
        end
    endfunction

    analog function real hat_int;    // an antiderivative of hat in x, 0 at mid
        input x, lo, mid, hi;
        real x, lo, mid, hi, y, left, right;
        begin
            y = min(x, mid);
            if (lo == mid)
                left = y - mid;
            else
                left = ((y <= lo) ? 0.0 : (y - lo) * (y - lo) / (2 * (mid - lo))) - (mid - lo) / 2;
            y = max(x, mid);
            if (hi == mid)
                right = y - mid;
            else
                right = (y >= hi) ? (hi - mid) / 2 : (y - mid) - (y - mid) * (y - mid) / (2 * (hi - mid));
            hat_int = left + right;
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
        // PUSHING BEGIN (written by fit_model.py --write)
        // K at the supply nodes 1.055, 1.08, 1.14, 1.2, 1.26, 1.32 V, linear in the code between grid codes
        kt0 = kp1055_000 * hat(rc, -1, 0, 8)
              + kp1055_008 * hat(rc, 0, 8, 16)
              + kp1055_016 * hat(rc, 8, 16, 24)
              + kp1055_024 * hat(rc, 16, 24, 32)
              + kp1055_032 * hat(rc, 24, 32, 40)
              + kp1055_040 * hat(rc, 32, 40, 48)
              + kp1055_048 * hat(rc, 40, 48, 56)
              + kp1055_056 * hat(rc, 48, 56, 64)
              + kp1055_064 * hat(rc, 56, 64, 72)
              + kp1055_072 * hat(rc, 64, 72, 80)
              + kp1055_080 * hat(rc, 72, 80, 88)
              + kp1055_088 * hat(rc, 80, 88, 96)
              + kp1055_096 * hat(rc, 88, 96, 104)
              + kp1055_104 * hat(rc, 96, 104, 112)
              + kp1055_112 * hat(rc, 104, 112, 120)
              + kp1055_120 * hat(rc, 112, 120, 127)
              + kp1055_127 * hat(rc, 120, 127, 128);
        kt1 = kp1080_000 * hat(rc, -1, 0, 8)
              + kp1080_008 * hat(rc, 0, 8, 16)
              + kp1080_016 * hat(rc, 8, 16, 24)
              + kp1080_024 * hat(rc, 16, 24, 32)
              + kp1080_032 * hat(rc, 24, 32, 40)
              + kp1080_040 * hat(rc, 32, 40, 48)
              + kp1080_048 * hat(rc, 40, 48, 56)
              + kp1080_056 * hat(rc, 48, 56, 64)
              + kp1080_064 * hat(rc, 56, 64, 72)
              + kp1080_072 * hat(rc, 64, 72, 80)
              + kp1080_080 * hat(rc, 72, 80, 88)
              + kp1080_088 * hat(rc, 80, 88, 96)
              + kp1080_096 * hat(rc, 88, 96, 104)
              + kp1080_104 * hat(rc, 96, 104, 112)
              + kp1080_112 * hat(rc, 104, 112, 120)
              + kp1080_120 * hat(rc, 112, 120, 127)
              + kp1080_127 * hat(rc, 120, 127, 128);
        kt2 = kp1140_000 * hat(rc, -1, 0, 16)
              + kp1140_016 * hat(rc, 0, 16, 32)
              + kp1140_032 * hat(rc, 16, 32, 48)
              + kp1140_048 * hat(rc, 32, 48, 64)
              + kp1140_064 * hat(rc, 48, 64, 80)
              + kp1140_080 * hat(rc, 64, 80, 96)
              + kp1140_096 * hat(rc, 80, 96, 112)
              + kp1140_112 * hat(rc, 96, 112, 127)
              + kp1140_127 * hat(rc, 112, 127, 128);
        kt3 = kp1200_000 * hat(rc, -1, 0, 8)
              + kp1200_008 * hat(rc, 0, 8, 16)
              + kp1200_016 * hat(rc, 8, 16, 24)
              + kp1200_024 * hat(rc, 16, 24, 32)
              + kp1200_032 * hat(rc, 24, 32, 40)
              + kp1200_040 * hat(rc, 32, 40, 48)
              + kp1200_048 * hat(rc, 40, 48, 56)
              + kp1200_056 * hat(rc, 48, 56, 64)
              + kp1200_064 * hat(rc, 56, 64, 72)
              + kp1200_072 * hat(rc, 64, 72, 80)
              + kp1200_080 * hat(rc, 72, 80, 88)
              + kp1200_088 * hat(rc, 80, 88, 96)
              + kp1200_096 * hat(rc, 88, 96, 104)
              + kp1200_104 * hat(rc, 96, 104, 112)
              + kp1200_112 * hat(rc, 104, 112, 120)
              + kp1200_120 * hat(rc, 112, 120, 127)
              + kp1200_127 * hat(rc, 120, 127, 128);
        kt4 = kp1260_000 * hat(rc, -1, 0, 16)
              + kp1260_016 * hat(rc, 0, 16, 32)
              + kp1260_032 * hat(rc, 16, 32, 48)
              + kp1260_048 * hat(rc, 32, 48, 64)
              + kp1260_064 * hat(rc, 48, 64, 80)
              + kp1260_080 * hat(rc, 64, 80, 96)
              + kp1260_096 * hat(rc, 80, 96, 112)
              + kp1260_112 * hat(rc, 96, 112, 127)
              + kp1260_127 * hat(rc, 112, 127, 128);
        kt5 = kp1320_000 * hat(rc, -1, 0, 4)
              + kp1320_004 * hat(rc, 0, 4, 8)
              + kp1320_008 * hat(rc, 4, 8, 12)
              + kp1320_012 * hat(rc, 8, 12, 16)
              + kp1320_016 * hat(rc, 12, 16, 20)
              + kp1320_020 * hat(rc, 16, 20, 24)
              + kp1320_024 * hat(rc, 20, 24, 28)
              + kp1320_028 * hat(rc, 24, 28, 32)
              + kp1320_032 * hat(rc, 28, 32, 36)
              + kp1320_036 * hat(rc, 32, 36, 40)
              + kp1320_040 * hat(rc, 36, 40, 44)
              + kp1320_044 * hat(rc, 40, 44, 48)
              + kp1320_048 * hat(rc, 44, 48, 52)
              + kp1320_052 * hat(rc, 48, 52, 56)
              + kp1320_056 * hat(rc, 52, 56, 60)
              + kp1320_060 * hat(rc, 56, 60, 64)
              + kp1320_064 * hat(rc, 60, 64, 72)
              + kp1320_072 * hat(rc, 64, 72, 80)
              + kp1320_080 * hat(rc, 72, 80, 88)
              + kp1320_088 * hat(rc, 80, 88, 96)
              + kp1320_096 * hat(rc, 88, 96, 104)
              + kp1320_104 * hat(rc, 96, 104, 112)
              + kp1320_112 * hat(rc, 104, 112, 120)
              + kp1320_120 * hat(rc, 112, 120, 127)
              + kp1320_127 * hat(rc, 120, 127, 128);
        // in the supply: linear between the nodes, flat beyond the end ones; the node values solved so
        // that K's mean over each node's -/+25 mV (the block's central difference) is its K
        ku0 = (1.535888286e+00) * kt0 + (-6.076648577e-01) * kt1 + (8.139023138e-02) * kt2 + (-1.090090085e-02) * kt3 + (1.456615092e-03) * kt4 + (-1.693738479e-04) * kt5;
        ku1 = (-6.076648577e-01) * kt0 + (1.822994573e+00) * kt1 + (-2.441706942e-01) * kt2 + (3.270270256e-02) * kt3 + (-4.369845276e-03) * kt4 + (5.081215438e-04) * kt5;
        ku2 = (8.139023138e-02) * kt0 + (-2.441706942e-01) * kt1 + (1.318521748e+00) * kt2 + (-1.765945938e-01) * kt3 + (2.359716449e-02) * kt4 + (-2.743856336e-03) * kt5;
        ku3 = (-1.090090085e-02) * kt0 + (3.270270256e-02) * kt1 + (-1.765945938e-01) * kt2 + (1.309416210e+00) * kt3 + (-1.749686049e-01) * kt4 + (2.034518661e-02) * kt5;
        ku4 = (1.456615092e-03) * kt0 + (-4.369845276e-03) * kt1 + (2.359716449e-02) * kt2 + (-1.749686049e-01) * kt3 + (1.306164232e+00) * kt4 + (-1.518795619e-01) * kt5;
        ku5 = (-1.693738479e-04) * kt0 + (5.081215438e-04) * kt1 + (-2.743856336e-03) * kt2 + (2.034518661e-02) * kt3 + (-1.518795619e-01) * kt4 + (1.133939484e+00) * kt5;
        kpush = ku0 * hat(v, 1.055, 1.055, 1.08)
              + ku1 * hat(v, 1.055, 1.08, 1.14)
              + ku2 * hat(v, 1.08, 1.14, 1.2)
              + ku3 * hat(v, 1.14, 1.2, 1.26)
              + ku4 * hat(v, 1.2, 1.26, 1.32)
              + ku5 * hat(v, 1.26, 1.32, 1.32);
        fpush = ku0 * (hat_int(v, 1.055, 1.055, 1.08) - hat_int(vnom, 1.055, 1.055, 1.08))
              + ku1 * (hat_int(v, 1.055, 1.08, 1.14) - hat_int(vnom, 1.055, 1.08, 1.14))
              + ku2 * (hat_int(v, 1.08, 1.14, 1.2) - hat_int(vnom, 1.08, 1.14, 1.2))
              + ku3 * (hat_int(v, 1.14, 1.2, 1.26) - hat_int(vnom, 1.14, 1.2, 1.26))
              + ku4 * (hat_int(v, 1.2, 1.26, 1.32) - hat_int(vnom, 1.2, 1.26, 1.32))
              + ku5 * (hat_int(v, 1.26, 1.32, 1.32) - hat_int(vnom, 1.26, 1.32, 1.32));
        // PUSHING END
        freq = fb + fpush + phi - phib;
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
