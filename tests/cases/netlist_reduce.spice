* a resistor in three segments (1, 1 and 2 um) with a capacitor at each
* joint, a piece of metal between A and VSS, and a device on A
.subckt cell A B VSS
X1 A j1 VSS rppd l=1u w=1u
X2 j1 j2 VSS rppd l=1u w=1u
X3 j2 B VSS rppd l=2u w=1u
X4 A A VSS VSS sg13_hv_nmos w=1u l=1u
Cw0 j1 VSS 4e-15
Cw1 j2 VSS 2e-15
Cw2 A piece 3e-15
Cw3 piece VSS 6e-15
Cw4 A VSS 1e-15
Rfloat0 piece 0 1e15
.ends cell
