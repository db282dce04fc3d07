# the DCO's block.yaml as landed, its top and pins only (bospur.ports reads these two)
top: dco
pins: [VDD, VSS, IREF, OUTP, OUTN, C0, C1, C2, C3, F0, F1, F2, F3, F4, R0, R1, R2, R3, R4, R5, R6]
