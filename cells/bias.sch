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
The replica copies the local gates of a gm half and one tenth of its top.} 0 -560 0 0 0.25 0.25 {}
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
T {At 3.0 V VCMREF must sit between M2 at the top of its window and MNCP at the
bottom of the output swing, a gap of about 60 mV at ss and 125 C. The shift below
M2R therefore comes mostly from the VBSH current, which does not follow the resistor
corner, so VCMREF drops where the threshold is low instead of rising at res bcs.} 900 300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 2500 0 0 {name=RNQR w=1u l=57u model=rppd spiceprefix=X b=0 m=1 body=VSS}
C {devices/lab_pin.sym} 420 2470 0 0 {name=l201 lab=VDD}
C {devices/lab_pin.sym} 420 2530 0 0 {name=l202 lab=snqr}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 2650 0 0 {name=MNQR l=0.5u w=1.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 380 2650 0 0 {name=l203 lab=VBP}
C {devices/lab_pin.sym} 420 2650 0 0 {name=l204 lab=VDD}
C {devices/lab_pin.sym} 420 2620 0 0 {name=l205 lab=snqr}
C {devices/lab_pin.sym} 420 2680 0 0 {name=l206 lab=vbr}
T {copy of MNQ and MNO in the cell} 460 2640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 2800 0 0 {name=MNOR l=1u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 380 2800 0 0 {name=l207 lab=vbr}
C {devices/lab_pin.sym} 420 2800 0 0 {name=l208 lab=VSS}
C {devices/lab_pin.sym} 420 2770 0 0 {name=l209 lab=vbr}
C {devices/lab_pin.sym} 420 2830 0 0 {name=l210 lab=snor}
C {sg13g2_pr/rppd.sym} 420 2950 0 0 {name=RNOR w=1u l=40u model=rppd spiceprefix=X b=0 m=1 body=VSS}
C {devices/lab_pin.sym} 420 2920 0 0 {name=l211 lab=snor}
C {devices/lab_pin.sym} 420 2980 0 0 {name=l212 lab=VSS}
C {sg13g2_pr/rppd.sym} 720 2500 0 0 {name=RTRD w=0.5u l=24u model=rppd spiceprefix=X b=0 m=1 body=VSS}
C {devices/lab_pin.sym} 720 2470 0 0 {name=l213 lab=VDD}
C {devices/lab_pin.sym} 720 2530 0 0 {name=l214 lab=strd}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 2650 0 0 {name=MTRD l=1u w=6.7u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 680 2650 0 0 {name=l215 lab=vtr}
C {devices/lab_pin.sym} 720 2650 0 0 {name=l216 lab=VDD}
C {devices/lab_pin.sym} 720 2620 0 0 {name=l217 lab=strd}
C {devices/lab_pin.sym} 720 2680 0 0 {name=l218 lab=vtr}
T {copy of MTR, RVP and MTS: vcr is the vcl of the cells} 760 2640 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 2800 0 0 {name=RVPR w=0.5u l=130u model=rppd spiceprefix=X b=0 m=1 body=VSS}
C {devices/lab_pin.sym} 720 2770 0 0 {name=l219 lab=vtr}
C {devices/lab_pin.sym} 720 2830 0 0 {name=l220 lab=vcr}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 2950 0 0 {name=MTSR l=1u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 680 2950 0 0 {name=l221 lab=vbr}
C {devices/lab_pin.sym} 720 2950 0 0 {name=l222 lab=VSS}
C {devices/lab_pin.sym} 720 2920 0 0 {name=l223 lab=vcr}
C {devices/lab_pin.sym} 720 2980 0 0 {name=l224 lab=stsr}
C {sg13g2_pr/rppd.sym} 720 3100 0 0 {name=RTSR w=0.5u l=40u model=rppd spiceprefix=X b=0 m=1 body=VSS}
C {devices/lab_pin.sym} 720 3070 0 0 {name=l225 lab=stsr}
C {devices/lab_pin.sym} 720 3130 0 0 {name=l226 lab=VSS}
C {sg13g2_pr/rppd.sym} 1020 500 0 0 {name=RTR w=1.77u l=9u model=rppd spiceprefix=X b=0 m=1 body=VSS}
C {devices/lab_pin.sym} 1020 470 0 0 {name=l227 lab=VDD}
C {devices/lab_pin.sym} 1020 530 0 0 {name=l228 lab=str}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 650 0 0 {name=MTR l=1u w=57u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 980 650 0 0 {name=l229 lab=vtr}
C {devices/lab_pin.sym} 1020 650 0 0 {name=l230 lab=VDD}
C {devices/lab_pin.sym} 1020 620 0 0 {name=l231 lab=str}
C {devices/lab_pin.sym} 1020 680 0 0 {name=l232 lab=ar}
T {MTP over 9.6, for MCR and M2R together} 1060 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 650 0 0 {name=MCR l=0.5u w=21u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 650 0 0 {name=l233 lab=vcr}
C {devices/lab_pin.sym} 1320 650 0 0 {name=l234 lab=VDD}
C {devices/lab_pin.sym} 1320 620 0 0 {name=l235 lab=ar}
C {devices/lab_pin.sym} 1320 680 0 0 {name=l236 lab=VSS}
T {MCAP at its standing density: ar sits at the level of node A} 1360 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 800 0 0 {name=M2R l=0.5u w=6u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 980 800 0 0 {name=l237 lab=gr}
C {devices/lab_pin.sym} 1020 800 0 0 {name=l238 lab=VDD}
C {devices/lab_pin.sym} 1020 770 0 0 {name=l239 lab=ar}
C {devices/lab_pin.sym} 1020 830 0 0 {name=l240 lab=xr}
T {5 uA/um: a dense M2R keeps VCMREF nearly flat over temperature at 3.0 V} 1060 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 950 0 0 {name=M1R l=0.5u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 980 950 0 0 {name=l241 lab=VCMREF}
C {devices/lab_pin.sym} 1020 950 0 0 {name=l242 lab=xr}
C {devices/lab_pin.sym} 1020 920 0 0 {name=l243 lab=xr}
C {devices/lab_pin.sym} 1020 980 0 0 {name=l244 lab=VCMREF}
T {M1 at its own density, 25 uA; diode, so VCMREF is its drain} 1060 940 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1300 850 0 0 {name=RLR w=1u l=108.8u model=rppd spiceprefix=X b=0 m=1 body=VSS}
C {devices/lab_pin.sym} 1300 820 0 0 {name=l245 lab=gr}
C {devices/lab_pin.sym} 1300 880 0 0 {name=l246 lab=VCMREF}
T {28 kOhm: the VBSH current sets most of the drop, so it does not fall with the resistor corner} 1340 840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1620 500 0 0 {name=RSBR w=1u l=76u model=rppd spiceprefix=X b=0 m=1 body=VSS}
C {devices/lab_pin.sym} 1620 470 0 0 {name=l247 lab=VDD}
C {devices/lab_pin.sym} 1620 530 0 0 {name=l248 lab=ssbr}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 650 0 0 {name=MSBR l=0.5u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1580 650 0 0 {name=l249 lab=VBP}
C {devices/lab_pin.sym} 1620 650 0 0 {name=l250 lab=VDD}
C {devices/lab_pin.sym} 1620 620 0 0 {name=l251 lab=ssbr}
C {devices/lab_pin.sym} 1620 680 0 0 {name=l252 lab=gr}
T {7.5 uA, the small fixed part of the shift} 1660 640 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1920 500 0 0 {name=RLRS w=1u l=76u model=rppd spiceprefix=X b=0 m=1 body=VSS}
C {devices/lab_pin.sym} 1920 470 0 0 {name=l253 lab=VDD}
C {devices/lab_pin.sym} 1920 530 0 0 {name=l254 lab=slr}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 650 0 0 {name=MLR l=0.5u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1880 650 0 0 {name=l255 lab=VBSH}
C {devices/lab_pin.sym} 1920 650 0 0 {name=l256 lab=VDD}
C {devices/lab_pin.sym} 1920 620 0 0 {name=l257 lab=slr}
C {devices/lab_pin.sym} 1920 680 0 0 {name=l258 lab=gr}
T {VBSH part: lowers VCMREF where the threshold is low
or VDD is high, which keeps M2 in the window at fast} 1960 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 1100 0 0 {name=MBR l=1u w=3.06u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 1100 0 0 {name=l259 lab=VBN}
C {devices/lab_pin.sym} 1020 1100 0 0 {name=l260 lab=VSS}
C {devices/lab_pin.sym} 1020 1070 0 0 {name=l261 lab=VCMREF}
C {devices/lab_pin.sym} 1020 1130 0 0 {name=l262 lab=sbr}
C {sg13g2_pr/rppd.sym} 1020 1250 0 0 {name=RBR w=0.765u l=15.3u model=rppd spiceprefix=X b=0 m=1 body=VSS}
C {devices/lab_pin.sym} 1020 1220 0 0 {name=l263 lab=sbr}
C {devices/lab_pin.sym} 1020 1280 0 0 {name=l264 lab=VSS}
T {M1R and the fixed shift current, 38 uA} 1060 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1920 850 0 0 {name=RLRQ w=1u l=76u model=rppd spiceprefix=X b=0 m=1 body=VSS}
C {devices/lab_pin.sym} 1920 820 0 0 {name=l265 lab=VDD}
C {devices/lab_pin.sym} 1920 880 0 0 {name=l266 lab=slrq}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 1000 0 0 {name=MLRQ l=0.5u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1880 1000 0 0 {name=l267 lab=VBSH}
C {devices/lab_pin.sym} 1920 1000 0 0 {name=l268 lab=VDD}
C {devices/lab_pin.sym} 1920 970 0 0 {name=l269 lab=slrq}
C {devices/lab_pin.sym} 1920 1030 0 0 {name=l270 lab=shr}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 1150 0 0 {name=MSHR l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1880 1150 0 0 {name=l271 lab=shr}
C {devices/lab_pin.sym} 1920 1150 0 0 {name=l272 lab=VSS}
C {devices/lab_pin.sym} 1920 1120 0 0 {name=l273 lab=shr}
C {devices/lab_pin.sym} 1920 1180 0 0 {name=l274 lab=sshr}
C {sg13g2_pr/rppd.sym} 1920 1300 0 0 {name=RSHR w=1u l=20u model=rppd spiceprefix=X b=0 m=1 body=VSS}
C {devices/lab_pin.sym} 1920 1270 0 0 {name=l275 lab=sshr}
C {devices/lab_pin.sym} 1920 1330 0 0 {name=l276 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 1150 0 0 {name=MBSR l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1580 1150 0 0 {name=l277 lab=shr}
C {devices/lab_pin.sym} 1620 1150 0 0 {name=l278 lab=VSS}
C {devices/lab_pin.sym} 1620 1120 0 0 {name=l279 lab=VCMREF}
C {devices/lab_pin.sym} 1620 1180 0 0 {name=l280 lab=sbsr}
C {sg13g2_pr/rppd.sym} 1620 1300 0 0 {name=RBSR w=1u l=20u model=rppd spiceprefix=X b=0 m=1 body=VSS}
C {devices/lab_pin.sym} 1620 1270 0 0 {name=l281 lab=sbsr}
C {devices/lab_pin.sym} 1620 1330 0 0 {name=l282 lab=VSS}
T {sinks the VBSH part again, so M2R keeps its current} 1660 1140 0 0 0.2 0.2 {}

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
