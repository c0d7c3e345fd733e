* two-device cell for the well annotation
.subckt cell X VDD VSS
XM1 VSS X X X sg13_hv_pmos w=5u l=0.5u
Cw0 X VSS 1e-15
.ends cell
