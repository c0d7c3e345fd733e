v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
bias.sch
Bias mirrors, cascode gate and VCMREF replica
------------------------------------------------------------} 0 -700 0 0 0.4 0.4 {}
T {Units: pMOS w=8u l=0.5u ng=2 over 3 kOhm and nMOS w=4u l=1u over 4 kOhm, 50 uA each.
The replica is one fifth of a gm half at equal current density.} 0 -560 0 0 0.25 0.25 {}
C {devices/iopin.sym} 0 -400 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 0 -370 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} 0 -340 0 0 {name=p3 lab=IREF}
C {devices/iopin.sym} 0 -310 0 0 {name=p4 lab=VCM}
C {devices/iopin.sym} 0 -280 0 0 {name=p5 lab=VCMREF}
C {devices/iopin.sym} 0 -250 0 0 {name=p6 lab=VBNS}
C {devices/iopin.sym} 0 -220 0 0 {name=p7 lab=VBP}
C {devices/iopin.sym} 0 -190 0 0 {name=p8 lab=VBN}
C {devices/iopin.sym} 0 -160 0 0 {name=p9 lab=VCP}
C {devices/iopin.sym} 0 -130 0 0 {name=p10 lab=VBSH}

T {-------- reference and mirrors --------} 300 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=MIR l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 380 0 0 0 {name=l1 lab=IREF}
C {devices/lab_pin.sym} 420 0 0 0 {name=l2 lab=VSS}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l3 lab=IREF}
C {devices/lab_pin.sym} 420 30 0 0 {name=l4 lab=sir}
T {IREF diode, 50 uA} 460 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 150 0 0 {name=RIR w=1u l=15.3u model=rppd spiceprefix=X b=0 m=1 body=VSS}
C {devices/lab_pin.sym} 420 120 0 0 {name=l5 lab=sir}
C {devices/lab_pin.sym} 420 180 0 0 {name=l6 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 0 0 0 {name=MN1 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 680 0 0 0 {name=l7 lab=IREF}
C {devices/lab_pin.sym} 720 0 0 0 {name=l8 lab=VSS}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l9 lab=VBP}
C {devices/lab_pin.sym} 720 30 0 0 {name=l10 lab=sn1}
C {sg13g2_pr/rppd.sym} 720 150 0 0 {name=RN1 w=1u l=15.3u model=rppd spiceprefix=X b=0 m=1 body=VSS}
C {devices/lab_pin.sym} 720 120 0 0 {name=l11 lab=sn1}
C {devices/lab_pin.sym} 720 180 0 0 {name=l12 lab=VSS}
C {sg13g2_pr/rppd.sym} 1020 -150 0 0 {name=RPB w=1u l=11.4u model=rppd spiceprefix=X b=0 m=1 body=VSS}
C {devices/lab_pin.sym} 1020 -180 0 0 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 1020 -120 0 0 {name=l14 lab=spb}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 0 0 0 {name=MPB l=0.5u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 980 0 0 0 {name=l15 lab=VBP}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l16 lab=VDD}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l17 lab=spb}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l18 lab=VBP}
T {VBP diode, pMOS unit} 1060 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1320 -150 0 0 {name=RPN w=1u l=11.4u model=rppd spiceprefix=X b=0 m=1 body=VSS}
C {devices/lab_pin.sym} 1320 -180 0 0 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 1320 -120 0 0 {name=l20 lab=spn}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 0 0 0 {name=MPN l=0.5u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l21 lab=VBP}
C {devices/lab_pin.sym} 1320 0 0 0 {name=l22 lab=VDD}
C {devices/lab_pin.sym} 1320 -30 0 0 {name=l23 lab=spn}
C {devices/lab_pin.sym} 1320 30 0 0 {name=l24 lab=VBN}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 150 0 0 {name=MNB l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 150 0 0 {name=l25 lab=VBN}
C {devices/lab_pin.sym} 1320 150 0 0 {name=l26 lab=VSS}
C {devices/lab_pin.sym} 1320 120 0 0 {name=l27 lab=VBN}
C {devices/lab_pin.sym} 1320 180 0 0 {name=l28 lab=snb}
T {VBN diode, nMOS unit} 1360 140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1320 300 0 0 {name=RNB w=1u l=15.3u model=rppd spiceprefix=X b=0 m=1 body=VSS}
C {devices/lab_pin.sym} 1320 270 0 0 {name=l29 lab=snb}
C {devices/lab_pin.sym} 1320 330 0 0 {name=l30 lab=VSS}

T {-------- VBNS --------} 1700 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 1820 -150 0 0 {name=RPS w=1u l=29u model=rppd spiceprefix=X b=0 m=1 body=VSS}
C {devices/lab_pin.sym} 1820 -180 0 0 {name=l31 lab=VDD}
C {devices/lab_pin.sym} 1820 -120 0 0 {name=l32 lab=sps}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 0 0 0 {name=MPS l=0.5u w=3.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l33 lab=VBP}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l34 lab=VDD}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l35 lab=sps}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l36 lab=VBNS}
T {0.4 unit, 20 uA} 1860 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 150 0 0 {name=MNS l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1780 150 0 0 {name=l37 lab=VBNS}
C {devices/lab_pin.sym} 1820 150 0 0 {name=l38 lab=VSS}
C {devices/lab_pin.sym} 1820 120 0 0 {name=l39 lab=VBNS}
C {devices/lab_pin.sym} 1820 180 0 0 {name=l40 lab=VSS}
T {size fixed for the slicer and clamp} 1860 140 0 0 0.2 0.2 {}

T {-------- VCP --------} 300 400 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 420 500 0 0 {name=RCP w=1u l=38.6u model=rppd spiceprefix=X b=0 m=1 body=VSS}
C {devices/lab_pin.sym} 420 470 0 0 {name=l41 lab=VDD}
C {devices/lab_pin.sym} 420 530 0 0 {name=l42 lab=arc}
T {10 kOhm at 50 uA puts node A 0.5 V below VDD} 460 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 650 0 0 {name=MCPD l=0.5u w=16u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 380 650 0 0 {name=l43 lab=VCP}
C {devices/lab_pin.sym} 420 650 0 0 {name=l44 lab=VDD}
C {devices/lab_pin.sym} 420 620 0 0 {name=l45 lab=arc}
C {devices/lab_pin.sym} 420 680 0 0 {name=l46 lab=VCP}
T {one fifth of MCAP at one fifth of its current} 460 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 800 0 0 {name=MCPS l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 380 800 0 0 {name=l47 lab=VBN}
C {devices/lab_pin.sym} 420 800 0 0 {name=l48 lab=VSS}
C {devices/lab_pin.sym} 420 770 0 0 {name=l49 lab=VCP}
C {devices/lab_pin.sym} 420 830 0 0 {name=l50 lab=scs}
C {sg13g2_pr/rppd.sym} 420 950 0 0 {name=RCS w=1u l=15.3u model=rppd spiceprefix=X b=0 m=1 body=VSS}
C {devices/lab_pin.sym} 420 920 0 0 {name=l51 lab=scs}
C {devices/lab_pin.sym} 420 980 0 0 {name=l52 lab=VSS}

T {-------- VCMREF follower replica --------} 900 400 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 1020 500 0 0 {name=RTR w=1.6u l=9u model=rppd spiceprefix=X b=0 m=1 body=VSS}
C {devices/lab_pin.sym} 1020 470 0 0 {name=l53 lab=VDD}
C {devices/lab_pin.sym} 1020 530 0 0 {name=l54 lab=str}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 650 0 0 {name=MTR l=1u w=36.4u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 980 650 0 0 {name=l55 lab=VBP}
C {devices/lab_pin.sym} 1020 650 0 0 {name=l56 lab=VDD}
C {devices/lab_pin.sym} 1020 620 0 0 {name=l57 lab=str}
C {devices/lab_pin.sym} 1020 680 0 0 {name=l58 lab=ar}
T {one fifth of MTP} 1060 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 650 0 0 {name=MCR l=0.5u w=16u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 650 0 0 {name=l59 lab=VCP}
C {devices/lab_pin.sym} 1320 650 0 0 {name=l60 lab=VDD}
C {devices/lab_pin.sym} 1320 620 0 0 {name=l61 lab=ar}
C {devices/lab_pin.sym} 1320 680 0 0 {name=l62 lab=VSS}
T {one fifth of MCAP, holds ar at the level of node A} 1360 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 800 0 0 {name=M2R l=0.5u w=16u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 980 800 0 0 {name=l63 lab=gr}
C {devices/lab_pin.sym} 1020 800 0 0 {name=l64 lab=VDD}
C {devices/lab_pin.sym} 1020 770 0 0 {name=l65 lab=ar}
C {devices/lab_pin.sym} 1020 830 0 0 {name=l66 lab=xr}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 950 0 0 {name=M1R l=0.5u w=16u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 980 950 0 0 {name=l67 lab=VCMREF}
C {devices/lab_pin.sym} 1020 950 0 0 {name=l68 lab=xr}
C {devices/lab_pin.sym} 1020 920 0 0 {name=l69 lab=xr}
C {devices/lab_pin.sym} 1020 980 0 0 {name=l70 lab=d1r}
T {Gate 26 mV above the drain (ROFF), which centres M1 and M2
of every cell in their window at tt.} 1060 940 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1300 850 0 0 {name=RLR w=1u l=54u model=rppd spiceprefix=X b=0 m=1 body=VSS}
C {devices/lab_pin.sym} 1300 820 0 0 {name=l71 lab=gr}
C {devices/lab_pin.sym} 1300 880 0 0 {name=l72 lab=d1r}
C {sg13g2_pr/rppd.sym} 1620 500 0 0 {name=RLRS w=1u l=11.4u model=rppd spiceprefix=X b=0 m=1 body=VSS}
C {devices/lab_pin.sym} 1620 470 0 0 {name=l73 lab=VDD}
C {devices/lab_pin.sym} 1620 530 0 0 {name=l74 lab=slr}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 650 0 0 {name=MLR l=0.5u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1580 650 0 0 {name=l75 lab=VBSH}
C {devices/lab_pin.sym} 1620 650 0 0 {name=l76 lab=VDD}
C {devices/lab_pin.sym} 1620 620 0 0 {name=l77 lab=slr}
C {devices/lab_pin.sym} 1620 680 0 0 {name=l78 lab=gr}
T {same VBSH unit and 14 kOhm as the cell} 1660 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 1100 0 0 {name=MBR l=1u w=12u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 1100 0 0 {name=l79 lab=VBN}
C {devices/lab_pin.sym} 1020 1100 0 0 {name=l80 lab=VSS}
C {devices/lab_pin.sym} 1020 1070 0 0 {name=l81 lab=d1r}
C {devices/lab_pin.sym} 1020 1130 0 0 {name=l82 lab=sbr}
T {three units: M1R, the shift and the offset current} 1060 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1020 1250 0 0 {name=RBR w=3u l=15.3u model=rppd spiceprefix=X b=0 m=1 body=VSS}
C {devices/lab_pin.sym} 1020 1220 0 0 {name=l83 lab=sbr}
C {devices/lab_pin.sym} 1020 1280 0 0 {name=l84 lab=VSS}

C {sg13g2_pr/rppd.sym} 1300 1100 0 0 {name=ROFF w=1u l=2u model=rppd spiceprefix=X b=0 m=1 body=VSS}
C {devices/lab_pin.sym} 1300 1070 0 0 {name=l117 lab=VCMREF}
C {devices/lab_pin.sym} 1300 1130 0 0 {name=l118 lab=d1r}
T {530 Ohm at 50 uA} 1340 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1620 850 0 0 {name=RPO w=1u l=11.4u model=rppd spiceprefix=X b=0 m=1 body=VSS}
C {devices/lab_pin.sym} 1620 820 0 0 {name=l119 lab=VDD}
C {devices/lab_pin.sym} 1620 880 0 0 {name=l120 lab=spo}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 1000 0 0 {name=MPO l=0.5u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1580 1000 0 0 {name=l121 lab=VBP}
C {devices/lab_pin.sym} 1620 1000 0 0 {name=l122 lab=VDD}
C {devices/lab_pin.sym} 1620 970 0 0 {name=l123 lab=spo}
C {devices/lab_pin.sym} 1620 1030 0 0 {name=l124 lab=VCMREF}
T {pMOS unit, offset current} 1660 990 0 0 0.2 0.2 {}

T {-------- VBSH --------} 2100 400 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 2220 500 0 0 {name=RSHP w=0.5u l=11.4u model=rppd spiceprefix=X b=0 m=1 body=VSS}
C {devices/lab_pin.sym} 2220 470 0 0 {name=l125 lab=VDD}
C {devices/lab_pin.sym} 2220 530 0 0 {name=l126 lab=ssh}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 650 0 0 {name=MSHP l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2180 650 0 0 {name=l127 lab=VBSH}
C {devices/lab_pin.sym} 2220 650 0 0 {name=l128 lab=VDD}
C {devices/lab_pin.sym} 2220 620 0 0 {name=l129 lab=ssh}
C {devices/lab_pin.sym} 2220 680 0 0 {name=l130 lab=VBSH}
T {half unit: the cells' shift sources run at twice its current} 2260 640 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2220 800 0 0 {name=RSH w=0.5u l=10u model=rppd spiceprefix=X b=0 m=1 body=VSS}
C {devices/lab_pin.sym} 2220 770 0 0 {name=l131 lab=VBSH}
C {devices/lab_pin.sym} 2220 830 0 0 {name=l132 lab=nsh}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 950 0 0 {name=MSHN l=1u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2180 950 0 0 {name=l133 lab=nsh}
C {devices/lab_pin.sym} 2220 950 0 0 {name=l134 lab=VSS}
C {devices/lab_pin.sym} 2220 920 0 0 {name=l135 lab=nsh}
C {devices/lab_pin.sym} 2220 980 0 0 {name=l136 lab=nsh2}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 1100 0 0 {name=MSHN2 l=1u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2180 1100 0 0 {name=l137 lab=nsh2}
C {devices/lab_pin.sym} 2220 1100 0 0 {name=l138 lab=VSS}
C {devices/lab_pin.sym} 2220 1070 0 0 {name=l139 lab=nsh2}
C {devices/lab_pin.sym} 2220 1130 0 0 {name=l140 lab=VSS}
T {The current is VDD less three diode drops over a short resistor, so the
shift rises with VDD and falls with the threshold. It is 0.29 V at slow,
0.69 V at tt and 1.1 V at fast: the window grows where Vt is low, and the
follower sink keeps its headroom at 3.0 V.} 2260 1000 0 0 0.2 0.2 {}

T {-------- VCM pin buffer --------} 300 1400 0 0 0.3 0.3 {}
T {A unity-gain OTA copies VCMREF onto the pin, so a load on VCM never moves VCMREF.
The pin capacitor sets the crossover with no external load (76 degrees at 94 MHz),
and any external capacitor up to 100 nF only lowers it.} 300 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 1550 0 0 {name=RVT w=12u l=11.4u model=rppd spiceprefix=X b=0 m=1 body=VSS}
C {devices/lab_pin.sym} 420 1520 0 0 {name=l141 lab=VDD}
C {devices/lab_pin.sym} 420 1580 0 0 {name=l142 lab=svt}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1700 0 0 {name=MVT l=0.5u w=96u ng=24 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 380 1700 0 0 {name=l143 lab=VBP}
C {devices/lab_pin.sym} 420 1700 0 0 {name=l144 lab=VDD}
C {devices/lab_pin.sym} 420 1670 0 0 {name=l145 lab=svt}
C {devices/lab_pin.sym} 420 1730 0 0 {name=l146 lab=vt}
T {twelve units, 600 uA tail} 460 1690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 1850 0 0 {name=MVA l=0.5u w=600u ng=120 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 280 1850 0 0 {name=l147 lab=VCMREF}
C {devices/lab_pin.sym} 320 1850 0 0 {name=l148 lab=VDD}
C {devices/lab_pin.sym} 320 1820 0 0 {name=l149 lab=vt}
C {devices/lab_pin.sym} 320 1880 0 0 {name=l150 lab=va}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1850 0 0 {name=MVB l=0.5u w=600u ng=120 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 580 1850 0 0 {name=l151 lab=VCM}
C {devices/lab_pin.sym} 620 1850 0 0 {name=l152 lab=VDD}
C {devices/lab_pin.sym} 620 1820 0 0 {name=l153 lab=vt}
C {devices/lab_pin.sym} 620 1880 0 0 {name=l154 lab=VCM}
T {wide pair near weak inversion: the pin moves by 20 uA over its gm, 3.8 mS at tt and 3.1 mS at ss and 125 C} 660 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 2000 0 0 {name=MVNA l=1u w=24u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 280 2000 0 0 {name=l155 lab=va}
C {devices/lab_pin.sym} 320 2000 0 0 {name=l156 lab=VSS}
C {devices/lab_pin.sym} 320 1970 0 0 {name=l157 lab=va}
C {devices/lab_pin.sym} 320 2030 0 0 {name=l158 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 2000 0 0 {name=MVNB l=1u w=24u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 580 2000 0 0 {name=l159 lab=va}
C {devices/lab_pin.sym} 620 2000 0 0 {name=l160 lab=VSS}
C {devices/lab_pin.sym} 620 1970 0 0 {name=l161 lab=VCM}
C {devices/lab_pin.sym} 620 2030 0 0 {name=l162 lab=VSS}
T {no degeneration: VCM sits only 0.7 V above VSS at slow} 660 1990 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 2000 0 0 {name=CVC w=45u l=45u model=cap_cmim spiceprefix=X m=1}
C {devices/lab_pin.sym} 900 1970 0 0 {name=l163 lab=VCM}
C {devices/lab_pin.sym} 900 2030 0 0 {name=l164 lab=VSS}
T {3 pF} 940 1990 0 0 0.2 0.2 {}

T {-------- estimated wire loads --------} 1300 1400 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 1400 1500 0 0 {name=CPR model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 1400 1470 0 0 {name=l165 lab=VCMREF}
C {devices/lab_pin.sym} 1400 1530 0 0 {name=l166 lab=VSS}
T {VCMREF runs to every cell} 1440 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 1500 0 0 {name=CPV model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 1600 1470 0 0 {name=l167 lab=va}
C {devices/lab_pin.sym} 1600 1530 0 0 {name=l168 lab=VSS}
