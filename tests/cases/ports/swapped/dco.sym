v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -31.5 -6 0 0 0.3 0.3 {}
T {@name} 135 -182 0 0 0.2 0.2 {}
P 4 5 130 -170 -130 -170 -130 170 130 170 130 -170 {}
B 5 147.5 -162.5 152.5 -157.5 {name=VDD dir=inout}
L 7 130 -160 150 -160 {}
T {VDD} 125 -164 0 1 0.2 0.2 {}
B 5 147.5 -142.5 152.5 -137.5 {name=VSS dir=inout}
L 7 130 -140 150 -140 {}
T {VSS} 125 -144 0 1 0.2 0.2 {}
B 5 -152.5 -162.5 -147.5 -157.5 {name=IREF dir=in}
L 4 -150 -160 -130 -160 {}
T {IREF} -125 -164 0 0 0.2 0.2 {}
B 5 147.5 -122.5 152.5 -117.5 {name=OUTP dir=out}
L 4 130 -120 150 -120 {}
T {OUTP} 125 -124 0 1 0.2 0.2 {}
B 5 147.5 -102.5 152.5 -97.5 {name=OUTN dir=out}
L 4 130 -100 150 -100 {}
T {OUTN} 125 -104 0 1 0.2 0.2 {}
B 5 -152.5 -142.5 -147.5 -137.5 {name=C1 dir=in}
L 4 -150 -140 -130 -140 {}
T {C0} -125 -144 0 0 0.2 0.2 {}
B 5 -152.5 -122.5 -147.5 -117.5 {name=C0 dir=in}
L 4 -150 -120 -130 -120 {}
T {C1} -125 -124 0 0 0.2 0.2 {}
B 5 -152.5 -102.5 -147.5 -97.5 {name=C2 dir=in}
L 4 -150 -100 -130 -100 {}
T {C2} -125 -104 0 0 0.2 0.2 {}
B 5 -152.5 -82.5 -147.5 -77.5 {name=C3 dir=in}
L 4 -150 -80 -130 -80 {}
T {C3} -125 -84 0 0 0.2 0.2 {}
B 5 -152.5 -62.5 -147.5 -57.5 {name=F0 dir=in}
L 4 -150 -60 -130 -60 {}
T {F0} -125 -64 0 0 0.2 0.2 {}
B 5 -152.5 -42.5 -147.5 -37.5 {name=F1 dir=in}
L 4 -150 -40 -130 -40 {}
T {F1} -125 -44 0 0 0.2 0.2 {}
B 5 -152.5 -22.5 -147.5 -17.5 {name=F2 dir=in}
L 4 -150 -20 -130 -20 {}
T {F2} -125 -24 0 0 0.2 0.2 {}
B 5 -152.5 -2.5 -147.5 2.5 {name=F3 dir=in}
L 4 -150 0 -130 0 {}
T {F3} -125 -4 0 0 0.2 0.2 {}
B 5 -152.5 17.5 -147.5 22.5 {name=F4 dir=in}
L 4 -150 20 -130 20 {}
T {F4} -125 16 0 0 0.2 0.2 {}
B 5 -152.5 37.5 -147.5 42.5 {name=R0 dir=in}
L 4 -150 40 -130 40 {}
T {R0} -125 36 0 0 0.2 0.2 {}
B 5 -152.5 57.5 -147.5 62.5 {name=R1 dir=in}
L 4 -150 60 -130 60 {}
T {R1} -125 56 0 0 0.2 0.2 {}
B 5 -152.5 77.5 -147.5 82.5 {name=R2 dir=in}
L 4 -150 80 -130 80 {}
T {R2} -125 76 0 0 0.2 0.2 {}
B 5 -152.5 97.5 -147.5 102.5 {name=R3 dir=in}
L 4 -150 100 -130 100 {}
T {R3} -125 96 0 0 0.2 0.2 {}
B 5 -152.5 117.5 -147.5 122.5 {name=R4 dir=in}
L 4 -150 120 -130 120 {}
T {R4} -125 116 0 0 0.2 0.2 {}
B 5 -152.5 137.5 -147.5 142.5 {name=R5 dir=in}
L 4 -150 140 -130 140 {}
T {R5} -125 136 0 0 0.2 0.2 {}
B 5 -152.5 157.5 -147.5 162.5 {name=R6 dir=in}
L 4 -150 160 -130 160 {}
T {R6} -125 156 0 0 0.2 0.2 {}
