* three fingers of one pMOS, the middle one turned round, and one nMOS
.subckt cell d1p INP xp ap gp VSS VDD
X0 d1p INP xp xp sg13_hv_pmos ad=1p pd=4u as=2p ps=8u w=5u l=0.5u pre_layout=0
X1 xp INP d1p xp sg13_hv_pmos ad=3p pd=12u as=4p ps=16u w=5u l=0.5u pre_layout=0
X2 d1p INP xp xp sg13_hv_pmos ad=5p pd=20u as=6p ps=24u w=5u l=0.5u pre_layout=0
X3 xp gp ap VDD sg13_hv_pmos ad=1p pd=4u as=1p ps=4u w=10u l=0.5u pre_layout=0
X4 d1p VSS VSS rppd w=1u l=10u
Cw0 xp VSS 1e-15
.ends cell
