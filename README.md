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
| VTUNE | input | 0 V to VDD. The cutoff depends on VDD - VTUNE and on temperature, so VTUNE must be generated from VDD and set again as the temperature moves; the cutoff falls as VTUNE falls |
| IREF | input | 50 uA reference current into the IP |
| TEST | input | High for the test oscillator |
| SLICE | output | Test oscillator as logic, low while TEST is low; load up to 0.2 pF |

## 3. Results

The figures below are from the clean-clone CI run of 25 December 2026 on commit dd2b257 (`signoff run signoff/rangmc.toml` and `signoff run signoff/gm.toml`, `build/signoff/*/report.json`), with every gm instance its extraction. Each figure is the worst over the corners tt, slow and fast and every temperature and supply of the row, with the range where the row has more than one value. The rows named "supply" below hold slow devices at 3.6 V and fast devices at 3.0 V, the supply ends that the slow and fast corners do not run. The source column says which netlists the figure comes from: "extracted" means the extracted gm with the other cells' schematics, and "schematic" means cells that are only schematics. Every row not met is in `signoff/pending`.

| Row | Figure | Limit | Worst (range) | Source | Status |
|---|---|---|---|---|---|
| function_tt, function | 2 MHz gain from power-up | -1 dB to 1 dB | -0.88 dB at fast (-0.88 dB to -0.57 dB), -0.68 dB at tt | extracted | met |
| tune_low | Cutoff at VTUNE = 0 V | at most 15 MHz | 4.6 MHz at fast, 125 C, 3.0 V (3.8 MHz to 4.6 MHz) | extracted | met |
| tune_high | Cutoff at VTUNE = VDD | at least 30 MHz | 31.0 MHz at slow, 125 C, 3.0 V (31.0 MHz to 46.9 MHz) | extracted | met |
| ripple_15 | Passband ripple, 15 MHz setting | at most 1 dB | 0.93 dB at slow, 125 C (0.78 dB to 0.93 dB) | extracted | met |
| ripple_30 | Passband ripple, 30 MHz setting | at most 1 dB | 1.01 dB at fast, -40 C (0.82 dB to 1.01 dB; 0.86 dB to 0.91 dB at tt, 0.82 dB to 0.96 dB at slow) | extracted | missed at fast, -40 C |
| ripple_15_slow_high_supply, ripple_15_fast_low_supply | Passband ripple, 15 MHz setting, other supply end (project rows) | at most 1 dB | 0.97 dB at slow devices, 3.6 V, 125 C (0.78 dB to 0.97 dB); 0.91 dB at fast devices, 3.0 V (0.88 dB to 0.91 dB) | extracted | met |
| ripple_30_slow_high_supply, ripple_30_fast_low_supply | Passband ripple, 30 MHz setting, other supply end (project rows) | at most 1 dB | 1.06 dB at slow devices, 3.6 V, 125 C (0.81 dB to 1.06 dB); 1.11 dB at fast devices, 3.0 V, 125 C (1.07 dB to 1.11 dB) | extracted | missed at slow devices and 125 C, and at fast devices |
| stopband | Attenuation at 180 MHz, 30 MHz setting | at least 40 dB | 50.0 dB at slow, -40 C (50.0 dB to 53.6 dB) | extracted | met |
| im3_15 | IM3, 9 MHz and 10 MHz, 15 MHz setting | at most -50 dBc (stretch -60 dBc at tt) | -50.8 dBc at fast (-71.9 dBc to -50.8 dBc), -58.0 dBc at tt | extracted | met; stretch missed |
| im3_30 | IM3, 30 MHz setting | at most -50 dBc (stretch -60 dBc at tt) | -64.6 dBc at slow (-71.4 dBc to -64.6 dBc), -69.4 dBc at tt | extracted | met |
| im3_15_fast_low_supply, im3_30_fast_low_supply | IM3 at fast devices, bcs passives, 3.0 V and 125 C (project rows) | at most -50 dBc | -48.3 dBc (15 MHz setting) and -64.5 dBc (30 MHz setting) | extracted | missed at 15 MHz |
| noise_30 | Output noise, 10 kHz to 90 MHz, 30 MHz setting | at most 400 uV | 634 uV at fast, 125 C (463 uV to 634 uV) | extracted | missed |
| test_ratio_15, test_ratio_30 | K15 and K30 deviation from their typical values | 5 % | -0.50 % (K15, fast) and -2.69 % (K30, fast); 0.41 % and 1.15 % at slow | extracted | met |
| test_k15_typical, test_k30_typical | K15 and K30 at tt against the committed constants (`benches/ktest.tcl`, remade by `make ktest` on the extraction) | 0.5 % | -0.0004 % and 0.0001 % | extracted | met |
| power | Power, TEST low, tt | at most 60 mW | 56.9 mW | extracted | met |
| pm_follower | Least follower-loop phase margin | at least 55 degrees | 76.8 degrees at slow, -40 C (76.8 to 78.8 degrees) | extracted | met |
| pm_cmfb | Least CMFB phase margin | at least 55 degrees | 67.8 degrees at slow, -40 C (67.8 to 73.8 degrees) | extracted | met |
| gm_loops | Least loop phase margin of one gm (signoff/gm.toml) | at least 55 degrees | 75.6 degrees at tt, -40 C (75.6 to 78.4 degrees) | extracted | met, SIGNOFF PASS |
| buffer_pole | Buffer load pole | at least 150 MHz | 153.2 MHz at slow, 125 C | schematic | met |
| model_fc | Model against transistors, cutoff | at most 3 % | no model yet | none | open |
| window_gm, window_gmbuf | Follower margin at 0.40 V per side (project rows) | at least 0 mV | 23.0 mV (extracted) and 0.7 mV (schematic), both at fast | extracted, schematic | met |
| window_gm_stack, window_gmbuf_stack | Least source and cascode margin, input and output at 0.40 V per side (project rows) | at least 0 mV | 19.0 mV (extracted) and 43.8 mV (schematic) | extracted, schematic | met |
| passband_gain_15, passband_gain_30 | Gain at fc/100 (project rows) | -1 dB to 1 dB | -0.68 dB and -0.59 dB | extracted | met |
| startup_sink | Least net sink of a node above the window (project row) | at least 20 uA | 101 uA at slow, -40 C (101 uA to 197 uA) | extracted | met |
| pulldown_off | Largest latch pull-down current at 0.40 V per side (project row) | at most 1 uA | 9.4e-6 uA at slow, 125 C | extracted | met |
| vcm_load | VCM shift at 20 uA (project row) | at most 10 mV | 6.4 mV at slow, 125 C | schematic | met |
| test_v3_15, test_v3_30 | Peak v3 per side in TEST mode (project rows) | at most 300 mV | 197 mV and 230 mV at slow | extracted | met |
| test_edges_15, test_edges_30 | SLICE edges in the 1 us window (project rows) | at least 10 | 13 and 24 | extracted | met |
| function_residual | What the fitted 2 MHz sine leaves (project row) | at most 1 % | 0.065 % at fast | extracted | met |
| function_vcm_load | Largest node common mode from VCMREF with 100 nF on VCM and the inputs still near ground (project row) | at most 200 mV | 27.9 mV at slow | extracted | met |

The output common mode of gmbuf sits 0.13 V to 0.36 V above VCMREF, so the IP's outputs are not at V(VCM). The offset rows are reported only: over 30 mismatch samples at tt, 3 sigma of the output offset is -474 mV to +523 mV at VTUNE = 0 V, -151 mV to +167 mV at VDD/2 and -32 mV to +33 mV at VDD (extracted; the cure waits for the cell work, design review W6). The chain budget of the 3.0 V stack is in `doc/stack.md`, the start-up analysis in `doc/startup.md`, the noise attempts in `doc/noise.md`, the ripple attempts in `doc/ripple.md` and the IM3 attempts at fast devices and 3.0 V in `doc/failures.md`, section 1, item 25.

## 4. Use

The main job runs every bench once at the typical corner, one run folder each and at most one bench a core, prints each bench as it ends, and finishes with the table of rows:

    make typical

The test command, which `.ci/run` calls, netlists the cells, builds and extracts the drawn gm, runs the measurement procedures' tests and both sign-off configurations, and prints the open items:

    make check

`signoff` is the project's sign-off tool and must be installed (`signoff help`). `signoff run signoff/gm.toml` judges the drawn gm (DRC, LVS, its extraction and the row gm_loops). It lists gm alone, because a row of kind analog holds only on extracted netlists. The gmloops bench needs the bias cell, which is not drawn, so it reads bias's schematic netlist `build/netlist/bias.spice` itself as a fixture, fails when that file is missing, and says so in its output. `signoff run signoff/rangmc.toml` runs the filter's benches at the corners of `signoff/rangmc.limits.toml` and holds each figure to the specification's limits. Only the last line SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failing item stands in `signoff/pending` with its reason. The project also needs ngspice, xschem, Magic, tclsh and the IHP SG13G2 kit under `$PDK_ROOT`.

`make layout` builds `build/gds/gm.gds` from the Magic scripts in `layout/`, extracts it with `signoff extract layout/extract.toml gm`, and writes the simulated netlist `build/pex/gm.spice` with `tools/pex.tcl`. `make plot` remakes the layout picture `doc/gm_layout.png` with KLayout's Python module (`$PYTHON_EXE`); it is outside CI.

`make ktest` remakes `benches/ktest.tcl`, the typical test-mode ratios K15 and K30, from the testmode bench at the typical corner. It must be run after any change that moves the ratios.

`make crossings` runs each block's shortest bench at the corner crossings of `tools/crossings.toml` (fast devices at 3.0 V and 125 C, and each device corner against the opposite passives) and writes `doc/records/crossings.md`. `make kspread` runs the testmode bench over 10 fixed-seed mismatch samples at tt and writes `doc/records/kspread.md`. Both are outside CI, and both were run on 24 December 2026 on the extracted gm (commit 39b6fc9). Over the 10 samples the mean K15 is 0.86870 with a sigma of 0.90 percent and the mean K30 is 0.82987 with a sigma of 0.63 percent; the means lie 0.29 percent and 0.04 percent below the constants of that netlist, K15 = 0.87126 and K30 = 0.83023 (the record compares them with the constants committed when it was made, 0.87125 and 0.83058, before `make ktest` was run again with the 5 ns anchor; the node capacitors have changed since, and the committed constants are now 0.85998 and 0.82043), about one standard error of ten samples or less (0.28 percent and 0.20 percent). At the crossings the windows are short at ss devices with low R and C at 3.0 V, and at ff devices with high R and C and 3.6 V the 2 MHz gain is -1.04 dB at 125 C and startup_sink misses on the output nodes only; `signoff/pending` gives each with its analysis. The rows test_k15_typical and test_k30_typical hold at tt only; at a crossing they show how far K moves from its typical value (-3.5 percent to +4.6 percent, inside the 5 percent of test_ratio_15 and test_ratio_30).

## 5. Benches

The benches drive the inputs through 50 Ohm per leg at V(VCM), VTUNE through 1 kOhm and TEST through 1 kOhm with 1 ns edges, feed IREF with 50 uA, and load VCM with a kit nMOS mirror that sinks 20 uA, with 0 nF or 100 nF beside it; IREF and VTUNE scale with the supply, so that they rise with it in a supply ramp. The outputs carry RL and 2 pF of cap_cmim per side and SLICE 0.2 pF (`benches/harness.spice`). Each command bench first ramps the supply from 0 V over 1 us and takes the node voltages at 3 us as the nodesets of its later decks. The 15 MHz and 30 MHz settings are found by each bench's own search at its corner and temperature: secant steps on log fc against VTUNE, each from one AC sweep from a thousandth to four times the target, until fc lies within 0.05 percent of the target, and a bench fails when its setting's cutoff is more than 0.2 percent off. All the AC sweeps of a bench come from one ngspice session that sets VTUNE with alter (`tcl/spice.tcl`). The AC, stab and test-mode decks solve with KLU; the supply ramps, the noise analysis and the two-tone transients keep Sparse. The benches are listed below with their time in the last whole run.

| Bench | Method | Runs | Longest run | Sum of runs |
|---|---|---|---|---|
| function | deck, supply ramp from 0 V, inputs to VDD and back, 2 MHz tone at VTUNE = VDD/2, single-bin DFT over whole periods | 3 | 99 s | 246 s |
| tune | Tcl, supply ramp, AC at VTUNE = 0 V and VDD in one session, 3.0 V and 3.6 V | 18 | 31 s | 416 s |
| ac | Tcl, searches for both settings and the fine sweeps to 6 fc, in one session | 15 | 39 s | 478 s |
| im3 | Tcl, searches, the two settings' two-tone transients side by side (trapezoidal rule, 0.6 ns, Sparse), single-bin DFT from 0.5 us to 1.5 us | 4 | 86 s | 314 s |
| noise | Tcl, search, .noise from 10 kHz to 90 MHz (Sparse), each device's named sources summed | 9 | 50 s | 343 s |
| testmode | Tcl, searches, the two settings' transients side by side with TEST rising and a seeded 50 ns kick (trapezoidal rule, 0.7 ns), SLICE edges from 2 us to 3 us after TEST | 3 | 141 s | 423 s |
| power | deck, supply ramp, mean supply current over the last microsecond | 1 | 18 s | 18 s |
| stab | Tcl, one deck a temperature: Tian's two injections at every distinct loop, the gm followers and the CMFB of v1, v2 and v3 at VTUNE = 0 V and VDD, the buffer's two loops and the replica once, the replica also with 100 nF on VCM; G3b, G5b and G6b share the loops of G3a, G5a and G6a, identical cells with the same inputs on the same node | 9 | 96 s | 701 s |
| buffer | deck, gmbuf and bias with the output load, AC | 9 | 1 s | 7 s |
| offset | deck, supply ramp, 30 mismatch samples, output offset at VTUNE = 0 V, VDD/2 and VDD in each | 33 | 25 s | 655 s |
| window | Tcl around a deck, DC sweep of gm and gmbuf inputs and outputs to 0.40 V per side, at 3.0 V and 3.6 V | 18 | 3 s | 36 s |
| vcm | deck, bias alone, 20 uA sunk and sourced at VCM | 9 | 1 s | 3 s |
| startup | Tcl around a deck, every node and input held at one common-mode level from VCMREF to VDD, and a differential sweep of 0.40 V per side | 9 | 23 s | 101 s |
| gmloops (signoff/gm.toml) | Tcl, one extracted gm where G1 sits, Tian's two injections at M2's gates and the CMFB sense net, VTUNE = 0 V and VDD side by side | 9 | 14 s | 92 s |

The times are wall times of each run, taken from its run folder by `tools/runtimes.tcl`, in the clean-clone CI run of 25 December 2026 on commit dd2b257, on a machine of this kind with 8 cores, to itself. That CI run (`.ci/run` with an empty HOME) took 626 s of wall time and 3999 s of CPU time (67 CPU minutes, user and system, by /usr/bin/time), of which 495 s of wall time were the filter's spec check; its longest run was testmode at 141 s, so a machine four times slower stays under a third of the 30 minute bench limit. On 2 cores the same CPU time would take about 34 minutes, above the 30 minutes that CI aims at; no 2-core machine was tried. The earlier CI run of c09e3e3 took 551 s and 58 CPU minutes before the six ac runs and the im3 run of the supply-end rows were added, and the CI run of 7427a33 on a slower machine of this kind had taken 57 minutes and 355 CPU minutes, with testmode stopped at its 30 minute limit.

The CPU time of the five costliest benches at tt was measured on one machine within one hour: `signoff sim signoff/rangmc.toml BENCH --corner tt -j 1` for ac, noise, im3, testmode and stab side by side, each timed by /usr/bin/time (user and system), on a clone of 7427a33 from 07:51 to 08:03 UTC and on a clone of c09e3e3, the commit of the previous CI run, from 08:03 to 08:05 UTC on 24 December 2026 (8 cores).

| Bench at tt | 7427a33 (s) | c09e3e3 (s) | Share |
|---|---|---|---|
| ac | 392.9 | 75.6 | 19 % |
| noise | 211.1 | 72.1 | 34 % |
| im3 | 242.5 | 80.8 | 33 % |
| testmode | 700.1 | 138.6 | 20 % |
| stab | 355.6 | 151.8 | 43 % |
| all five | 1902.2 | 518.9 | 27.3 % |

An hour earlier the same comparison, against 90f724c (before the 5 ns anchor and the search count of 16), gave 2552.8 s against 727.7 s (28.5 percent): the machine's speed moved by about a quarter within two hours, which is why both sides are measured in one sitting.

The two commits' figures differ, because the extraction's resistor heads and the node capacitors changed between them (`doc/failures.md`, section 5, item 8, and `doc/ripple.md`, section 5). At c09e3e3 every figure of the five benches at tt equals that of the same benches before the CPU repairs of `doc/failures.md`, section 3, item 12 (commit 6b524fb) to its printed digits, except fosc and IM3, whose transients changed their integration. Where the CPU went and what was changed is in `doc/failures.md`, section 3, items 11 and 12.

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
