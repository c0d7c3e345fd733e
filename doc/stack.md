# rangmc transconductor stack at 3.0 V

## 1. Design

In each half of gm the follower's top and the output's bottom meet at the common mode in one chain. From VDD it runs through the top source (RTP and MTP) to node A, through M2 to X, down M1's V_SG to the input, which sits at VCMREF, and from the output of the cell, also at VCMREF, down the nMOS cascode MNCP, the sink MSP and its degeneration RSP to VSS. Moving VCMREF only moves volts from one end of the chain to the other, so every volt of swing has to be found inside it.

The cell therefore runs each device of the chain at low current density from a local gate, with as little resistor drop as its mirror needs:

| Gate | Made by | Drives | Sets |
|---|---|---|---|
| vtp | MTR and RTR, 5.6 uA | MTP, MTN | top sources, 460 uA at tt with 0.07 V over RTP |
| vcl | RVP below vtp, MTS | MCAP, MCAN | node A 0.39 V to 0.41 V below VDD |
| vbo | MNQ into MNO and RNO, 11 uA | MBP, MSP, MTS, MQS | follower and output sinks, 0.11 V of degeneration |
| vcn | RVC above vbo | MNCP, MNCN | output cascodes, with MSP 55 mV to 115 mV out of triode at slow |
| vcq | RQ, MQ, MQS | MC2P, MC2N | second cascodes, unchanged |
| shq | MLQ into MSH | MBSP, MBSN | the VBSH part of the level-shift current |

The port list is unchanged. VCP is no longer used inside gm, because node A now follows the local vtp rather than the bias cell's VCP generator, which still serves gmbuf.

M1 carries a constant 195 uA (MBP less the fixed part of the shift current), so its V_SG is cut without a wider M1 and C_X stays small. MCAP carries the remaining 270 uA of the 460 uA top current standing, so node A moves by only 0.08 V to 0.12 V over the window. The level shift between M1's drain and M2's gate is RLS times two currents, a fixed 25 uA from VBP (MSBP) and a VBSH half unit (MLP) that rises with VDD and falls with the threshold. MBSP sinks a copy of the VBSH part again, so M1's current does not move with it. The shift is 0.70 V at slow and -40 C, 1.00 V at tt and 3.3 V, and 1.02 V at fast and 125 C, with typical resistors and the corner cases at 3.0 V. The low resistor corner takes 8 to 9 percent off it. These figures are from one gm schematic with bias at its operating point; the extracted gm, whose shift resistor keeps the contact heads of its six segments, gives 2.5 percent more. The shift is kept as small as M1 allows, because the latch pull-downs MLCP and MLCN turn on when an output rises far above d1. The outputs now sit at most 0.27 V above d1 at rest (fast, 125 C), where each pull-down leaks 0.17 uA at the top of the output swing.

## 2. Common-mode reference

VCMREF comes from the replica in bias. It copies the cell's vbo and vtp/vcl branches, so its node ar follows node A. M2R, at 0.46 uA/um, carries 25 uA from ar to xr, and M1R, diode-connected at M1's density, drops from xr to VCMREF. The gate of M2R sits above VCMREF by RLR times a fixed 25 uA and a small VBSH current, and MBSR removes that VBSH current again. This places VCMREF about 30 mV below the level at which M2 of every cell would leave saturation at the top of its window at slow, and lower where the threshold is low or VDD is high, where the top has room to spare. The resulting VCMREF is listed below.

| Case | VCMREF |
|---|---|
| ss, 3.0 V, -40 C | 0.940 V |
| ss, 3.0 V, 27 C | 0.955 V |
| ss, 3.0 V, 125 C | 0.985 V |
| ff, 3.0 V, 125 C | 1.214 V |
| tt, 3.3 V, 27 C | 1.306 V |
| ff, 3.6 V, 125 C | 1.689 V |

## 3. Budget

The chain's terms at rest, and at the end of the swing that loads each term, are listed below in volts at VTUNE = VDD. The ss cases use res and cap wcs, and the ff case uses bcs. The swing is 0.40 V per side at X and at the output, 0.80 V in all. Margin is what is left for the four chain devices together. The terms add to 3.0 V within a few millivolts, because each V_DSsat is read at the end of the swing that loads its device.

| Term | ss -40 C | ss 27 C | ss 125 C | ff 125 C |
|---|---|---|---|---|
| RTP drop | 0.069 | 0.069 | 0.070 | 0.060 |
| MTP V_SDsat | 0.167 | 0.195 | 0.236 | 0.234 |
| Travel of node A over the window | 0.085 | 0.093 | 0.105 | 0.123 |
| M2 V_SDsat at the top of the window | 0.198 | 0.222 | 0.260 | 0.270 |
| M1 V_SG | 0.983 | 0.943 | 0.865 | 0.741 |
| Swing at X and at the output | 0.800 | 0.800 | 0.800 | 0.800 |
| MNCP V_DSsat | 0.107 | 0.130 | 0.164 | 0.162 |
| MSP V_DSsat | 0.146 | 0.168 | 0.204 | 0.202 |
| RSP drop | 0.108 | 0.108 | 0.110 | 0.092 |
| Output common-mode error | 0.006 | 0.010 | 0.014 | 0.007 |
| Margin of MTP, M2, MNCP and MSP together | 0.334 | 0.267 | 0.176 | 0.315 |

The ss and 125 C case is the narrowest. Against the first cut (0.61 V of margin for 0.80 V of swing plus node A's 0.18 V), the volts came from the top source (0.15 V to 0.07 V of drop and a wider device on its own gate), from node A (0.16 V to 0.10 V of travel at ss and 125 C), from M1's lower current, from the output sink's drop (0.16 V to 0.11 V) and from a shorter, wider MNCP.

## 4. Margins

Each device's V_DS minus V_DSsat is listed below in millivolts, with the input swung to -0.40 V and +0.40 V per side (X low and X high) for the input-side devices, and the outputs of a second cell forced to -0.40 V and +0.40 V per side for the output-side devices, as the window bench does. VTUNE is at VDD.

| Device | ss -40 C | ss 27 C | ss 125 C | ff 125 C |
|---|---|---|---|---|
| MTP, X low | 125 | 98 | 58 | 30 |
| MTP, X high | 210 | 191 | 163 | 152 |
| M2, X low | 1003 | 1005 | 1009 | 945 |
| M2, X high | 36 | 30 | 26 | -65 |
| M1, X low | 218 | 155 | 50 | -41 |
| M1, X high | 1325 | 1293 | 1232 | 1221 |
| MBP, X low | 856 | 848 | 831 | 1057 |
| MBP, X high | 544 | 503 | 439 | 578 |
| MBSP, X high | 628 | 569 | 477 | 536 |
| MCAP, X low | 463 | 441 | 409 | 296 |
| MNCP, output low | 58 | 47 | 35 | 294 |
| MNCP, output high | 844 | 833 | 821 | 1082 |
| MSP, output low | 115 | 92 | 57 | 56 |
| MSP, output high | 130 | 108 | 72 | 69 |
| MFP, output low | 120 | 98 | 64 | 62 |
| MC2P, output high | 262 | 210 | 115 | 31 |

In the ff case at 3.0 V the replica sets VCMREF about 85 mV too high for M2, and M1 is short by 41 mV at the bottom of the window. The replica's shift is a fixed current through rppd, so VCMREF rises where the resistors are low, and the ff case runs with res bcs. The ss case with res bcs is short in the same way, while every corner and temperature of the window bench keeps at least 26 mV. A shift whose current scales inversely with the resistor, or a reference tied to the output end, would remove this.

## 5. Sizes

The main sizes and their reasons are listed below. Every other device keeps the size of the first cut.

| Device | Size | Reason |
|---|---|---|
| MTP, MTN | w=546u l=1u ng=48 | V_SDsat 0.17 V to 0.24 V at 460 uA, l=1u for low gds at node A |
| RTP, RTN | w=17u l=9u | 0.07 V, enough to match MTR |
| M2P, M2N | w=160u l=0.5u ng=32 | V_SDsat 0.26 V at 360 uA, and C_X stays at 141 fF |
| M1P, M1N | w=80u l=0.5u ng=16 | unchanged, so the well at X keeps its size |
| MCAP, MCAN | w=240u l=0.5u ng=48 | R_A about 0.45 kOhm, so node A travels less |
| MTUNE | w=88u l=0.5u ng=16 | alpha = 0.12 at VTUNE = 0 V at tt; this wide so that the 15 MHz setting sits at a higher VTUNE, where the current division adds less IM3 (doc/failures.md, section 1, item 21) |
| MBP, MBN | w=200u l=1u ng=40 | on vbo at the density of MNO, 220 uA |
| CLSP, CLSN | w=32u l=32u | 1.5 pF, so the gate of the wider M2 follows d1 and the follower's crossover stays near 300 MHz |
| MNCP, MNCN | w=360u l=0.5u ng=72 | V_DSsat 0.11 V to 0.17 V at 270 uA |
| MSP, MSN | w=108u l=1u ng=20 | at the density of MNO, 120 uA |
| MFP, MFN | w=144u l=1u ng=24 | three times MD, 150 uA, so the common mode holds within 20 mV |
| RCP, RCN | two segments of w=1u l=4.6u each | brings G back to 0.40 mS with the smaller follower losses; drawn as the layout's segments |

## 6. Small-signal cell

The cell's small-signal figures before and after are listed below, from an AC and a noise deck of one gm with bias, inputs at VCMREF and outputs held at VCMREF through ammeters. The noise is the differential output noise current density at 10 MHz. C_X is the sum of the well estimate (CXP), M2's drain junction and overlap, M1's drain junction and the core resistor at the operating point.

| Figure | Case | First cut | Now |
|---|---|---|---|
| G at VTUNE = VDD | tt | 397.2 uS | 399.6 uS |
| G at VTUNE = VDD | ss, 3.0 V, 125 C | 328.7 uS | 355.0 uS |
| alpha at VTUNE = 0 V | ff, 3.0 V, 125 C | 0.216 | 0.216 |
| Output conductance per side | tt, VTUNE = 0 V to VDD | 0.32 uS to 0.38 uS | 0.41 uS to 0.49 uS |
| C_X per side | tt | 117 fF | 141 fF |
| Phase of G at 30 MHz, VTUNE = VDD | tt | -3.2 degrees | -5.1 degrees |
| Input capacitance per side | tt | 24 fF | 21 fF |
| Output capacitance per side | tt | 246 fF | 343 fF |
| Noise, VTUNE = VDD | tt | 11.7 pA/rtHz | 15.1 pA/rtHz |
| Noise, VTUNE = 0 V | tt | 8.7 pA/rtHz | 11.5 pA/rtHz |
| Noise, VTUNE = VDD | ff, 3.6 V, 125 C | 13.3 pA/rtHz | 17.4 pA/rtHz |
| Noise, VTUNE = 0 V | ff, 3.6 V, 125 C | 9.7 pA/rtHz | 12.6 pA/rtHz |
| Supply current of one cell | tt | 1.168 mA | 1.162 mA |

The table was taken with the tuning transistor at 44 um. It is now 88 um, which lowers alpha at VTUNE = 0 V to 0.12 at tt (one gm with bias, 1 MHz) and leaves G at VTUNE = VDD unchanged.

Note that the output capacitance rose by about 0.1 pF per side, mostly the wider MNCP, so the filter's node capacitors must be predistorted again. The noise rose because every source in the chain gave up degeneration for headroom. At tt the cell's Gamma is now about 35 (21 before), with the largest shares in RBP (21 percent), RTP (21 percent) and MTP (15 percent).
