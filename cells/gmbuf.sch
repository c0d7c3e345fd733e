v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
gmbuf.sch
Output buffer, gm topology at five times the current
------------------------------------------------------------} 0 -700 0 0 0.4 0.4 {}
T {Every branch is five times its gm counterpart at equal current density.
Each side of the core is 340 Ohm (rppd w=7u l=9u), so the gain into RL = 680 Ohm is
a ratio of rppd resistors. The tuning gate is tied to VDD.} 0 -560 0 0 0.25 0.25 {}
C {devices/iopin.sym} 0 -400 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 0 -370 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} 0 -340 0 0 {name=p3 lab=INP}
C {devices/iopin.sym} 0 -310 0 0 {name=p4 lab=INN}
C {devices/iopin.sym} 0 -280 0 0 {name=p5 lab=OUTP}
C {devices/iopin.sym} 0 -250 0 0 {name=p6 lab=OUTN}
C {devices/iopin.sym} 0 -190 0 0 {name=p8 lab=VCMREF}
C {devices/iopin.sym} 0 -160 0 0 {name=p9 lab=VBP}
C {devices/iopin.sym} 0 -130 0 0 {name=p10 lab=VBN}
C {devices/iopin.sym} 0 -100 0 0 {name=p11 lab=VCP}
C {devices/iopin.sym} 0 -70 0 0 {name=p12 lab=VBSH}

T {-------- follower, INP side (drives OUTN) --------} 300 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 420 0 0 0 {name=RTP w=40u l=9u model=rppd spiceprefix=X b=0 m=1 body=VSS}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 420 30 0 0 {name=l2 lab=stp}
T {2 I_B = 2.5 mA, 0.15 V drop keeps the top source in saturation at 3.0 V} 460 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 150 0 0 {name=MTP l=1u w=910u ng=80 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 380 150 0 0 {name=l3 lab=VBP}
C {devices/lab_pin.sym} 420 150 0 0 {name=l4 lab=VDD}
C {devices/lab_pin.sym} 420 120 0 0 {name=l5 lab=stp}
C {devices/lab_pin.sym} 420 180 0 0 {name=l6 lab=ap}
T {fifty units at l=1u, as in gm} 460 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 300 0 0 {name=M2P l=0.5u w=600u ng=80 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 380 300 0 0 {name=l7 lab=gp}
C {devices/lab_pin.sym} 420 300 0 0 {name=l8 lab=VDD}
C {devices/lab_pin.sym} 420 270 0 0 {name=l9 lab=ap}
C {devices/lab_pin.sym} 420 330 0 0 {name=l10 lab=xp}
T {M2 runs from 70 uA to 2.4 mA over the window: wide for low V_SDsat at the top} 460 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 450 0 0 {name=M1P l=0.5u w=600u ng=80 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 380 450 0 0 {name=l11 lab=INP}
C {devices/lab_pin.sym} 420 450 0 0 {name=l12 lab=xp}
C {devices/lab_pin.sym} 420 420 0 0 {name=l13 lab=xp}
C {devices/lab_pin.sym} 420 480 0 0 {name=l14 lab=d1p}
T {own well tied to X; 1.5 times the gm density, so X sits 35 mV lower and M2 gains that margin} 460 440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 300 0 0 {name=RLSP w=5u l=58u model=rppd spiceprefix=X b=0 m=1 body=VSS}
C {devices/lab_pin.sym} 700 270 0 0 {name=l15 lab=gp}
C {devices/lab_pin.sym} 700 330 0 0 {name=l16 lab=d1p}
T {3.0 kOhm: 0.74 V shift at tt, 50 mV more than gm for M1 at the low end} 740 290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 650 300 0 0 {name=CLSP w=18u l=18u model=cap_cmim spiceprefix=X m=1}
C {devices/lab_pin.sym} 650 270 0 0 {name=l17 lab=gp}
C {devices/lab_pin.sym} 650 330 0 0 {name=l18 lab=d1p}
C {sg13g2_pr/rppd.sym} 720 0 0 0 {name=RLP w=5u l=11.4u model=rppd spiceprefix=X b=0 m=1 body=VSS}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 720 30 0 0 {name=l20 lab=slp}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 150 0 0 {name=MLP l=0.5u w=40u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 680 150 0 0 {name=l21 lab=VBSH}
C {devices/lab_pin.sym} 720 150 0 0 {name=l22 lab=VDD}
C {devices/lab_pin.sym} 720 120 0 0 {name=l23 lab=slp}
C {devices/lab_pin.sym} 720 180 0 0 {name=l24 lab=gp}
T {five VBSH units, 250 uA at tt} 760 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 600 0 0 {name=MBP l=1u w=120u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 380 600 0 0 {name=l25 lab=VBN}
C {devices/lab_pin.sym} 420 600 0 0 {name=l26 lab=VSS}
C {devices/lab_pin.sym} 420 570 0 0 {name=l27 lab=d1p}
C {devices/lab_pin.sym} 420 630 0 0 {name=l28 lab=sbp}
T {thirty units: I_B plus the shift current} 460 590 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 750 0 0 {name=RBP w=30u l=15.3u model=rppd spiceprefix=X b=0 m=1 body=VSS}
C {devices/lab_pin.sym} 420 720 0 0 {name=l29 lab=sbp}
C {devices/lab_pin.sym} 420 780 0 0 {name=l30 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 300 0 0 {name=MCAP l=0.5u w=800u ng=160 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 980 300 0 0 {name=l31 lab=VCP}
C {devices/lab_pin.sym} 1020 300 0 0 {name=l32 lab=VDD}
C {devices/lab_pin.sym} 1020 270 0 0 {name=l33 lab=ap}
C {devices/lab_pin.sym} 1020 330 0 0 {name=l34 lab=OUTN}
T {Sets node A. Wide, so A moves less as its current swings from 2.4 mA to 70 uA, and both M2 and MTP keep their margin.} 1060 290 0 0 0.2 0.2 {}

T {-------- follower, INN side (drives OUTP) --------} 1500 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 1620 0 0 0 {name=RTN w=40u l=9u model=rppd spiceprefix=X b=0 m=1 body=VSS}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l35 lab=VDD}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l36 lab=stn}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 150 0 0 {name=MTN l=1u w=910u ng=80 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1580 150 0 0 {name=l37 lab=VBP}
C {devices/lab_pin.sym} 1620 150 0 0 {name=l38 lab=VDD}
C {devices/lab_pin.sym} 1620 120 0 0 {name=l39 lab=stn}
C {devices/lab_pin.sym} 1620 180 0 0 {name=l40 lab=an}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 300 0 0 {name=M2N l=0.5u w=600u ng=80 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l41 lab=gn}
C {devices/lab_pin.sym} 1620 300 0 0 {name=l42 lab=VDD}
C {devices/lab_pin.sym} 1620 270 0 0 {name=l43 lab=an}
C {devices/lab_pin.sym} 1620 330 0 0 {name=l44 lab=xn}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 450 0 0 {name=M1N l=0.5u w=600u ng=80 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1580 450 0 0 {name=l45 lab=INN}
C {devices/lab_pin.sym} 1620 450 0 0 {name=l46 lab=xn}
C {devices/lab_pin.sym} 1620 420 0 0 {name=l47 lab=xn}
C {devices/lab_pin.sym} 1620 480 0 0 {name=l48 lab=d1n}
C {sg13g2_pr/rppd.sym} 1900 300 0 0 {name=RLSN w=5u l=58u model=rppd spiceprefix=X b=0 m=1 body=VSS}
C {devices/lab_pin.sym} 1900 270 0 0 {name=l49 lab=gn}
C {devices/lab_pin.sym} 1900 330 0 0 {name=l50 lab=d1n}
C {sg13g2_pr/cap_cmim.sym} 1850 300 0 0 {name=CLSN w=18u l=18u model=cap_cmim spiceprefix=X m=1}
C {devices/lab_pin.sym} 1850 270 0 0 {name=l51 lab=gn}
C {devices/lab_pin.sym} 1850 330 0 0 {name=l52 lab=d1n}
T {bypass: the shift is DC only} 1940 340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1920 0 0 0 {name=RLN w=5u l=11.4u model=rppd spiceprefix=X b=0 m=1 body=VSS}
C {devices/lab_pin.sym} 1920 -30 0 0 {name=l53 lab=VDD}
C {devices/lab_pin.sym} 1920 30 0 0 {name=l54 lab=sln}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 150 0 0 {name=MLN l=0.5u w=40u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1880 150 0 0 {name=l55 lab=VBSH}
C {devices/lab_pin.sym} 1920 150 0 0 {name=l56 lab=VDD}
C {devices/lab_pin.sym} 1920 120 0 0 {name=l57 lab=sln}
C {devices/lab_pin.sym} 1920 180 0 0 {name=l58 lab=gn}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 600 0 0 {name=MBN l=1u w=120u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l59 lab=VBN}
C {devices/lab_pin.sym} 1620 600 0 0 {name=l60 lab=VSS}
C {devices/lab_pin.sym} 1620 570 0 0 {name=l61 lab=d1n}
C {devices/lab_pin.sym} 1620 630 0 0 {name=l62 lab=sbn}
C {sg13g2_pr/rppd.sym} 1620 750 0 0 {name=RBN w=30u l=15.3u model=rppd spiceprefix=X b=0 m=1 body=VSS}
C {devices/lab_pin.sym} 1620 720 0 0 {name=l63 lab=sbn}
C {devices/lab_pin.sym} 1620 780 0 0 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 300 0 0 {name=MCAN l=0.5u w=800u ng=160 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2180 300 0 0 {name=l65 lab=VCP}
C {devices/lab_pin.sym} 2220 300 0 0 {name=l66 lab=VDD}
C {devices/lab_pin.sym} 2220 270 0 0 {name=l67 lab=an}
C {devices/lab_pin.sym} 2220 330 0 0 {name=l68 lab=OUTP}

T {-------- core resistor and tuning --------} 300 900 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 420 1000 0 0 {name=RCP w=7u l=9u model=rppd spiceprefix=X b=0 m=1 body=VSS}
C {devices/lab_pin.sym} 420 970 0 0 {name=l69 lab=xp}
C {devices/lab_pin.sym} 420 1030 0 0 {name=l70 lab=rmid}
C {sg13g2_pr/rppd.sym} 620 1000 0 0 {name=RCN w=7u l=9u model=rppd spiceprefix=X b=0 m=1 body=VSS}
C {devices/lab_pin.sym} 620 970 0 0 {name=l71 lab=xn}
C {devices/lab_pin.sym} 620 1030 0 0 {name=l72 lab=rmid}
T {R = 340 Ohm each, midpoint left open} 460 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 1000 0 0 {name=MTUNE l=0.5u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 880 1000 0 0 {name=l73 lab=VDD}
C {devices/lab_pin.sym} 920 1000 0 0 {name=l74 lab=VDD}
C {devices/lab_pin.sym} 920 970 0 0 {name=l75 lab=ap}
C {devices/lab_pin.sym} 920 1030 0 0 {name=l76 lab=an}
T {kept off, loads node A as in gm} 960 990 0 0 0.2 0.2 {}

T {-------- output sinks --------} 300 1200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1300 0 0 {name=MSP l=1u w=72u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 380 1300 0 0 {name=l77 lab=VBN}
C {devices/lab_pin.sym} 420 1300 0 0 {name=l78 lab=VSS}
C {devices/lab_pin.sym} 420 1270 0 0 {name=l79 lab=OUTP}
C {devices/lab_pin.sym} 420 1330 0 0 {name=l80 lab=ssp}
T {18 units: 0.9 mA, the CMFB adds the other 0.25 mA} 460 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 1450 0 0 {name=RSP w=20u l=15.3u model=rppd spiceprefix=X b=0 m=1 body=VSS}
C {devices/lab_pin.sym} 420 1420 0 0 {name=l81 lab=ssp}
C {devices/lab_pin.sym} 420 1480 0 0 {name=l82 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 1300 0 0 {name=MFP l=1u w=20u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 680 1300 0 0 {name=l83 lab=cmc}
C {devices/lab_pin.sym} 720 1300 0 0 {name=l84 lab=VSS}
C {devices/lab_pin.sym} 720 1270 0 0 {name=l85 lab=OUTP}
C {devices/lab_pin.sym} 720 1330 0 0 {name=l86 lab=sfp}
C {sg13g2_pr/rppd.sym} 720 1450 0 0 {name=RFP w=5u l=15.3u model=rppd spiceprefix=X b=0 m=1 body=VSS}
C {devices/lab_pin.sym} 720 1420 0 0 {name=l87 lab=sfp}
C {devices/lab_pin.sym} 720 1480 0 0 {name=l88 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 1300 0 0 {name=MSN l=1u w=72u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 1300 0 0 {name=l89 lab=VBN}
C {devices/lab_pin.sym} 1020 1300 0 0 {name=l90 lab=VSS}
C {devices/lab_pin.sym} 1020 1270 0 0 {name=l91 lab=OUTN}
C {devices/lab_pin.sym} 1020 1330 0 0 {name=l92 lab=ssn}
C {sg13g2_pr/rppd.sym} 1020 1450 0 0 {name=RSN w=20u l=15.3u model=rppd spiceprefix=X b=0 m=1 body=VSS}
C {devices/lab_pin.sym} 1020 1420 0 0 {name=l93 lab=ssn}
C {devices/lab_pin.sym} 1020 1480 0 0 {name=l94 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 1300 0 0 {name=MFN l=1u w=20u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 1300 0 0 {name=l95 lab=cmc}
C {devices/lab_pin.sym} 1320 1300 0 0 {name=l96 lab=VSS}
C {devices/lab_pin.sym} 1320 1270 0 0 {name=l97 lab=OUTN}
C {devices/lab_pin.sym} 1320 1330 0 0 {name=l98 lab=sfn}
C {sg13g2_pr/rppd.sym} 1320 1450 0 0 {name=RFN w=5u l=15.3u model=rppd spiceprefix=X b=0 m=1 body=VSS}
C {devices/lab_pin.sym} 1320 1420 0 0 {name=l99 lab=sfn}
C {devices/lab_pin.sym} 1320 1480 0 0 {name=l100 lab=VSS}
T {No nMOS cascode: it would cost 0.3 V at the output low end.} 1100 1490 0 0 0.2 0.2 {}

T {-------- CMFB --------} 300 1600 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 420 1700 0 0 {name=RSENP w=0.5u l=192u model=rppd spiceprefix=X b=0 m=1 body=VSS}
C {devices/lab_pin.sym} 420 1670 0 0 {name=l101 lab=OUTP}
C {devices/lab_pin.sym} 420 1730 0 0 {name=l102 lab=cms}
C {sg13g2_pr/rppd.sym} 620 1700 0 0 {name=RSENN w=0.5u l=192u model=rppd spiceprefix=X b=0 m=1 body=VSS}
C {devices/lab_pin.sym} 620 1670 0 0 {name=l103 lab=OUTN}
C {devices/lab_pin.sym} 620 1730 0 0 {name=l104 lab=cms}
T {100 kOhm, negligible beside RL} 460 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 820 1700 0 0 {name=CSENP w=8u l=8u model=cap_cmim spiceprefix=X m=1}
C {devices/lab_pin.sym} 820 1670 0 0 {name=l105 lab=OUTP}
C {devices/lab_pin.sym} 820 1730 0 0 {name=l106 lab=cms}
C {sg13g2_pr/cap_cmim.sym} 920 1700 0 0 {name=CSENN w=8u l=8u model=cap_cmim spiceprefix=X m=1}
C {devices/lab_pin.sym} 920 1670 0 0 {name=l107 lab=OUTN}
C {devices/lab_pin.sym} 920 1730 0 0 {name=l108 lab=cms}
T {96 fF bypass: the sense zero sits near 17 MHz} 960 1690 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1420 1600 0 0 {name=RCT w=10u l=11.4u model=rppd spiceprefix=X b=0 m=1 body=VSS}
C {devices/lab_pin.sym} 1420 1570 0 0 {name=l109 lab=VDD}
C {devices/lab_pin.sym} 1420 1630 0 0 {name=l110 lab=sct}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 1750 0 0 {name=MCT l=0.5u w=80u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1380 1750 0 0 {name=l111 lab=VBP}
C {devices/lab_pin.sym} 1420 1750 0 0 {name=l112 lab=VDD}
C {devices/lab_pin.sym} 1420 1720 0 0 {name=l113 lab=sct}
C {devices/lab_pin.sym} 1420 1780 0 0 {name=l114 lab=tail}
T {ten units, 500 uA tail} 1460 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 1900 0 0 {name=MCMS l=0.5u w=100u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 1900 0 0 {name=l115 lab=cms}
C {devices/lab_pin.sym} 1320 1900 0 0 {name=l116 lab=VDD}
C {devices/lab_pin.sym} 1320 1870 0 0 {name=l117 lab=tail}
C {devices/lab_pin.sym} 1320 1930 0 0 {name=l118 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 1900 0 0 {name=MCMR l=0.5u w=100u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1480 1900 0 0 {name=l119 lab=VCMREF}
C {devices/lab_pin.sym} 1520 1900 0 0 {name=l120 lab=VDD}
C {devices/lab_pin.sym} 1520 1870 0 0 {name=l121 lab=tail}
C {devices/lab_pin.sym} 1520 1930 0 0 {name=l122 lab=cmc}
T {wide pair for CM accuracy} 1560 1890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 2050 0 0 {name=MD l=1u w=20u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1480 2050 0 0 {name=l123 lab=cmc}
C {devices/lab_pin.sym} 1520 2050 0 0 {name=l124 lab=VSS}
C {devices/lab_pin.sym} 1520 2020 0 0 {name=l125 lab=cmc}
C {devices/lab_pin.sym} 1520 2080 0 0 {name=l126 lab=sd}
T {five units, mirrors 1:1 into MFP and MFN} 1560 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1520 2200 0 0 {name=RD w=5u l=15.3u model=rppd spiceprefix=X b=0 m=1 body=VSS}
C {devices/lab_pin.sym} 1520 2170 0 0 {name=l127 lab=sd}
C {devices/lab_pin.sym} 1520 2230 0 0 {name=l128 lab=VSS}

T {-------- estimated well and wire loads --------} 2000 900 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 2100 1000 0 0 {name=CXP model=cparasitic C=450f spiceprefix=X}
C {devices/lab_pin.sym} 2100 970 0 0 {name=l129 lab=xp}
C {devices/lab_pin.sym} 2100 1030 0 0 {name=l130 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2200 1000 0 0 {name=CXN model=cparasitic C=450f spiceprefix=X}
C {devices/lab_pin.sym} 2200 970 0 0 {name=l131 lab=xn}
C {devices/lab_pin.sym} 2200 1030 0 0 {name=l132 lab=VSS}
T {M1 well, about 60 x 20 um, and junctions} 2260 990 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2100 1150 0 0 {name=CAP model=cparasitic C=60f spiceprefix=X}
C {devices/lab_pin.sym} 2100 1120 0 0 {name=l133 lab=ap}
C {devices/lab_pin.sym} 2100 1180 0 0 {name=l134 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2200 1150 0 0 {name=CAN model=cparasitic C=60f spiceprefix=X}
C {devices/lab_pin.sym} 2200 1120 0 0 {name=l135 lab=an}
C {devices/lab_pin.sym} 2200 1180 0 0 {name=l136 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2100 1300 0 0 {name=COP model=cparasitic C=50f spiceprefix=X}
C {devices/lab_pin.sym} 2100 1270 0 0 {name=l137 lab=OUTP}
C {devices/lab_pin.sym} 2100 1330 0 0 {name=l138 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2200 1300 0 0 {name=CON model=cparasitic C=50f spiceprefix=X}
C {devices/lab_pin.sym} 2200 1270 0 0 {name=l139 lab=OUTN}
C {devices/lab_pin.sym} 2200 1330 0 0 {name=l140 lab=VSS}

T {-------- latch release --------} 2600 300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 400 0 0 {name=MLCP l=0.4u w=100u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2680 400 0 0 {name=l141 lab=gp}
C {devices/lab_pin.sym} 2720 400 0 0 {name=l142 lab=OUTN}
C {devices/lab_pin.sym} 2720 370 0 0 {name=l143 lab=OUTN}
C {devices/lab_pin.sym} 2720 430 0 0 {name=l144 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 400 0 0 {name=MLCN l=0.4u w=100u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2980 400 0 0 {name=l145 lab=gn}
C {devices/lab_pin.sym} 3020 400 0 0 {name=l146 lab=OUTP}
C {devices/lab_pin.sym} 3020 370 0 0 {name=l147 lab=OUTP}
C {devices/lab_pin.sym} 3020 430 0 0 {name=l148 lab=VSS}
T {The gm clamp on M2's gate, sized for the buffer's five times larger top current
(startup bench). With its well on VDD and its gate on d1 it sank 750 uA too
little at ss and -40 C.} 2600 480 0 0 0.2 0.2 {}
