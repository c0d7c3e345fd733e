# rangmc

rangmc is the receive channel filter of a power-line modem, a hard macro on IHP SG13G2. It is a fully differential, third-order, 0.5 dB Chebyshev Gm-C low-pass filter whose -3 dB cutoff is tuned from 15 MHz to 30 MHz by VTUNE. It uses the 3.3 V sg13_hv devices and works from 3.0 V to 3.6 V and -40 C to 125 C. A TEST pin turns the biquad into an oscillator, and a slicer gives the tester a logic signal whose frequency, counted over 100 us, proves each die's cutoff.

## 1. Design

A first-order section and a Tow-Thomas biquad are built from one unit transconductor, gm, in which pMOS followers in their own wells copy the input across an rppd resistor, and folded cascodes carry the resistor current to the output. One triode pMOS between the two folding nodes divides the current, so G = alpha/R while the resistor core is untouched. G3, G5 and G6 are two unit cells each, so the biquad's Q comes from cell counts. The output buffer gmbuf is the same cell with a scaled resistor and its tuning off, so its gain into the rppd load is a ratio of resistors.

```
           G1            G3 (x2)        G5 (x2)        GB
 INP/INN ──►──┬── v1 ──►──┬── v2 ──►──┬── v3 ──►──── OUTP/OUTN ── RL (rppd) and 2 pF
              │  C1       │  Ca       │  Cb    │
         G2 ◄─┘      G4 ◄─┤ (TEST swaps G4's inputs and enables the v2 clamp)
                 G6 (x2) ◄┴───────────────────┘
                                       v3 ──► slicer ──► SLICE (on only while TEST is high)
 IREF ──► bias ──► cascode gates, level-shift current and VCMREF to every cell; VCM pin
 VTUNE ──► tuning transistor gates of G1 to G6 (GB's tuning gate is tied off)
```

The cells are listed below.

| Cell | Source | Function |
|---|---|---|
| gm | cells/gm.sch, drawn by layout/gm.tcl | Unit transconductor with CMFB, tuning transistor and common-mode latch release (9 instances), simulated as its extraction |
| gmbuf | cells/gmbuf.sch | Output buffer, R = 340 Ohm per side, tuning off |
| bias | cells/bias.sch | Bias from IREF, cascode gates, level-shift current, VCMREF replica, VCM pin buffer |
| testsw | cells/testsw.sch | TEST inverter, transmission gates swapping G4's inputs, v2 clamp |
| slicer | cells/slicer.sch | Differential pair, gain stage and gate, SLICE held low while TEST is low |
| rangmc | spice/rangmc.spice | The filter: cells, cap_cmim node capacitors and wire loads |

gm is drawn in Magic and is 194.0 um by 220.8 um (42,835 um2), with its resistor core and input followers in common centroid (`doc/layout.md`). Every gm instance in every bench is its extraction, with the n-well junctions added (`build/pex/gm.spice`, made by `make layout`). The other cells are simulated as schematics, with their estimated wire loads.

## 2. Pins

The pins are listed below. Logic levels are those of VDD.

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 3.0 V to 3.6 V |
| INP, INN | input | Differential input, common mode at V(VCM) |
| OUTP, OUTN | output | Into RL (rppd, 680 Ohm across the outputs) and 2 pF from each output to VSS |
| VCM | output | Common-mode reference for the driving stage; load 0 nF to 100 nF to VSS and up to 20 uA either way |
| VTUNE | input | 0 V to VDD; the cutoff falls as VTUNE falls |
| IREF | input | 50 uA reference current into the IP |
| TEST | input | High for the test oscillator |
| SLICE | output | Test oscillator as logic, low while TEST is low; load up to 0.2 pF |

## 3. Results

The figures below are from the clean-clone CI run of 23 December 2026 on commit 2999199 (`signoff run signoff/rangmc.toml` and `signoff run signoff/gm.toml`, `build/signoff/*/report.json`), with every gm instance its extraction. Each figure is the worst over the corners tt, slow and fast and every temperature and supply of the row, with the range where the row has more than one value. The source column says which netlists the figure comes from: "extracted" means the extracted gm with the other cells' schematics, and "schematic" means cells that are only schematics. Every row not met is in `signoff/pending`.

| Row | Figure | Limit | Worst (range) | Source | Status |
|---|---|---|---|---|---|
| function_tt, function | 2 MHz gain from power-up | -1 dB to 1 dB | -0.92 dB at fast (-0.92 dB to -0.58 dB), -0.72 dB at tt | extracted | met |
| tune_low | Cutoff at VTUNE = 0 V | at most 15 MHz | 5.0 MHz at fast, 27 C, 3.0 V (4.2 MHz to 5.0 MHz) | extracted | met |
| tune_high | Cutoff at VTUNE = VDD | at least 30 MHz | 36.1 MHz at slow, 125 C, 3.0 V (36.1 MHz to 53.5 MHz) | extracted | met |
| ripple_15 | Passband ripple, 15 MHz setting | at most 1 dB | 0.73 dB at fast, 125 C (0.60 dB to 0.73 dB) | extracted | met |
| ripple_30 | Passband ripple, 30 MHz setting | at most 1 dB | 1.56 dB at fast, 125 C (0.78 dB to 1.56 dB; 1.06 dB at tt, 27 C) | extracted | missed at tt and fast |
| stopband | Attenuation at 180 MHz, 30 MHz setting | at least 40 dB | 54.7 dB at slow, -40 C (54.7 dB to 57.4 dB) | extracted | met |
| im3_15 | IM3, 9 MHz and 10 MHz, 15 MHz setting | at most -50 dBc (stretch -60 dBc at tt) | -49.7 dBc at fast (-63.8 dBc to -49.7 dBc), -55.4 dBc at tt | extracted | missed at fast |
| im3_30 | IM3, 30 MHz setting | at most -50 dBc (stretch -60 dBc at tt) | -64.0 dBc at slow (-69.4 dBc to -64.0 dBc), -65.7 dBc at tt | extracted | met |
| noise_30 | Output noise, 10 kHz to 90 MHz, 30 MHz setting | at most 400 uV | 684 uV at fast, 125 C (495 uV to 684 uV) | extracted | missed |
| test_ratio_15, test_ratio_30 | K15 and K30 deviation from their typical values | 5 % | 0.04 % (K15, slow) and -1.75 % (K30, fast); K30 0.94 % at slow | extracted | met |
| test_k15_typical, test_k30_typical | K15 = 0.8519, K30 = 0.7927 at tt (`benches/ktest.tcl`, remade by `make ktest` on the extraction) | 0.5 % | 0.0002 % | extracted | met |
| power | Power, TEST low, tt | at most 60 mW | 56.8 mW | extracted | met |
| pm_follower | Least follower-loop phase margin | at least 55 degrees | 77.9 degrees at tt, -40 C (77.9 to 81.5 degrees) | extracted | met |
| pm_cmfb | Least CMFB phase margin | at least 55 degrees | 61.7 degrees at slow, -40 C (61.7 to 69.5 degrees) | extracted | met |
| gm_loops | Least loop phase margin of one gm (signoff/gm.toml) | at least 55 degrees | 76.5 degrees at tt, -40 C (76.5 to 79.2 degrees) | extracted | met, not signed off (tool row in `signoff/pending`) |
| buffer_pole | Buffer load pole | at least 150 MHz | 153.2 MHz at slow, 125 C | schematic | met |
| model_fc | Model against transistors, cutoff | at most 3 % | no model yet | none | open |
| window_gm, window_gmbuf | Follower margin at 0.40 V per side (project rows) | at least 0 mV | 16.6 mV (extracted) and 0.6 mV (schematic), both at fast | extracted, schematic | met |
| window_gm_stack, window_gmbuf_stack | Least source and cascode margin, input and output at 0.40 V per side (project rows) | at least 0 mV | 15.9 mV (extracted) and 43.7 mV (schematic) | extracted, schematic | met |
| passband_gain_15, passband_gain_30 | Gain at fc/100 (project rows) | -1 dB to 1 dB | -0.70 dB and -0.59 dB | extracted | met |
| startup_sink | Least net sink of a node above the window (project row) | at least 20 uA | 110 uA at slow, -40 C (110 uA to 192 uA) | extracted | met |
| pulldown_off | Largest latch pull-down current at 0.40 V per side (project row) | at most 1 uA | 9.7e-6 uA at slow, 125 C | extracted | met |
| vcm_load | VCM shift at 20 uA (project row) | at most 10 mV | 6.4 mV at slow, 125 C | schematic | met |
| test_v3_15, test_v3_30 | Peak v3 per side in TEST mode (project rows) | at most 300 mV | 199 mV and 235 mV at slow | extracted | met |
| test_edges_15, test_edges_30 | SLICE edges in the 1 us window (project rows) | at least 10 | 12 and 24 | extracted | met |

The output common mode of gmbuf sits 0.13 V to 0.36 V above VCMREF, so the IP's outputs are not at V(VCM). The offset rows are reported only and stand in report.json. The chain budget of the 3.0 V stack is in `doc/stack.md`, the start-up analysis in `doc/startup.md`, the noise attempts in `doc/noise.md` and the ripple attempts in `doc/ripple.md`.

## 4. Use

The main job runs every bench once at the typical corner, one run folder each and at most one bench a core, prints each bench as it ends, and finishes with the table of rows:

    make typical

The test command, which `.ci/run` calls, netlists the cells, builds and extracts the drawn gm, runs the measurement procedures' tests and both sign-off configurations, and prints the open items:

    make check

`signoff` is the project's sign-off tool and must be installed (`signoff help`). `signoff run signoff/gm.toml` judges the drawn gm (DRC, LVS, its extraction and the row gm_loops). It lists gm alone, because a row of kind analog holds only on extracted netlists. The gmloops bench needs the bias cell, which is not drawn, so it reads bias's schematic netlist `build/netlist/bias.spice` itself as a fixture, fails when that file is missing, and says so in its output. `signoff run signoff/rangmc.toml` runs the filter's benches at the corners of `signoff/rangmc.limits.toml` and holds each figure to the specification's limits. Only the last line SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failing item stands in `signoff/pending` with its reason. The project also needs ngspice, xschem, Magic, tclsh and the IHP SG13G2 kit under `$PDK_ROOT`.

`make layout` builds `build/gds/gm.gds` from the Magic scripts in `layout/`, extracts it with `signoff extract layout/extract.toml gm`, and writes the simulated netlist `build/pex/gm.spice` with `tools/pex.tcl`. `make plot` remakes the layout picture `doc/gm_layout.png` with KLayout's Python module (`$PYTHON_EXE`); it is outside CI.

`make ktest` remakes `benches/ktest.tcl`, the typical test-mode ratios K15 and K30, from the testmode bench at the typical corner. It must be run after any change that moves the ratios.

`make crossings` runs each block's shortest bench at the corner crossings of `tools/crossings.toml` (fast devices at 3.0 V and 125 C, and each device corner against the opposite passives) and writes `doc/records/crossings.md`. `make kspread` runs the testmode bench over 10 fixed-seed mismatch samples at tt and writes `doc/records/kspread.md`. Both are outside CI. Both were run on 23 December 2026 on the schematics, before gm was drawn, and have not been run again on the extraction. Over the 10 samples the mean K15 is 0.87310 with a sigma of 1.27 percent, and the mean K30 is 0.81838 with a sigma of 0.92 percent (`doc/records/kspread.md`). `make crossings` found the windows short at ss devices with low R and C at 3.0 V (`signoff/pending`). The rows test_k15_typical and test_k30_typical hold at tt only; at a crossing they show how far K moves from its typical value.

## 5. Benches

The benches drive the inputs through 50 Ohm per leg at V(VCM), VTUNE through 1 kOhm and TEST with 1 ns edges, feed IREF with 50 uA, sink 20 uA from VCM, and load the outputs with RL and 2 pF of cap_cmim per side and SLICE with 0.2 pF (`benches/harness.spice`). The 15 MHz and 30 MHz settings are found by each bench's own search at its corner and temperature, and a setting that cannot be reached prints no value. The benches are listed below with their time in the last whole run.

| Bench | Method | Runs | Longest run | Sum of runs |
|---|---|---|---|---|
| function | deck, supply ramp from 0 V, inputs to VDD and back, 2 MHz tone at VTUNE = VDD/2 | 3 | 77 s | 222 s |
| tune | Tcl, supply ramp, AC at VTUNE = 0 V and VDD, 3.0 V and 3.6 V | 18 | 36 s | 558 s |
| ac | Tcl, searches for both settings, AC | 9 | 182 s | 1559 s |
| im3 | Tcl, searches, two tones, single-bin DFT from 1 us to 2 us | 3 | 294 s | 869 s |
| noise | Tcl, search, .noise from 10 kHz to 90 MHz | 9 | 90 s | 734 s |
| testmode | Tcl, searches, AC, transient with TEST rising, seeded source noise | 3 | 826 s | 2429 s |
| power | deck, supply ramp, mean supply current over the last microsecond | 1 | 15 s | 15 s |
| stab | Tcl, Tian's two injections at M2's gate (gm, gmbuf, replica) and at each node's CMFB sense nets | 9 | 127 s | 1081 s |
| buffer | deck, gmbuf and bias with the output load, AC | 9 | 1 s | 3 s |
| offset | deck, supply ramp, VTUNE = 0 V, 30 mismatch samples | 33 | 22 s | 564 s |
| window | Tcl around a deck, DC sweep of gm and gmbuf inputs and outputs to 0.40 V per side, at 3.0 V and 3.6 V | 18 | 2 s | 31 s |
| vcm | deck, bias alone, 20 uA sunk and sourced at VCM | 9 | 1 s | 2 s |
| startup | Tcl around a deck, every node and input held at one common-mode level from VCMREF to VDD, and a differential sweep of 0.40 V per side | 9 | 18 s | 85 s |
| gmloops (signoff/gm.toml) | Tcl, one extracted gm where G1 sits, Tian's two injections at M2's gates and the CMFB sense net | 9 | 28 s | 211 s |

The times are wall times of each run, taken from its run folder, in the clean-clone CI run of 23 December 2026 on the extracted gm (commit 2999199), which had the 8 cores to itself. That CI run took 1414 s in all, of which 1269 s were the filter's spec check. The longest run, testmode at 826 s, sets the floor of the CI time; on the schematic it took 505 s in the first whole run.

## 6. Files

| Folder | Contents |
|---|---|
| cells | xschem schematics of the leaf cells |
| spice | The filter subcircuit |
| benches | ngspice decks and Tcl command benches |
| tcl | Measurement procedures, the ngspice runner and the benches' common code |
| tests | tcltest tests, their inputs in tests/cases and the planted faults in tests/faults |
| signoff | Sign-off configuration, the locked limits and the list of open items |
| doc | Design review table, design failures, the layout and the analyses of the stack, start-up, noise and ripple |
| layout | Magic scripts of the drawn gm, one a block, and the extraction's configuration |
| tools | The typical-corner table, the K15/K30 generator, the records' runners, the extracted netlist's builder and the layout picture |
