v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
gmbuf.sch
Output buffer, gm topology with local bias
------------------------------------------------------------} 0 -700 0 0 0.4 0.4 {}
T {Each side of the core is 340 Ohm (rppd w=7u l=9u), so the gain into RL = 680 Ohm is
a ratio of rppd resistors. The tuning gate is tied to VDD. M2 and MCAP sit in their own
wells at node A. The output common mode of the IP is not specified. The outputs settle
0.13 V to 0.36 V above VCMREF (0.25 V at tt), because MSP needs that room at slow and 125 C.} 0 -560 0 0 0.25 0.25 {}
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
T {VCP is left open, because MCAP takes its gate from the local replica vcl.} 60 -110 0 0 0.2 0.2 {}

T {-------- follower, INP side (drives OUTN) --------} 300 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 420 0 0 0 {name=RTP w=120u l=9u model=rppd spiceprefix=X b=0 m=1 body=VSS}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 420 30 0 0 {name=l2 lab=stp}
T {2.65 mA over 0.05 V} 460 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 150 0 0 {name=MTP l=0.75u w=3000u ng=300 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 380 150 0 0 {name=l3 lab=vtb}
C {devices/lab_pin.sym} 420 150 0 0 {name=l4 lab=VDD}
C {devices/lab_pin.sym} 420 120 0 0 {name=l5 lab=stp}
C {devices/lab_pin.sym} 420 180 0 0 {name=l6 lab=ap}
T {On vtb. Wide and short for a low V_SDsat, so node A can sit high} 460 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 300 0 0 {name=M2P l=0.5u w=2700u ng=360 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 380 300 0 0 {name=l7 lab=gp}
C {devices/lab_pin.sym} 420 300 0 0 {name=l8 lab=ap}
C {devices/lab_pin.sym} 420 270 0 0 {name=l9 lab=ap}
C {devices/lab_pin.sym} 420 330 0 0 {name=l10 lab=xp}
T {Own well at A. Wide, so V_SG moves little and V_SDsat stays low at 2.6 mA} 460 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 450 0 0 {name=M1P l=0.5u w=2400u ng=320 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 380 450 0 0 {name=l11 lab=INP}
C {devices/lab_pin.sym} 420 450 0 0 {name=l12 lab=xp}
C {devices/lab_pin.sym} 420 420 0 0 {name=l13 lab=xp}
C {devices/lab_pin.sym} 420 480 0 0 {name=l14 lab=d1p}
T {Own well tied to X. 1.39 mA. Wide for the follower's gain and bandwidth} 460 440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 300 0 0 {name=RLSP w=1u l=120u model=rppd spiceprefix=X b=0 m=1 body=VSS}
C {devices/lab_pin.sym} 700 270 0 0 {name=l15 lab=gp}
C {devices/lab_pin.sym} 700 330 0 0 {name=l16 lab=d1p}
T {31 kOhm, 1.30 V shift at tt, so M1 keeps room below the window} 740 290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 650 300 0 0 {name=CLSP w=65u l=65u model=cap_cmim spiceprefix=X m=1}
C {devices/lab_pin.sym} 650 270 0 0 {name=l17 lab=gp}
C {devices/lab_pin.sym} 650 330 0 0 {name=l18 lab=d1p}
T {6.3 pF, above M2's gate capacitance, so the loop keeps its gain above the shift corner} 690 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 0 0 0 {name=RLP w=0.5u l=10.6u model=rppd spiceprefix=X b=0 m=1 body=VSS}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 720 30 0 0 {name=l20 lab=slp}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 150 0 0 {name=MLP l=0.5u w=4.32u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 680 150 0 0 {name=l21 lab=VBSH}
C {devices/lab_pin.sym} 720 150 0 0 {name=l22 lab=VDD}
C {devices/lab_pin.sym} 720 120 0 0 {name=l23 lab=slp}
C {devices/lab_pin.sym} 720 180 0 0 {name=l24 lab=gp}
T {1.08 half VBSH units (26 uA at tt), the part of the shift that tracks VDD and the threshold} 760 140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1020 0 0 0 {name=RKP w=1u l=36.3u model=rppd spiceprefix=X b=0 m=1 body=VSS}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l26 lab=skp}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 150 0 0 {name=MKP l=0.5u w=2.54u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 980 150 0 0 {name=l27 lab=VBP}
C {devices/lab_pin.sym} 1020 150 0 0 {name=l28 lab=VDD}
C {devices/lab_pin.sym} 1020 120 0 0 {name=l29 lab=skp}
C {devices/lab_pin.sym} 1020 180 0 0 {name=l30 lab=gp}
T {0.32 VBP unit (16 uA), the fixed part of the shift} 1060 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 600 0 0 {name=MBP l=2u w=1320u ng=165 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 380 600 0 0 {name=l31 lab=vbf}
C {devices/lab_pin.sym} 420 600 0 0 {name=l32 lab=VSS}
C {devices/lab_pin.sym} 420 570 0 0 {name=l33 lab=d1p}
C {devices/lab_pin.sym} 420 630 0 0 {name=l34 lab=sbp}
T {27.5 vbf units, 1.40 mA. l=2u for loop gain, 20 mV of degeneration for headroom} 460 590 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 750 0 0 {name=RBP w=27.5u l=2.5u model=rppd spiceprefix=X b=0 m=1 body=VSS}
C {devices/lab_pin.sym} 420 720 0 0 {name=l35 lab=sbp}
C {devices/lab_pin.sym} 420 780 0 0 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 300 0 0 {name=MCAP l=0.5u w=1950u ng=195 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 980 300 0 0 {name=l37 lab=vcl}
C {devices/lab_pin.sym} 1020 300 0 0 {name=l38 lab=ap}
C {devices/lab_pin.sym} 1020 270 0 0 {name=l39 lab=ap}
C {devices/lab_pin.sym} 1020 330 0 0 {name=l40 lab=OUTN}
T {Own well at A. Wide, so A moves 0.2 V as its current runs from 2.5 mA to 0.1 mA} 1060 290 0 0 0.2 0.2 {}

T {-------- follower, INN side (drives OUTP) --------} 1700 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 1820 0 0 0 {name=RTN w=120u l=9u model=rppd spiceprefix=X b=0 m=1 body=VSS}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l41 lab=VDD}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l42 lab=stn}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 150 0 0 {name=MTN l=0.75u w=3000u ng=300 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1780 150 0 0 {name=l43 lab=vtb}
C {devices/lab_pin.sym} 1820 150 0 0 {name=l44 lab=VDD}
C {devices/lab_pin.sym} 1820 120 0 0 {name=l45 lab=stn}
C {devices/lab_pin.sym} 1820 180 0 0 {name=l46 lab=an}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 300 0 0 {name=M2N l=0.5u w=2700u ng=360 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1780 300 0 0 {name=l47 lab=gn}
C {devices/lab_pin.sym} 1820 300 0 0 {name=l48 lab=an}
C {devices/lab_pin.sym} 1820 270 0 0 {name=l49 lab=an}
C {devices/lab_pin.sym} 1820 330 0 0 {name=l50 lab=xn}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 450 0 0 {name=M1N l=0.5u w=2400u ng=320 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1780 450 0 0 {name=l51 lab=INN}
C {devices/lab_pin.sym} 1820 450 0 0 {name=l52 lab=xn}
C {devices/lab_pin.sym} 1820 420 0 0 {name=l53 lab=xn}
C {devices/lab_pin.sym} 1820 480 0 0 {name=l54 lab=d1n}
C {sg13g2_pr/rppd.sym} 2100 300 0 0 {name=RLSN w=1u l=120u model=rppd spiceprefix=X b=0 m=1 body=VSS}
C {devices/lab_pin.sym} 2100 270 0 0 {name=l55 lab=gn}
C {devices/lab_pin.sym} 2100 330 0 0 {name=l56 lab=d1n}
C {sg13g2_pr/cap_cmim.sym} 2050 300 0 0 {name=CLSN w=65u l=65u model=cap_cmim spiceprefix=X m=1}
C {devices/lab_pin.sym} 2050 270 0 0 {name=l57 lab=gn}
C {devices/lab_pin.sym} 2050 330 0 0 {name=l58 lab=d1n}
C {sg13g2_pr/rppd.sym} 2120 0 0 0 {name=RLN w=0.5u l=10.6u model=rppd spiceprefix=X b=0 m=1 body=VSS}
C {devices/lab_pin.sym} 2120 -30 0 0 {name=l59 lab=VDD}
C {devices/lab_pin.sym} 2120 30 0 0 {name=l60 lab=sln}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 150 0 0 {name=MLN l=0.5u w=4.32u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2080 150 0 0 {name=l61 lab=VBSH}
C {devices/lab_pin.sym} 2120 150 0 0 {name=l62 lab=VDD}
C {devices/lab_pin.sym} 2120 120 0 0 {name=l63 lab=sln}
C {devices/lab_pin.sym} 2120 180 0 0 {name=l64 lab=gn}
C {sg13g2_pr/rppd.sym} 2420 0 0 0 {name=RKN w=1u l=36.3u model=rppd spiceprefix=X b=0 m=1 body=VSS}
C {devices/lab_pin.sym} 2420 -30 0 0 {name=l65 lab=VDD}
C {devices/lab_pin.sym} 2420 30 0 0 {name=l66 lab=skn}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 150 0 0 {name=MKN l=0.5u w=2.54u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2380 150 0 0 {name=l67 lab=VBP}
C {devices/lab_pin.sym} 2420 150 0 0 {name=l68 lab=VDD}
C {devices/lab_pin.sym} 2420 120 0 0 {name=l69 lab=skn}
C {devices/lab_pin.sym} 2420 180 0 0 {name=l70 lab=gn}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 600 0 0 {name=MBN l=2u w=1320u ng=165 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1780 600 0 0 {name=l71 lab=vbf}
C {devices/lab_pin.sym} 1820 600 0 0 {name=l72 lab=VSS}
C {devices/lab_pin.sym} 1820 570 0 0 {name=l73 lab=d1n}
C {devices/lab_pin.sym} 1820 630 0 0 {name=l74 lab=sbn}
C {sg13g2_pr/rppd.sym} 1820 750 0 0 {name=RBN w=27.5u l=2.5u model=rppd spiceprefix=X b=0 m=1 body=VSS}
C {devices/lab_pin.sym} 1820 720 0 0 {name=l75 lab=sbn}
C {devices/lab_pin.sym} 1820 780 0 0 {name=l76 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 300 0 0 {name=MCAN l=0.5u w=1950u ng=195 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2380 300 0 0 {name=l77 lab=vcl}
C {devices/lab_pin.sym} 2420 300 0 0 {name=l78 lab=an}
C {devices/lab_pin.sym} 2420 270 0 0 {name=l79 lab=an}
C {devices/lab_pin.sym} 2420 330 0 0 {name=l80 lab=OUTP}

T {-------- core resistor and tuning --------} 300 900 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 420 1000 0 0 {name=RCP w=7u l=9u model=rppd spiceprefix=X b=0 m=1 body=VSS}
C {devices/lab_pin.sym} 420 970 0 0 {name=l81 lab=xp}
C {devices/lab_pin.sym} 420 1030 0 0 {name=l82 lab=rmid}
C {sg13g2_pr/rppd.sym} 620 1000 0 0 {name=RCN w=7u l=9u model=rppd spiceprefix=X b=0 m=1 body=VSS}
C {devices/lab_pin.sym} 620 970 0 0 {name=l83 lab=xn}
C {devices/lab_pin.sym} 620 1030 0 0 {name=l84 lab=rmid}
T {R = 340 Ohm each, midpoint left open} 460 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 1000 0 0 {name=MTUNE l=0.5u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 880 1000 0 0 {name=l85 lab=VDD}
C {devices/lab_pin.sym} 920 1000 0 0 {name=l86 lab=VDD}
C {devices/lab_pin.sym} 920 970 0 0 {name=l87 lab=ap}
C {devices/lab_pin.sym} 920 1030 0 0 {name=l88 lab=an}
T {kept off, loads node A as in gm} 960 990 0 0 0.2 0.2 {}

T {-------- output sinks --------} 300 1200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1300 0 0 {name=MSP l=1u w=264u ng=66 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 380 1300 0 0 {name=l89 lab=vbs}
C {devices/lab_pin.sym} 420 1300 0 0 {name=l90 lab=VSS}
C {devices/lab_pin.sym} 420 1270 0 0 {name=l91 lab=OUTP}
C {devices/lab_pin.sym} 420 1330 0 0 {name=l92 lab=ssp}
T {22 vbs units, 1.12 mA. 0.25 V of degeneration for gds and noise} 460 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 1450 0 0 {name=RSP w=22u l=19u model=rppd spiceprefix=X b=0 m=1 body=VSS}
C {devices/lab_pin.sym} 420 1420 0 0 {name=l93 lab=ssp}
C {devices/lab_pin.sym} 420 1480 0 0 {name=l94 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 1300 0 0 {name=MFP l=1u w=60u ng=15 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 1300 0 0 {name=l95 lab=cmc}
C {devices/lab_pin.sym} 1020 1300 0 0 {name=l96 lab=VSS}
C {devices/lab_pin.sym} 1020 1270 0 0 {name=l97 lab=OUTP}
C {devices/lab_pin.sym} 1020 1330 0 0 {name=l98 lab=sfp}
T {five MD units, 180 uA at tt} 1060 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1020 1450 0 0 {name=RFP w=5u l=7.6u model=rppd spiceprefix=X b=0 m=1 body=VSS}
C {devices/lab_pin.sym} 1020 1420 0 0 {name=l99 lab=sfp}
C {devices/lab_pin.sym} 1020 1480 0 0 {name=l100 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 1300 0 0 {name=MSN l=1u w=264u ng=66 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1480 1300 0 0 {name=l101 lab=vbs}
C {devices/lab_pin.sym} 1520 1300 0 0 {name=l102 lab=VSS}
C {devices/lab_pin.sym} 1520 1270 0 0 {name=l103 lab=OUTN}
C {devices/lab_pin.sym} 1520 1330 0 0 {name=l104 lab=ssn}
C {sg13g2_pr/rppd.sym} 1520 1450 0 0 {name=RSN w=22u l=19u model=rppd spiceprefix=X b=0 m=1 body=VSS}
C {devices/lab_pin.sym} 1520 1420 0 0 {name=l105 lab=ssn}
C {devices/lab_pin.sym} 1520 1480 0 0 {name=l106 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 1300 0 0 {name=MFN l=1u w=60u ng=15 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1980 1300 0 0 {name=l107 lab=cmc}
C {devices/lab_pin.sym} 2020 1300 0 0 {name=l108 lab=VSS}
C {devices/lab_pin.sym} 2020 1270 0 0 {name=l109 lab=OUTN}
C {devices/lab_pin.sym} 2020 1330 0 0 {name=l110 lab=sfn}
C {sg13g2_pr/rppd.sym} 2020 1450 0 0 {name=RFN w=5u l=7.6u model=rppd spiceprefix=X b=0 m=1 body=VSS}
C {devices/lab_pin.sym} 2020 1420 0 0 {name=l111 lab=sfn}
C {devices/lab_pin.sym} 2020 1480 0 0 {name=l112 lab=VSS}

T {-------- CMFB --------} 300 1600 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 420 1700 0 0 {name=RSENP w=0.5u l=100u model=rhigh spiceprefix=X b=0 m=1 body=VSS}
C {devices/lab_pin.sym} 420 1670 0 0 {name=l113 lab=OUTP}
C {devices/lab_pin.sym} 420 1730 0 0 {name=l114 lab=cms}
C {sg13g2_pr/rhigh.sym} 620 1700 0 0 {name=RSENN w=0.5u l=100u model=rhigh spiceprefix=X b=0 m=1 body=VSS}
C {devices/lab_pin.sym} 620 1670 0 0 {name=l115 lab=OUTN}
C {devices/lab_pin.sym} 620 1730 0 0 {name=l116 lab=cms}
T {320 kOhm of rhigh, 0.1 percent of gain} 460 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 820 1700 0 0 {name=CSENP w=6u l=6u model=cap_cmim spiceprefix=X m=1}
C {devices/lab_pin.sym} 820 1670 0 0 {name=l117 lab=OUTP}
C {devices/lab_pin.sym} 820 1730 0 0 {name=l118 lab=cms}
C {sg13g2_pr/cap_cmim.sym} 920 1700 0 0 {name=CSENN w=6u l=6u model=cap_cmim spiceprefix=X m=1}
C {devices/lab_pin.sym} 920 1670 0 0 {name=l119 lab=OUTN}
C {devices/lab_pin.sym} 920 1730 0 0 {name=l120 lab=cms}
T {54 fF bypass, small beside the load} 960 1690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 1850 0 0 {name=MCS l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1080 1850 0 0 {name=l121 lab=VBN}
C {devices/lab_pin.sym} 1120 1850 0 0 {name=l122 lab=VSS}
C {devices/lab_pin.sym} 1120 1820 0 0 {name=l123 lab=cms}
C {devices/lab_pin.sym} 1120 1880 0 0 {name=l124 lab=scs}
T {Sinks 2 uA through the sense resistors, so the outputs settle above VCMREF.
Its rhigh degeneration tracks the sense resistors.} 1160 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1120 2000 0 0 {name=RCS w=0.5u l=60u model=rhigh spiceprefix=X b=0 m=1 body=VSS}
C {devices/lab_pin.sym} 1120 1970 0 0 {name=l125 lab=scs}
C {devices/lab_pin.sym} 1120 2030 0 0 {name=l126 lab=VSS}
C {sg13g2_pr/rppd.sym} 1620 1600 0 0 {name=RCT w=2u l=11.4u model=rppd spiceprefix=X b=0 m=1 body=VSS}
C {devices/lab_pin.sym} 1620 1570 0 0 {name=l127 lab=VDD}
C {devices/lab_pin.sym} 1620 1630 0 0 {name=l128 lab=sct}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 1750 0 0 {name=MCT l=0.5u w=16u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1580 1750 0 0 {name=l129 lab=VBP}
C {devices/lab_pin.sym} 1620 1750 0 0 {name=l130 lab=VDD}
C {devices/lab_pin.sym} 1620 1720 0 0 {name=l131 lab=sct}
C {devices/lab_pin.sym} 1620 1780 0 0 {name=l132 lab=tail}
T {two units, 100 uA tail} 1660 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 1900 0 0 {name=MCMS l=0.5u w=40u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1480 1900 0 0 {name=l133 lab=cms}
C {devices/lab_pin.sym} 1520 1900 0 0 {name=l134 lab=VDD}
C {devices/lab_pin.sym} 1520 1870 0 0 {name=l135 lab=tail}
C {devices/lab_pin.sym} 1520 1930 0 0 {name=l136 lab=cmd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 1900 0 0 {name=MCMR l=0.5u w=40u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1780 1900 0 0 {name=l137 lab=VCMREF}
C {devices/lab_pin.sym} 1820 1900 0 0 {name=l138 lab=VDD}
C {devices/lab_pin.sym} 1820 1870 0 0 {name=l139 lab=tail}
C {devices/lab_pin.sym} 1820 1930 0 0 {name=l140 lab=cmc}
T {40u pair, small gate load on cms} 1860 1890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 2050 0 0 {name=MD l=1u w=12u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1780 2050 0 0 {name=l149 lab=cmc}
C {devices/lab_pin.sym} 1820 2050 0 0 {name=l150 lab=VSS}
C {devices/lab_pin.sym} 1820 2020 0 0 {name=l151 lab=cmc}
C {devices/lab_pin.sym} 1820 2080 0 0 {name=l152 lab=sd}
T {mirrors 1:5 into MFP and MFN. 0.1 V of degeneration keeps the cmc pole high} 1860 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1820 2200 0 0 {name=RD w=1u l=7.6u model=rppd spiceprefix=X b=0 m=1 body=VSS}
C {devices/lab_pin.sym} 1820 2170 0 0 {name=l153 lab=sd}
C {devices/lab_pin.sym} 1820 2230 0 0 {name=l154 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 2050 0 0 {name=MDS l=1u w=12u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1480 2050 0 0 {name=l215 lab=cmd}
C {devices/lab_pin.sym} 1520 2050 0 0 {name=l216 lab=VSS}
C {devices/lab_pin.sym} 1520 2020 0 0 {name=l217 lab=cmd}
C {devices/lab_pin.sym} 1520 2080 0 0 {name=l218 lab=sds}
T {dummy of MD: both pair drains sit at the same level, no systematic offset} 1160 2110 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1520 2200 0 0 {name=RDS w=1u l=7.6u model=rppd spiceprefix=X b=0 m=1 body=VSS}
C {devices/lab_pin.sym} 1520 2170 0 0 {name=l219 lab=sds}
C {devices/lab_pin.sym} 1520 2230 0 0 {name=l220 lab=VSS}

T {-------- local bias --------} 2600 1600 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 2720 1600 0 0 {name=RFB w=1u l=11.4u model=rppd spiceprefix=X b=0 m=1 body=VSS}
C {devices/lab_pin.sym} 2720 1570 0 0 {name=l155 lab=VDD}
C {devices/lab_pin.sym} 2720 1630 0 0 {name=l156 lab=sfb}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 1750 0 0 {name=MFB l=0.5u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2680 1750 0 0 {name=l157 lab=VBP}
C {devices/lab_pin.sym} 2720 1750 0 0 {name=l158 lab=VDD}
C {devices/lab_pin.sym} 2720 1720 0 0 {name=l159 lab=sfb}
C {devices/lab_pin.sym} 2720 1780 0 0 {name=l160 lab=vbf}
T {VBP unit, 50 uA} 2760 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 1900 0 0 {name=MNF l=2u w=48u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2680 1900 0 0 {name=l161 lab=vbf}
C {devices/lab_pin.sym} 2720 1900 0 0 {name=l162 lab=VSS}
C {devices/lab_pin.sym} 2720 1870 0 0 {name=l163 lab=vbf}
C {devices/lab_pin.sym} 2720 1930 0 0 {name=l164 lab=snf}
T {vbf diode at the density of MBP} 2760 1890 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2720 2050 0 0 {name=RNF w=1u l=2.5u model=rppd spiceprefix=X b=0 m=1 body=VSS}
C {devices/lab_pin.sym} 2720 2020 0 0 {name=l165 lab=snf}
C {devices/lab_pin.sym} 2720 2080 0 0 {name=l166 lab=VSS}
C {sg13g2_pr/rppd.sym} 3220 1600 0 0 {name=RSB w=1u l=11.4u model=rppd spiceprefix=X b=0 m=1 body=VSS}
C {devices/lab_pin.sym} 3220 1570 0 0 {name=l167 lab=VDD}
C {devices/lab_pin.sym} 3220 1630 0 0 {name=l168 lab=ssb}
C {sg13g2_pr/sg13_hv_pmos.sym} 3200 1750 0 0 {name=MSB l=0.5u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3180 1750 0 0 {name=l169 lab=VBP}
C {devices/lab_pin.sym} 3220 1750 0 0 {name=l170 lab=VDD}
C {devices/lab_pin.sym} 3220 1720 0 0 {name=l171 lab=ssb}
C {devices/lab_pin.sym} 3220 1780 0 0 {name=l172 lab=vbs}
T {VBP unit, 50 uA} 3260 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 1900 0 0 {name=MNS l=1u w=12u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3180 1900 0 0 {name=l173 lab=vbs}
C {devices/lab_pin.sym} 3220 1900 0 0 {name=l174 lab=VSS}
C {devices/lab_pin.sym} 3220 1870 0 0 {name=l175 lab=vbs}
C {devices/lab_pin.sym} 3220 1930 0 0 {name=l176 lab=sns}
T {vbs diode at the density of MSP, 0.25 V drop} 3260 1890 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3220 2050 0 0 {name=RNS w=1u l=19u model=rppd spiceprefix=X b=0 m=1 body=VSS}
C {devices/lab_pin.sym} 3220 2020 0 0 {name=l177 lab=sns}
C {devices/lab_pin.sym} 3220 2080 0 0 {name=l178 lab=VSS}
C {sg13g2_pr/rppd.sym} 3720 1600 0 0 {name=RCR w=1u l=12.8u model=rppd spiceprefix=X b=0 m=1 body=VSS}
C {devices/lab_pin.sym} 3720 1570 0 0 {name=l179 lab=VDD}
C {devices/lab_pin.sym} 3720 1630 0 0 {name=l180 lab=scr}
C {sg13g2_pr/sg13_hv_pmos.sym} 3700 1750 0 0 {name=MCR l=0.5u w=16u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3680 1750 0 0 {name=l181 lab=vcl}
C {devices/lab_pin.sym} 3720 1750 0 0 {name=l182 lab=scr}
C {devices/lab_pin.sym} 3720 1720 0 0 {name=l183 lab=scr}
C {devices/lab_pin.sym} 3720 1780 0 0 {name=l184 lab=vcl}
T {Replica of MCAP in its own well. It places node A 0.37 V to 0.44 V below VDD,
between the top source at X low and M2 at X high.} 3760 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3700 1900 0 0 {name=MCRS l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3680 1900 0 0 {name=l185 lab=VBN}
C {devices/lab_pin.sym} 3720 1900 0 0 {name=l186 lab=VSS}
C {devices/lab_pin.sym} 3720 1870 0 0 {name=l187 lab=vcl}
C {devices/lab_pin.sym} 3720 1930 0 0 {name=l188 lab=scrs}
T {VBN unit, 50 uA} 3760 1890 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3720 2050 0 0 {name=RCRS w=1u l=15.3u model=rppd spiceprefix=X b=0 m=1 body=VSS}
C {devices/lab_pin.sym} 3720 2020 0 0 {name=l189 lab=scrs}
C {devices/lab_pin.sym} 3720 2080 0 0 {name=l190 lab=VSS}

C {sg13g2_pr/rppd.sym} 4220 1600 0 0 {name=RTR w=1u l=4u model=rppd spiceprefix=X b=0 m=1 body=VSS}
C {devices/lab_pin.sym} 4220 1570 0 0 {name=l203 lab=VDD}
C {devices/lab_pin.sym} 4220 1630 0 0 {name=l204 lab=str}
C {sg13g2_pr/sg13_hv_pmos.sym} 4200 1750 0 0 {name=MTR l=0.75u w=60.6u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4180 1750 0 0 {name=l205 lab=vtb}
C {devices/lab_pin.sym} 4220 1750 0 0 {name=l206 lab=VDD}
C {devices/lab_pin.sym} 4220 1720 0 0 {name=l207 lab=str}
C {devices/lab_pin.sym} 4220 1780 0 0 {name=l208 lab=vtb}
T {Top gate vtb at the density of MTP, which it mirrors 1:50.
RTR matches RTP at a 0.07 V drop.} 4260 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4200 1900 0 0 {name=MTRS l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4180 1900 0 0 {name=l209 lab=VBN}
C {devices/lab_pin.sym} 4220 1900 0 0 {name=l210 lab=VSS}
C {devices/lab_pin.sym} 4220 1870 0 0 {name=l211 lab=vtb}
C {devices/lab_pin.sym} 4220 1930 0 0 {name=l212 lab=strs}
T {VBN unit, 50 uA} 4260 1890 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4220 2050 0 0 {name=RTRS w=1u l=15.3u model=rppd spiceprefix=X b=0 m=1 body=VSS}
C {devices/lab_pin.sym} 4220 2020 0 0 {name=l213 lab=strs}
C {devices/lab_pin.sym} 4220 2080 0 0 {name=l214 lab=VSS}

T {-------- estimated well and wire loads --------} 2600 900 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 2700 1000 0 0 {name=CXP model=cparasitic C=2000f spiceprefix=X}
C {devices/lab_pin.sym} 2700 970 0 0 {name=l191 lab=xp}
C {devices/lab_pin.sym} 2700 1030 0 0 {name=l192 lab=VSS}
T {M1 well, about 120 x 40 um, and the drains of the wider M2} 2760 990 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3200 1000 0 0 {name=CXN model=cparasitic C=2000f spiceprefix=X}
C {devices/lab_pin.sym} 3200 970 0 0 {name=l193 lab=xn}
C {devices/lab_pin.sym} 3200 1030 0 0 {name=l194 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2700 1150 0 0 {name=CAP model=cparasitic C=3500f spiceprefix=X}
C {devices/lab_pin.sym} 2700 1120 0 0 {name=l195 lab=ap}
C {devices/lab_pin.sym} 2700 1180 0 0 {name=l196 lab=VSS}
T {wells of M2 and MCAP, 1.5 times the earlier area, and the drains of MTP} 2760 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3200 1150 0 0 {name=CAN model=cparasitic C=3500f spiceprefix=X}
C {devices/lab_pin.sym} 3200 1120 0 0 {name=l197 lab=an}
C {devices/lab_pin.sym} 3200 1180 0 0 {name=l198 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2700 1300 0 0 {name=COP model=cparasitic C=50f spiceprefix=X}
C {devices/lab_pin.sym} 2700 1270 0 0 {name=l199 lab=OUTP}
C {devices/lab_pin.sym} 2700 1330 0 0 {name=l200 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3200 1300 0 0 {name=CON model=cparasitic C=50f spiceprefix=X}
C {devices/lab_pin.sym} 3200 1270 0 0 {name=l201 lab=OUTN}
C {devices/lab_pin.sym} 3200 1330 0 0 {name=l202 lab=VSS}

T {-------- latch release --------} 2600 300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 400 0 0 {name=MLCP l=0.4u w=240u ng=48 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2680 400 0 0 {name=l141 lab=gp}
C {devices/lab_pin.sym} 2720 400 0 0 {name=l142 lab=OUTN}
C {devices/lab_pin.sym} 2720 370 0 0 {name=l143 lab=OUTN}
C {devices/lab_pin.sym} 2720 430 0 0 {name=l144 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 400 0 0 {name=MLCN l=0.4u w=240u ng=48 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2980 400 0 0 {name=l145 lab=gn}
C {devices/lab_pin.sym} 3020 400 0 0 {name=l146 lab=OUTP}
C {devices/lab_pin.sym} 3020 370 0 0 {name=l147 lab=OUTP}
C {devices/lab_pin.sym} 3020 430 0 0 {name=l148 lab=VSS}
T {The gm clamp on M2's gate, sized for the buffer's five times larger top current
(startup bench). At w=100u the output sourced 222 uA at ss and -40 C, because
the higher node A lets the top current reach the output before gp falls.} 2600 480 0 0 0.2 0.2 {}
