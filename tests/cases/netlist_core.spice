* the core resistor as drawn: four 1 um by 4.6 um rppd segments in series,
* with a wiring capacitor at the middle joint
.subckt core xp xn VSS
X1 xp j1 VSS rppd l=4.6u w=1u
X2 j1 j2 VSS rppd l=4.6u w=1u
X3 j2 j3 VSS rppd l=4.6u w=1u
X4 j3 xn VSS rppd l=4.6u w=1u
Cw0 j2 VSS 2e-15
.ends core
