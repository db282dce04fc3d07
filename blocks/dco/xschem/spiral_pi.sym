v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="X@name @@P @@M @@CT @@B spiral_pi"
lvs_format="L@name @@P @@CT @@M @@B inductor3 w=11.6u s=2.1u d=105.0u nr_r=2 m=1"
template="name=L1"
description="DCO tank spiral: kit PCell inductor3 w=11.6u s=2.1u d=105u nr_r=2 (blocks/dco/spiral).
Simulation: X line to the lumped pi model .subckt spiral_pi P M CT B in spiral_pi.spice
(the bench must .include it). LVS: the kit inductor3 device line (LA=P LC=CT LB=M sub=B).
B is the substrate under the spiral: connect it to the substrate (VSS) net."
}
V {}
S {}
E {}
L 4 0 -30 0 -22.5 {}
L 4 0 22.5 0 30 {}
L 4 -40 0 -7.5 0 {}
L 4 20 30 30 30 {}
A 4 0 15 7.5 90 180 {}
A 4 0 0 7.5 90 180 {}
A 4 0 -15 7.5 90 180 {}
B 5 -2.5 -32.5 2.5 -27.5 {name=P dir=inout}
B 5 -2.5 27.5 2.5 32.5 {name=M dir=inout}
B 5 -42.5 -2.5 -37.5 2.5 {name=CT dir=inout}
B 5 27.5 27.5 32.5 32.5 {name=B dir=inout}
T {@name} 15 -38.75 0 0 0.2 0.2 {}
T {spiral 0.9 nH} 15 -22 0 0 0.15 0.15 {layer=13}
T {inductor3 w=11.6u d=105u} 15 -10 0 0 0.15 0.15 {layer=13}
T {P} -10 -30 0 1 0.15 0.15 {layer=7}
T {M} -10 20 0 1 0.15 0.15 {layer=7}
T {CT} -40 -12 0 0 0.15 0.15 {layer=7}
T {B} 34 22 0 0 0.15 0.15 {layer=7}
