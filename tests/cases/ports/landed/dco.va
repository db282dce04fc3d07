// dco: behavioural model of the LC DCO with coded supply-ripple replication (Bospur).
// For the top-level bench and the loop model; the transistor-level block is
// blocks/dco/xschem/dco.sch.  Parameters between the FIT markers are written by
// fit_model.py from the measured typical-corner tables (the tuning staircase and
// the pushing calibration traces under build/dco); do not edit them by hand.
//
// Frequency:  1/f^2 = kc0 + kcc*cw + kcf*fw + kcc2*cw^2   (cw, fw: coarse/fine words, bit =
//             capacitor in; an LC tank: 1/f^2 = 4 pi^2 L C, C nearly linear in the words)
//             plus supply pushing K(R, VDD) = sum_ij aij R^i (VDD - vnom)^j (i, j <= 2)
//             integrated from vnom:  f = f_bank + int_vnom^VDD K dv.
// Output:     a quadrature oscillator (states x, y) at 2 pi f with amplitude regulation,
//             V(OUTP, OUTN) = x, common mode vcm below VDD; no state grows with time.
`include "disciplines.vams"
`include "constants.vams"

module dco_va(VDD, VSS, OUTP, OUTN, C0, C1, C2, C3, F0, F1, F2, F3, F4,
              R0, R1, R2, R3, R4, R5, R6);
    inout VDD, VSS, OUTP, OUTN;
    input C0, C1, C2, C3, F0, F1, F2, F3, F4, R0, R1, R2, R3, R4, R5, R6;
    electrical VDD, VSS, OUTP, OUTN, C0, C1, C2, C3, F0, F1, F2, F3, F4;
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
    parameter real amp = 5.672300e-01;
    parameter real icore = 3.144870e-03;
    // FIT END
    parameter real vnom = 1.2;       // supply where f_bank is given
    parameter real vcm_drop = 0.0;   // output common mode below VDD (centre-tapped tank at VDD)
    parameter real lam = 0.05;       // amplitude-regulation rate, relative to w
    parameter real rout = 50.0;      // output resistance

    real v, cw, fw, rc, fb, dv, f, w, r2, ax, ay;

    analog begin
        v  = V(VDD, VSS);
        cw = (V(C0, VSS) > v / 2) + 2 * (V(C1, VSS) > v / 2) + 4 * (V(C2, VSS) > v / 2)
           + 8 * (V(C3, VSS) > v / 2);
        fw = (V(F0, VSS) > v / 2) + 2 * (V(F1, VSS) > v / 2) + 4 * (V(F2, VSS) > v / 2)
           + 8 * (V(F3, VSS) > v / 2) + 16 * (V(F4, VSS) > v / 2);
        rc = (V(R0, VSS) > v / 2) + 2 * (V(R1, VSS) > v / 2) + 4 * (V(R2, VSS) > v / 2)
           + 8 * (V(R3, VSS) > v / 2) + 16 * (V(R4, VSS) > v / 2) + 32 * (V(R5, VSS) > v / 2)
           + 64 * (V(R6, VSS) > v / 2);
        fb = 1.0 / sqrt(kc0 + kcc * cw + kcf * fw + kcc2 * cw * cw);
        dv = v - vnom;
        f  = fb + (a00 + a10 * rc + a20 * rc * rc) * dv
                + (a01 + a11 * rc + a21 * rc * rc) * dv * dv / 2
                + (a02 + a12 * rc + a22 * rc * rc) * dv * dv * dv / 3;
        w  = 2 * `M_PI * f;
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
