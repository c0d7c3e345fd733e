v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
gm.sch
Tunable unit transconductor with its own CMFB
------------------------------------------------------------} 0 -700 0 0 0.4 0.4 {}
T {The 3.0 V stack is budgeted in the stack note of the doc folder. The top sources,
the folding cascodes and the follower and output sinks run from local gates
(vtp, vcl, vbo, vcn) at low current density, so each keeps 20 mV of margin with
0.40 V of swing per side at X and at the output at every corner.
Each side of the core is 2.50 kOhm (two rppd w=1u l=4.6u), so G = 0.40 mS at VTUNE = VDD.
Both output branches are double cascodes, so the output conductance stays
below 1 uS per side over the whole tuning range at tt.} 0 -560 0 0 0.25 0.25 {}
C {devices/iopin.sym} 0 -400 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 0 -370 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} 0 -340 0 0 {name=p3 lab=INP}
C {devices/iopin.sym} 0 -310 0 0 {name=p4 lab=INN}
C {devices/iopin.sym} 0 -280 0 0 {name=p5 lab=OUTP}
C {devices/iopin.sym} 0 -250 0 0 {name=p6 lab=OUTN}
C {devices/iopin.sym} 0 -220 0 0 {name=p7 lab=VTUNE}
C {devices/iopin.sym} 0 -190 0 0 {name=p8 lab=VCMREF}
C {devices/iopin.sym} 0 -160 0 0 {name=p9 lab=VBP}
C {devices/iopin.sym} 0 -130 0 0 {name=p10 lab=VBN}
C {devices/iopin.sym} 0 -100 0 0 {name=p11 lab=VCP}
C {devices/iopin.sym} 0 -70 0 0 {name=p12 lab=VBSH}

T {-------- follower, INP side (drives OUTN) --------} 300 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 420 0 0 0 {name=RTP w=17u l=9u model=rppd spiceprefix=X b=0 m=1 body=VSS}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 420 30 0 0 {name=l2 lab=stp}
T {0.07 V at 460 uA: the local gate vtp sets the current, this drop only matches MTR} 460 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 150 0 0 {name=MTP l=1u w=546u ng=48 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 380 150 0 0 {name=l3 lab=vtp}
C {devices/lab_pin.sym} 420 150 0 0 {name=l4 lab=VDD}
C {devices/lab_pin.sym} 420 120 0 0 {name=l5 lab=stp}
C {devices/lab_pin.sym} 420 180 0 0 {name=l6 lab=ap}
T {l=1u for low gds at node A; wide for 0.17 V to 0.24 V of V_SDsat} 460 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 300 0 0 {name=M2P l=0.5u w=160u ng=32 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 380 300 0 0 {name=l7 lab=gp}
C {devices/lab_pin.sym} 420 300 0 0 {name=l8 lab=VDD}
C {devices/lab_pin.sym} 420 270 0 0 {name=l9 lab=ap}
C {devices/lab_pin.sym} 420 330 0 0 {name=l10 lab=xp}
T {wide for 0.26 V of V_SDsat at 360 uA, the top of the X window; 50 fF on X} 460 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 450 0 0 {name=M1P l=0.5u w=80u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 380 450 0 0 {name=l11 lab=INP}
C {devices/lab_pin.sym} 420 450 0 0 {name=l12 lab=xp}
C {devices/lab_pin.sym} 420 420 0 0 {name=l13 lab=xp}
C {devices/lab_pin.sym} 420 480 0 0 {name=l14 lab=d1p}
T {own well tied to X; 195 uA, not more width, keeps V_SG down and C_X small} 460 440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 300 0 0 {name=RLSP w=1u l=78u model=rppd spiceprefix=X b=0 m=1 body=VSS}
C {devices/lab_pin.sym} 700 270 0 0 {name=l15 lab=gp}
C {devices/lab_pin.sym} 700 330 0 0 {name=l16 lab=d1p}
T {20.1 kOhm: 1.00 V at tt; 0.63 V at ss and -40 C, 0.94 V at ff and 125 C with res bcs, both at 3.0 V.
M1 keeps its window where the low resistor corner cuts the shift} 740 290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 650 300 0 0 {name=CLSP w=22.6u l=22.6u model=cap_cmim spiceprefix=X m=1}
C {sg13g2_pr/cap_cmim.sym} 590 300 0 0 {name=CLSP2 w=22.6u l=22.6u model=cap_cmim spiceprefix=X m=1}
C {devices/lab_pin.sym} 590 270 0 0 {name=lP90 lab=gp}
C {devices/lab_pin.sym} 590 330 0 0 {name=lP91 lab=d1p}
C {devices/lab_pin.sym} 650 270 0 0 {name=l17 lab=gp}
C {devices/lab_pin.sym} 650 330 0 0 {name=l18 lab=d1p}
C {sg13g2_pr/rppd.sym} 720 0 0 0 {name=RLP w=1u l=22.8u model=rppd spiceprefix=X b=0 m=1 body=VSS}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 720 30 0 0 {name=l20 lab=slp}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 150 0 0 {name=MLP l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 680 150 0 0 {name=l21 lab=VBSH}
C {devices/lab_pin.sym} 720 150 0 0 {name=l22 lab=VDD}
C {devices/lab_pin.sym} 720 120 0 0 {name=l23 lab=slp}
C {devices/lab_pin.sym} 720 180 0 0 {name=l24 lab=gp}
T {half VBSH unit: the part of the shift that rises with VDD and falls with Vt} 760 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 600 0 0 {name=MBP l=1u w=200u ng=40 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 380 600 0 0 {name=l25 lab=vbb}
C {devices/lab_pin.sym} 420 600 0 0 {name=l26 lab=VSS}
C {devices/lab_pin.sym} 420 570 0 0 {name=l27 lab=d1p}
C {devices/lab_pin.sym} 420 630 0 0 {name=l28 lab=sbp}
T {on its own gate vbb: 0.20 V of degeneration, because d1 has room that the output sinks lack} 460 590 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 750 0 0 {name=RBP w=7u l=24.5u model=rppd spiceprefix=X b=0 m=1 body=VSS}
C {devices/lab_pin.sym} 420 720 0 0 {name=l29 lab=sbp}
C {devices/lab_pin.sym} 420 780 0 0 {name=l30 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 300 0 0 {name=MCAP l=0.5u w=240u ng=48 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 980 300 0 0 {name=l31 lab=vcl}
C {devices/lab_pin.sym} 1020 300 0 0 {name=l32 lab=VDD}
C {devices/lab_pin.sym} 1020 270 0 0 {name=l33 lab=ap}
C {devices/lab_pin.sym} 1020 330 0 0 {name=l34 lab=kp}
T {wide and 270 uA standing for a small swing at A; R_A about 0.45 kOhm} 1060 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 450 0 0 {name=MC2P l=0.5u w=40u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 980 450 0 0 {name=l200 lab=vcq}
C {devices/lab_pin.sym} 1020 450 0 0 {name=l201 lab=VDD}
C {devices/lab_pin.sym} 1020 420 0 0 {name=l202 lab=kp}
C {devices/lab_pin.sym} 1020 480 0 0 {name=l203 lab=OUTN}
T {second cascode: hides the fall of R_A when MTUNE is on (Highly Linear Tunable CMOS Gm-C Low-Pass Filter, Section III-A)} 1060 440 0 0 0.2 0.2 {}

T {-------- follower, INN side (drives OUTP) --------} 1500 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 1620 0 0 0 {name=RTN w=17u l=9u model=rppd spiceprefix=X b=0 m=1 body=VSS}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l35 lab=VDD}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l36 lab=stn}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 150 0 0 {name=MTN l=1u w=546u ng=48 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1580 150 0 0 {name=l37 lab=vtp}
C {devices/lab_pin.sym} 1620 150 0 0 {name=l38 lab=VDD}
C {devices/lab_pin.sym} 1620 120 0 0 {name=l39 lab=stn}
C {devices/lab_pin.sym} 1620 180 0 0 {name=l40 lab=an}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 300 0 0 {name=M2N l=0.5u w=160u ng=32 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l41 lab=gn}
C {devices/lab_pin.sym} 1620 300 0 0 {name=l42 lab=VDD}
C {devices/lab_pin.sym} 1620 270 0 0 {name=l43 lab=an}
C {devices/lab_pin.sym} 1620 330 0 0 {name=l44 lab=xn}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 450 0 0 {name=M1N l=0.5u w=80u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1580 450 0 0 {name=l45 lab=INN}
C {devices/lab_pin.sym} 1620 450 0 0 {name=l46 lab=xn}
C {devices/lab_pin.sym} 1620 420 0 0 {name=l47 lab=xn}
C {devices/lab_pin.sym} 1620 480 0 0 {name=l48 lab=d1n}
C {sg13g2_pr/rppd.sym} 1900 300 0 0 {name=RLSN w=1u l=78u model=rppd spiceprefix=X b=0 m=1 body=VSS}
C {devices/lab_pin.sym} 1900 270 0 0 {name=l49 lab=gn}
C {devices/lab_pin.sym} 1900 330 0 0 {name=l50 lab=d1n}
C {sg13g2_pr/cap_cmim.sym} 1850 300 0 0 {name=CLSN w=22.6u l=22.6u model=cap_cmim spiceprefix=X m=1}
C {sg13g2_pr/cap_cmim.sym} 1790 300 0 0 {name=CLSN2 w=22.6u l=22.6u model=cap_cmim spiceprefix=X m=1}
C {devices/lab_pin.sym} 1790 270 0 0 {name=lN90 lab=gn}
C {devices/lab_pin.sym} 1790 330 0 0 {name=lN91 lab=d1n}
C {devices/lab_pin.sym} 1850 270 0 0 {name=l51 lab=gn}
C {devices/lab_pin.sym} 1850 330 0 0 {name=l52 lab=d1n}
T {bypass: the shift is DC only; 1.5 pF, two MIM plates as the largest is 30 um, so that M2 sees d1 through it at high frequency} 1940 340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1920 0 0 0 {name=RLN w=1u l=22.8u model=rppd spiceprefix=X b=0 m=1 body=VSS}
C {devices/lab_pin.sym} 1920 -30 0 0 {name=l53 lab=VDD}
C {devices/lab_pin.sym} 1920 30 0 0 {name=l54 lab=sln}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 150 0 0 {name=MLN l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1880 150 0 0 {name=l55 lab=VBSH}
C {devices/lab_pin.sym} 1920 150 0 0 {name=l56 lab=VDD}
C {devices/lab_pin.sym} 1920 120 0 0 {name=l57 lab=sln}
C {devices/lab_pin.sym} 1920 180 0 0 {name=l58 lab=gn}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 600 0 0 {name=MBN l=1u w=200u ng=40 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l59 lab=vbb}
C {devices/lab_pin.sym} 1620 600 0 0 {name=l60 lab=VSS}
C {devices/lab_pin.sym} 1620 570 0 0 {name=l61 lab=d1n}
C {devices/lab_pin.sym} 1620 630 0 0 {name=l62 lab=sbn}
C {sg13g2_pr/rppd.sym} 1620 750 0 0 {name=RBN w=7u l=24.5u model=rppd spiceprefix=X b=0 m=1 body=VSS}
C {devices/lab_pin.sym} 1620 720 0 0 {name=l63 lab=sbn}
C {devices/lab_pin.sym} 1620 780 0 0 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 300 0 0 {name=MCAN l=0.5u w=240u ng=48 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2180 300 0 0 {name=l65 lab=vcl}
C {devices/lab_pin.sym} 2220 300 0 0 {name=l66 lab=VDD}
C {devices/lab_pin.sym} 2220 270 0 0 {name=l67 lab=an}
C {devices/lab_pin.sym} 2220 330 0 0 {name=l68 lab=kn}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 450 0 0 {name=MC2N l=0.5u w=40u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2180 450 0 0 {name=l204 lab=vcq}
C {devices/lab_pin.sym} 2220 450 0 0 {name=l205 lab=VDD}
C {devices/lab_pin.sym} 2220 420 0 0 {name=l206 lab=kn}
C {devices/lab_pin.sym} 2220 480 0 0 {name=l207 lab=OUTP}

T {-------- core resistor and tuning --------} 300 900 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 420 1000 0 0 {name=RCP1 w=1u l=4.6u model=rppd spiceprefix=X b=0 m=1 body=VSS}
C {devices/lab_pin.sym} 420 970 0 0 {name=l69 lab=xp}
C {devices/lab_pin.sym} 420 1030 0 0 {name=l70 lab=linkp}
C {sg13g2_pr/rppd.sym} 420 1100 0 0 {name=RCP2 w=1u l=4.6u model=rppd spiceprefix=X b=0 m=1 body=VSS}
C {devices/lab_pin.sym} 420 1070 0 0 {name=l500 lab=linkp}
C {devices/lab_pin.sym} 420 1130 0 0 {name=l501 lab=rmid}
C {sg13g2_pr/rppd.sym} 620 1000 0 0 {name=RCN1 w=1u l=4.6u model=rppd spiceprefix=X b=0 m=1 body=VSS}
C {devices/lab_pin.sym} 620 970 0 0 {name=l71 lab=xn}
C {devices/lab_pin.sym} 620 1030 0 0 {name=l72 lab=linkn}
C {sg13g2_pr/rppd.sym} 620 1100 0 0 {name=RCN2 w=1u l=4.6u model=rppd spiceprefix=X b=0 m=1 body=VSS}
C {devices/lab_pin.sym} 620 1070 0 0 {name=l502 lab=linkn}
C {devices/lab_pin.sym} 620 1130 0 0 {name=l503 lab=rmid}
T {R = 2.50 kOhm each as two segments, the layout's A and B pairs, so the
four contact heads per side are simulated; midpoint left open: G = 0.40 mS at tt} 460 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 1000 0 0 {name=MTUNE l=0.5u w=88u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 880 1000 0 0 {name=l73 lab=VTUNE}
C {devices/lab_pin.sym} 920 1000 0 0 {name=l74 lab=VDD}
C {devices/lab_pin.sym} 920 970 0 0 {name=l75 lab=ap}
C {devices/lab_pin.sym} 920 1030 0 0 {name=l76 lab=an}
T {alpha = 0.12 at VTUNE = 0 (tt), off at VTUNE = VDD; this wide so that the 15 MHz setting sits at a VTUNE where the division adds little IM3} 960 990 0 0 0.2 0.2 {}

T {-------- output sinks --------} 300 1200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1300 0 0 {name=MNCP l=0.5u w=360u ng=72 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 380 1300 0 0 {name=l77 lab=vcn}
C {devices/lab_pin.sym} 420 1300 0 0 {name=l78 lab=VSS}
C {devices/lab_pin.sym} 420 1270 0 0 {name=l79 lab=OUTP}
C {devices/lab_pin.sym} 420 1330 0 0 {name=l80 lab=snp}
T {l=0.5u and wide: 0.12 V to 0.17 V of V_DSsat at the low output end} 460 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1450 0 0 {name=MSP l=1u w=108u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 380 1450 0 0 {name=l81 lab=vbo}
C {devices/lab_pin.sym} 420 1450 0 0 {name=l82 lab=VSS}
C {devices/lab_pin.sym} 420 1420 0 0 {name=l83 lab=snp}
C {devices/lab_pin.sym} 420 1480 0 0 {name=l84 lab=ssp}
T {at the density of MNO, 120 uA; the CMFB slave carries the rest} 460 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 1600 0 0 {name=RSP w=4.1u l=15u model=rppd spiceprefix=X b=0 m=1 body=VSS}
C {devices/lab_pin.sym} 420 1570 0 0 {name=l85 lab=ssp}
C {devices/lab_pin.sym} 420 1630 0 0 {name=l86 lab=VSS}
T {0.125 V, the drop of RNO: the output stack has no room for more} 460 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 1450 0 0 {name=MFP l=1u w=144u ng=24 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 680 1450 0 0 {name=l87 lab=cmc}
C {devices/lab_pin.sym} 720 1450 0 0 {name=l88 lab=VSS}
C {devices/lab_pin.sym} 720 1420 0 0 {name=l89 lab=snp}
C {devices/lab_pin.sym} 720 1480 0 0 {name=l90 lab=sfp}
T {three times MD: 150 uA, so the CMFB holds the common mode within 20 mV} 760 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 1600 0 0 {name=RFP w=3u l=9.2u model=rppd spiceprefix=X b=0 m=1 body=VSS}
C {devices/lab_pin.sym} 720 1570 0 0 {name=l91 lab=sfp}
C {devices/lab_pin.sym} 720 1630 0 0 {name=l92 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 1300 0 0 {name=MNCN l=0.5u w=360u ng=72 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 1300 0 0 {name=l93 lab=vcn}
C {devices/lab_pin.sym} 1020 1300 0 0 {name=l94 lab=VSS}
C {devices/lab_pin.sym} 1020 1270 0 0 {name=l95 lab=OUTN}
C {devices/lab_pin.sym} 1020 1330 0 0 {name=l96 lab=snn}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 1450 0 0 {name=MSN l=1u w=108u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 1450 0 0 {name=l97 lab=vbo}
C {devices/lab_pin.sym} 1020 1450 0 0 {name=l98 lab=VSS}
C {devices/lab_pin.sym} 1020 1420 0 0 {name=l99 lab=snn}
C {devices/lab_pin.sym} 1020 1480 0 0 {name=l100 lab=ssn}
C {sg13g2_pr/rppd.sym} 1020 1600 0 0 {name=RSN w=4.1u l=15u model=rppd spiceprefix=X b=0 m=1 body=VSS}
C {devices/lab_pin.sym} 1020 1570 0 0 {name=l208 lab=ssn}
C {devices/lab_pin.sym} 1020 1630 0 0 {name=l209 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 1450 0 0 {name=MFN l=1u w=144u ng=24 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 1450 0 0 {name=l210 lab=cmc}
C {devices/lab_pin.sym} 1320 1450 0 0 {name=l211 lab=VSS}
C {devices/lab_pin.sym} 1320 1420 0 0 {name=l212 lab=snn}
C {devices/lab_pin.sym} 1320 1480 0 0 {name=l213 lab=sfn}
C {sg13g2_pr/rppd.sym} 1320 1600 0 0 {name=RFN w=3u l=9.2u model=rppd spiceprefix=X b=0 m=1 body=VSS}
C {devices/lab_pin.sym} 1320 1570 0 0 {name=l214 lab=sfn}
C {devices/lab_pin.sym} 1320 1630 0 0 {name=l215 lab=VSS}
T {The sinks hang from the local vbo diode, not from VBN: a VBN sink needs 0.57 V,
which leaves no room for the cascode with the output 0.4 V below VCMREF.} 1100 1660 0 0 0.2 0.2 {}

T {-------- CMFB --------} 300 1900 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 420 2000 0 0 {name=RSENP w=0.5u l=100u model=rhigh spiceprefix=X b=11 m=1 body=VSS}
C {devices/lab_pin.sym} 420 1970 0 0 {name=l101 lab=OUTP}
C {devices/lab_pin.sym} 420 2030 0 0 {name=l102 lab=cms}
C {sg13g2_pr/rhigh.sym} 620 2000 0 0 {name=RSENN w=0.5u l=100u model=rhigh spiceprefix=X b=11 m=1 body=VSS}
C {devices/lab_pin.sym} 620 1970 0 0 {name=l103 lab=OUTN}
C {devices/lab_pin.sym} 620 2030 0 0 {name=l104 lab=cms}
T {3.6 MOhm of rhigh: cms is a virtual ground for differential signals, so each costs 0.28 uS} 460 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 820 2000 0 0 {name=CSENP w=8u l=8u model=cap_cmim spiceprefix=X m=1}
C {devices/lab_pin.sym} 820 1970 0 0 {name=l105 lab=OUTP}
C {devices/lab_pin.sym} 820 2030 0 0 {name=l106 lab=cms}
C {sg13g2_pr/cap_cmim.sym} 920 2000 0 0 {name=CSENN w=8u l=8u model=cap_cmim spiceprefix=X m=1}
C {devices/lab_pin.sym} 920 1970 0 0 {name=l107 lab=OUTN}
C {devices/lab_pin.sym} 920 2030 0 0 {name=l108 lab=cms}
T {96 fF bypass, counted in the node capacitance: fast common-mode signals still reach cms} 960 1990 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1420 1900 0 0 {name=RCT w=2u l=11.4u model=rppd spiceprefix=X b=0 m=1 body=VSS}
C {devices/lab_pin.sym} 1420 1870 0 0 {name=l109 lab=VDD}
C {devices/lab_pin.sym} 1420 1930 0 0 {name=l110 lab=sct}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 2050 0 0 {name=MCT l=0.5u w=16u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1380 2050 0 0 {name=l111 lab=VBP}
C {devices/lab_pin.sym} 1420 2050 0 0 {name=l112 lab=VDD}
C {devices/lab_pin.sym} 1420 2020 0 0 {name=l113 lab=sct}
C {devices/lab_pin.sym} 1420 2080 0 0 {name=l114 lab=tail}
T {two units, 100 uA tail} 1460 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 2200 0 0 {name=MCMS l=0.5u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 2200 0 0 {name=l115 lab=cms}
C {devices/lab_pin.sym} 1320 2200 0 0 {name=l116 lab=VDD}
C {devices/lab_pin.sym} 1320 2170 0 0 {name=l117 lab=tail}
C {devices/lab_pin.sym} 1320 2230 0 0 {name=l118 lab=cmd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 2200 0 0 {name=MCMR l=0.5u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1480 2200 0 0 {name=l119 lab=VCMREF}
C {devices/lab_pin.sym} 1520 2200 0 0 {name=l120 lab=VDD}
C {devices/lab_pin.sym} 1520 2170 0 0 {name=l121 lab=tail}
C {devices/lab_pin.sym} 1520 2230 0 0 {name=l122 lab=cmc}
T {wide pair: 50 mV of CM error moves 20 uA} 1560 2190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 2350 0 0 {name=MD l=1u w=48u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1480 2350 0 0 {name=l123 lab=cmc}
C {devices/lab_pin.sym} 1520 2350 0 0 {name=l124 lab=VSS}
C {devices/lab_pin.sym} 1520 2320 0 0 {name=l125 lab=cmc}
C {devices/lab_pin.sym} 1520 2380 0 0 {name=l126 lab=sd}
T {diode of the slaves at their density, 50 uA} 1560 2340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1520 2500 0 0 {name=RD w=1u l=9.2u model=rppd spiceprefix=X b=0 m=1 body=VSS}
C {devices/lab_pin.sym} 1520 2470 0 0 {name=l127 lab=sd}
C {devices/lab_pin.sym} 1520 2530 0 0 {name=l128 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 2350 0 0 {name=MDS l=1u w=48u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1180 2350 0 0 {name=l216 lab=cmd}
C {devices/lab_pin.sym} 1220 2350 0 0 {name=l217 lab=VSS}
C {devices/lab_pin.sym} 1220 2320 0 0 {name=l218 lab=cmd}
C {devices/lab_pin.sym} 1220 2380 0 0 {name=l219 lab=sds}
T {dummy of MD: both pair drains sit at the same level, no systematic offset} 900 2420 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1220 2500 0 0 {name=RDS w=1u l=9.2u model=rppd spiceprefix=X b=0 m=1 body=VSS}
C {devices/lab_pin.sym} 1220 2470 0 0 {name=l220 lab=sds}
C {devices/lab_pin.sym} 1220 2530 0 0 {name=l221 lab=VSS}

T {-------- parasitics --------} 2000 900 0 0 0.3 0.3 {}
T {wire loads and the n-well junctions come from the layout (layout/gm.tcl, tools/wells.tcl)} 2000 960 0 0 0.2 0.2 {}

T {-------- latch release --------} 2600 300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 400 0 0 {name=MLCP l=0.4u w=27u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2680 400 0 0 {name=l141 lab=gp}
C {devices/lab_pin.sym} 2720 400 0 0 {name=l142 lab=OUTN}
C {devices/lab_pin.sym} 2720 370 0 0 {name=l143 lab=OUTN}
C {devices/lab_pin.sym} 2720 430 0 0 {name=l144 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 400 0 0 {name=MLCN l=0.4u w=27u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2980 400 0 0 {name=l145 lab=gn}
C {devices/lab_pin.sym} 3020 400 0 0 {name=l146 lab=OUTP}
C {devices/lab_pin.sym} 3020 370 0 0 {name=l147 lab=OUTP}
C {devices/lab_pin.sym} 3020 430 0 0 {name=l148 lab=VSS}
T {When a half leaves its window, M1 loses current, d1 and M2's gate fall, and
this device sinks the top current that the follower no longer takes. Its gate
is on gp rather than d1, so the level shift keeps it off inside the window: the
shift grows from 0.29 V at ss and -40 C to 1.12 V at ff and 125 C, just where
the threshold falls. On d1 it leaked 13 uA at ff and 125 C with the output
0.40 V high. Well on the source for the lowest threshold. Its gate capacitance
loads the follower loop and raises the ripple at the 30 MHz setting (48 um at
l = 0.5 um added 0.18 dB at tt and 125 C), so it has the shortest channel and only the
width that keeps 20 uA of sink on every node at ss (startup bench).} 2600 480 0 0 0.2 0.2 {}

T {-------- cascode bias --------} 2600 900 0 0 0.3 0.3 {}
T {Four small branches set the local gates, so the ports stay as they are.
Noise on vtp, vcl, vcq, vcn, vbo and shq is common to both halves and cancels at the outputs.} 2600 940 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2720 1050 0 0 {name=RNQ w=1u l=57u model=rppd spiceprefix=X b=0 m=1 body=VSS}
C {devices/lab_pin.sym} 2720 1020 0 0 {name=l226 lab=VDD}
C {devices/lab_pin.sym} 2720 1080 0 0 {name=l227 lab=snq}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 1200 0 0 {name=MNQ l=0.5u w=1.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2680 1200 0 0 {name=l228 lab=VBP}
C {devices/lab_pin.sym} 2720 1200 0 0 {name=l229 lab=VDD}
C {devices/lab_pin.sym} 2720 1170 0 0 {name=l230 lab=snq}
C {devices/lab_pin.sym} 2720 1230 0 0 {name=l231 lab=vcn}
T {one fifth of a pMOS unit, 10 uA} 2760 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2720 1350 0 0 {name=RVC w=0.5u l=37u model=rppd spiceprefix=X b=0 m=1 body=VSS}
C {devices/lab_pin.sym} 2720 1320 0 0 {name=l232 lab=vcn}
C {devices/lab_pin.sym} 2720 1380 0 0 {name=l233 lab=vbo}
T {19 kOhm: vcn sits low enough that MNCP keeps its margin with the output 0.40 V low at wcs} 2760 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 1500 0 0 {name=MNO l=1u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2680 1500 0 0 {name=l234 lab=vbo}
C {devices/lab_pin.sym} 2720 1500 0 0 {name=l235 lab=VSS}
C {devices/lab_pin.sym} 2720 1470 0 0 {name=l236 lab=vbo}
C {devices/lab_pin.sym} 2720 1530 0 0 {name=l237 lab=sno}
T {sink reference at 1.1 uA/um, 0.125 V over RNO} 2760 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2720 1650 0 0 {name=RNO w=1u l=46u model=rppd spiceprefix=X b=0 m=1 body=VSS}
C {devices/lab_pin.sym} 2720 1620 0 0 {name=l238 lab=sno}
C {devices/lab_pin.sym} 2720 1680 0 0 {name=l239 lab=VSS}
C {sg13g2_pr/rppd.sym} 3120 1050 0 0 {name=RQ w=0.5u l=150u model=rppd spiceprefix=X b=0 m=1 body=VSS}
C {devices/lab_pin.sym} 3120 1020 0 0 {name=l240 lab=VDD}
C {devices/lab_pin.sym} 3120 1080 0 0 {name=l241 lab=sq}
T {78 kOhm: kp and kn sit 0.80 V below VDD, so MC2P keeps its margin at the top of the output swing} 3160 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3100 1200 0 0 {name=MQ l=0.5u w=1.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3080 1200 0 0 {name=l242 lab=vcq}
C {devices/lab_pin.sym} 3120 1200 0 0 {name=l243 lab=VDD}
C {devices/lab_pin.sym} 3120 1170 0 0 {name=l244 lab=sq}
C {devices/lab_pin.sym} 3120 1230 0 0 {name=l245 lab=vcq}
T {density and well of MC2P and MC2N} 3160 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3100 1350 0 0 {name=MQS l=1u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3080 1350 0 0 {name=l246 lab=vbo}
C {devices/lab_pin.sym} 3120 1350 0 0 {name=l247 lab=VSS}
C {devices/lab_pin.sym} 3120 1320 0 0 {name=l248 lab=vcq}
C {devices/lab_pin.sym} 3120 1380 0 0 {name=l249 lab=sqs}
T {copy of MNO, 11 uA} 3160 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3120 1500 0 0 {name=RQS w=1u l=46u model=rppd spiceprefix=X b=0 m=1 body=VSS}
C {devices/lab_pin.sym} 3120 1470 0 0 {name=l250 lab=sqs}
C {devices/lab_pin.sym} 3120 1530 0 0 {name=l251 lab=VSS}

C {sg13g2_pr/rppd.sym} 1020 0 0 0 {name=RSBP w=1u l=22.8u model=rppd spiceprefix=X b=0 m=1 body=VSS}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l300 lab=VDD}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l301 lab=ssbp}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 150 0 0 {name=MSBP l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 980 150 0 0 {name=l302 lab=VBP}
C {devices/lab_pin.sym} 1020 150 0 0 {name=l303 lab=VDD}
C {devices/lab_pin.sym} 1020 120 0 0 {name=l304 lab=ssbp}
C {devices/lab_pin.sym} 1020 180 0 0 {name=l305 lab=gp}
T {half VBP unit: the fixed part of the shift, 25 uA} 1060 140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2220 0 0 0 {name=RSBN w=1u l=22.8u model=rppd spiceprefix=X b=0 m=1 body=VSS}
C {devices/lab_pin.sym} 2220 -30 0 0 {name=l306 lab=VDD}
C {devices/lab_pin.sym} 2220 30 0 0 {name=l307 lab=ssbn}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 150 0 0 {name=MSBN l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2180 150 0 0 {name=l308 lab=VBP}
C {devices/lab_pin.sym} 2220 150 0 0 {name=l309 lab=VDD}
C {devices/lab_pin.sym} 2220 120 0 0 {name=l310 lab=ssbn}
C {devices/lab_pin.sym} 2220 180 0 0 {name=l311 lab=gn}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 600 0 0 {name=MBSP l=1u w=25u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 680 600 0 0 {name=l312 lab=shq}
C {devices/lab_pin.sym} 720 600 0 0 {name=l313 lab=VSS}
C {devices/lab_pin.sym} 720 570 0 0 {name=l314 lab=d1p}
C {devices/lab_pin.sym} 720 630 0 0 {name=l315 lab=sbsp}
C {sg13g2_pr/rppd.sym} 720 750 0 0 {name=RBSP w=2.5u l=56u model=rppd spiceprefix=X b=0 m=1 body=VSS}
C {devices/lab_pin.sym} 720 720 0 0 {name=l316 lab=sbsp}
C {devices/lab_pin.sym} 720 780 0 0 {name=l317 lab=VSS}
T {sinks the VBSH part of the shift, so M1 keeps 195 uA at every corner} 760 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 600 0 0 {name=MBSN l=1u w=25u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1880 600 0 0 {name=l318 lab=shq}
C {devices/lab_pin.sym} 1920 600 0 0 {name=l319 lab=VSS}
C {devices/lab_pin.sym} 1920 570 0 0 {name=l320 lab=d1n}
C {devices/lab_pin.sym} 1920 630 0 0 {name=l321 lab=sbsn}
C {sg13g2_pr/rppd.sym} 1920 750 0 0 {name=RBSN w=2.5u l=56u model=rppd spiceprefix=X b=0 m=1 body=VSS}
C {devices/lab_pin.sym} 1920 720 0 0 {name=l322 lab=sbsn}
C {devices/lab_pin.sym} 1920 780 0 0 {name=l323 lab=VSS}
T {-------- top source and folding cascode gates --------} 3600 900 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 3720 1050 0 0 {name=RTR w=0.5u l=24u model=rppd spiceprefix=X b=0 m=1 body=VSS}
C {devices/lab_pin.sym} 3720 1020 0 0 {name=l324 lab=VDD}
C {devices/lab_pin.sym} 3720 1080 0 0 {name=l325 lab=str}
C {sg13g2_pr/sg13_hv_pmos.sym} 3700 1200 0 0 {name=MTR l=1u w=6.7u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3680 1200 0 0 {name=l326 lab=vtp}
C {devices/lab_pin.sym} 3720 1200 0 0 {name=l327 lab=VDD}
C {devices/lab_pin.sym} 3720 1170 0 0 {name=l328 lab=str}
C {devices/lab_pin.sym} 3720 1230 0 0 {name=l329 lab=vtp}
T {MTP over 84 at 5.6 uA, with RTP times 84 above it} 3760 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3720 1350 0 0 {name=RVP w=0.5u l=126u model=rppd spiceprefix=X b=0 m=1 body=VSS}
C {devices/lab_pin.sym} 3720 1320 0 0 {name=l330 lab=vtp}
C {devices/lab_pin.sym} 3720 1380 0 0 {name=l331 lab=vcl}
T {66 kOhm: node A sits 0.38 V to 0.40 V below VDD, which leaves MTP its margin with A swinging} 3760 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3700 1500 0 0 {name=MTS l=1u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3680 1500 0 0 {name=l332 lab=vbo}
C {devices/lab_pin.sym} 3720 1500 0 0 {name=l333 lab=VSS}
C {devices/lab_pin.sym} 3720 1470 0 0 {name=l334 lab=vcl}
C {devices/lab_pin.sym} 3720 1530 0 0 {name=l335 lab=sts}
T {half of MNO} 3760 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3720 1650 0 0 {name=RTS w=0.5u l=46u model=rppd spiceprefix=X b=0 m=1 body=VSS}
C {devices/lab_pin.sym} 3720 1620 0 0 {name=l336 lab=sts}
C {devices/lab_pin.sym} 3720 1680 0 0 {name=l337 lab=VSS}
T {-------- shift current copy --------} 4300 900 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 4420 1050 0 0 {name=RLQ w=1u l=57u model=rppd spiceprefix=X b=0 m=1 body=VSS}
C {devices/lab_pin.sym} 4420 1020 0 0 {name=l338 lab=VDD}
C {devices/lab_pin.sym} 4420 1080 0 0 {name=l339 lab=slq}
C {sg13g2_pr/sg13_hv_pmos.sym} 4400 1200 0 0 {name=MLQ l=0.5u w=1.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4380 1200 0 0 {name=l340 lab=VBSH}
C {devices/lab_pin.sym} 4420 1200 0 0 {name=l341 lab=VDD}
C {devices/lab_pin.sym} 4420 1170 0 0 {name=l342 lab=slq}
C {devices/lab_pin.sym} 4420 1230 0 0 {name=l343 lab=shq}
T {two fifths of MLP} 4460 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4400 1350 0 0 {name=MSH l=1u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4380 1350 0 0 {name=l344 lab=shq}
C {devices/lab_pin.sym} 4420 1350 0 0 {name=l345 lab=VSS}
C {devices/lab_pin.sym} 4420 1320 0 0 {name=l346 lab=shq}
C {devices/lab_pin.sym} 4420 1380 0 0 {name=l347 lab=ssh}
T {MBSP and MBSN copy it 2.5 times} 4460 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4420 1500 0 0 {name=RSH w=1u l=56u model=rppd spiceprefix=X b=0 m=1 body=VSS}
C {devices/lab_pin.sym} 4420 1470 0 0 {name=l348 lab=ssh}
C {devices/lab_pin.sym} 4420 1530 0 0 {name=l349 lab=VSS}
T {-------- follower sink gate --------} 5000 900 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 5120 1050 0 0 {name=RBQ w=1u l=55.3u model=rppd spiceprefix=X b=0 m=1 body=VSS}
C {devices/lab_pin.sym} 5120 1020 0 0 {name=l400 lab=VDD}
C {devices/lab_pin.sym} 5120 1080 0 0 {name=l401 lab=sbq}
C {sg13g2_pr/sg13_hv_pmos.sym} 5100 1200 0 0 {name=MBQ l=0.5u w=1.67u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 5080 1200 0 0 {name=l402 lab=VBP}
C {devices/lab_pin.sym} 5120 1200 0 0 {name=l403 lab=VDD}
C {devices/lab_pin.sym} 5120 1170 0 0 {name=l404 lab=sbq}
C {devices/lab_pin.sym} 5120 1230 0 0 {name=l405 lab=vbb}
T {0.22 of a pMOS unit, 11 uA} 5160 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5100 1350 0 0 {name=MBO l=1u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 5080 1350 0 0 {name=l406 lab=vbb}
C {devices/lab_pin.sym} 5120 1350 0 0 {name=l407 lab=VSS}
C {devices/lab_pin.sym} 5120 1320 0 0 {name=l408 lab=vbb}
C {devices/lab_pin.sym} 5120 1380 0 0 {name=l409 lab=sbo}
T {MBP over 20} 5160 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 5120 1500 0 0 {name=RBO w=1u l=70u model=rppd spiceprefix=X b=0 m=1 body=VSS}
C {devices/lab_pin.sym} 5120 1470 0 0 {name=l410 lab=sbo}
C {devices/lab_pin.sym} 5120 1530 0 0 {name=l411 lab=VSS}
T {0.20 V, RBP times 20} 5160 1490 0 0 0.2 0.2 {}
