# rangmc design failures

Each entry gives what failed, its cause and the fix. Entries are in the order in which they were met. Every figure here comes from a schematic simulation, either a block deck run while the cell was designed or a bench of `signoff/rangmc.toml` run on the whole filter at tt.

## 1. Transconductor cells

1. **Output sinks mismatched to their reference.** The output sinks were given a shorter channel than the VBN diode, drew far more current and pulled the outputs to 0.15 V. Every mirror now keeps the unit's length and its degeneration drop.
2. **Weak CMFB with a shared degeneration resistor.** The CMFB slave shared the main sink's degeneration resistor, so its current came back out of the main device and the loop gain halved (common-mode error 100 mV to 130 mV). The slaves have their own resistors.
3. **VCMREF too low.** A 0.6 V level shift with M2's bulk at VDD put VCMREF at 0.66 V, below what the output sinks need. M1 and M2 were widened and node A moved to VDD - 0.5 V.
4. **Common-mode latch.** With the inputs at VDD, M1 turns off, X charges up to node A, M2 stops conducting and the whole top current goes to the outputs. G2, whose input is its own output node, then holds v1 near VDD for ever, and the operating point of the whole filter converged to that state (v1 at 2.8 V, v2 and v3 at 3.0 V). A pMOS pull-down gated by each half's M1 drain now sinks the excess when that half leaves its window.
5. **Fixed level shift.** An I*R level shift cannot serve both corners, since the fast corner needs more shift and the slow corner at 3.0 V has no room for it. The shift current now comes from VBSH, which rises with VDD and falls with the threshold.
6. **Replica not centred.** The diode-connected replica M1R set V_SD(M1) = V_SG(M1), leaving M1 with 0.3 V to spare at -0.4 V while M2 ran out at +0.4 V. A resistor-defined offset now holds VCMREF 26 mV above the replica's M1 drain.
7. **Soft VCM pin.** A copy of the replica drove VCM with 1.5 kOhm (30 mV at 20 uA). A single-stage OTA in unity gain now drives it (8 mV at 20 uA, 70 degrees with no load and 91 degrees with 100 nF). Its first pair, 40 um wide, gave only 0.7 mS because the hv pMOS has little gm per ampere, so it was widened to 400 um near weak inversion.
8. **Device name clash.** A new device in bias took the name of the VBN diode, and ngspice stopped with "device already exists".
9. **Output conductance.** Each cell loaded its output with 19 uS to 25 uS per side: two 100 kOhm CMFB sense resistors (10 uS), an uncascoded sink, and a pMOS cascode whose source impedance falls when the tuning transistor turns on. The sense resistors are now 3.6 MOhm of rhigh, the sink and the CMFB slave have an nMOS cascode, and a second pMOS cascode isolates node A, which gives 0.6 uS to 0.7 uS at tt.
10. **No room for a cascode over a VBN sink.** A sink on VBN needs 0.57 V, against 0.675 V at the bottom of the output swing. The sinks now mirror a local 10 uA diode at about 0.2 V of overdrive, with their cascode gate one resistor drop above it.
11. **G 10 percent low.** The top source at l = 0.5 um sat at the edge of saturation (gds 215 uS) and took 7.4 percent of the signal current at node A. It is now 1 um long, and G rose from 378 uS to 397 uS. The remaining 5 percent is the follower's gain, M1's output conductance and the top source.
12. **Output common mode 74 mV low.** The CMFB pair's drains sat at unequal voltages. MCMS now drains into a dummy diode that matches the one on the other side.
13. **VCMREF moved with the cascode.** Widening the output cascode alone moved VCMREF by 110 mV, because the replica in bias no longer matched it. The replica's devices are scaled with it.
14. **Latch release at ss and -40 C.** With the wider cascode, node A sat lower in the latched state, and the pull-down with its well on VDD (threshold 1.05 V) never turned on. The pull-downs' wells are now tied to their sources.
15. **gmbuf window.** M2's current swings from 70 uA to 2.4 mA in the buffer, so node A moved and M1 lost its drain voltage when M2 was nearly off (-62 mV at tt). The buffer's cascode, M1 and M2 were widened and its level shift raised by 7 percent, with no added current.
16. **Gamma rose with the cascodes.** The cascodes took headroom from the sinks' degeneration, and the wider output cascode lowered node A's impedance, which raises the tuning transistor's noise. More degeneration brought Gamma back from 23.8 to about 21, which still misses the target of 8 (see `signoff/pending`).
17. **No start-up at ss, -40 C and 3.0 V.** From the supply ramp, v2 and v3 came up at 1.88 V and 2.02 V and stayed there (function -85.7 dB). The pull-down gated by M1's drain was judged at the latch, where its current equals the drivers' excess by definition. The pull-downs are now gated from M2's gate, one level shift above d1, and sized so that every node sinks at least 20 uA at every common-mode level from VCMREF + 0.40 V to VDD (startup bench).
18. **The 3.0 V chain did not fit.** At ss and 125 C the margins of RTP, MTP, M2, M1's V_SG, MNCP, MSP and RSP added up to 0.61 V against 0.80 V of swing and node A's travel. The devices of the chain now run at low current density from local gates, M1 carries a lower constant current, the resistor drops were cut, and node A is held by more standing current in a wider folding cascode (doc/stack.md).
19. **gmbuf's window collapsed when VCMREF moved.** The new replica raised VCMREF by 0.2 V to 0.4 V, and M2 of gmbuf ran out of room at the top of its window (margin -201 mV at tt and -40 C). Its top source got a local gate and less drop, M2 and the folding cascode were widened, and its output common mode now sits 0.13 V to 0.36 V above VCMREF.
20. **Noise rose with the stack.** Every source in the chain gave up degeneration to make room for the swing, so the unit cell's Gamma rose from about 21 to about 35 and noise_30 rose to 552 uV to 672 uV at tt. It stays listed in `signoff/pending`.
21. **IM3 at the 15 MHz setting at fast.** im3_15 was -48.8 dBc at fast against -50 dBc. In the filter the third-order products appear at v2 and v3 (-48.4 dBc at v2) and not at v1, and they grow as the cube of v2's swing. In one gm driven with the two tones, X follows the input at -75 dBc while the output current is at -65 dBc, so the products arise in the current path after the core resistor. Replacing the core resistors by ideal ones, removing the latch pull-downs or raising the CMFB sense resistors changed nothing; widening M1, M2, the second cascode or the level-shift capacitor moved the figure by less than 0.5 dB; doubling the core resistor (half the signal current and half G) removed 11 dB. The cell's IM3 depends on where the tuning transistor sits: with the transistor at 88 um the 15 MHz setting moves from VTUNE = 1.61 V to 2.12 V at fast, where the cell gives -68 dBc to -76 dBc instead of -65 dBc. The tuning transistor is now 88 um (44 um before). In the filter im3_15 became -50.5 dBc at fast, -56.5 dBc at tt and -66.2 dBc at slow (im3 bench, one corner each). ripple_30 at fast rose by 0.02 dB, and the tuning range at fast became 4.3 MHz to 54 MHz. The fast corner has 0.5 dB of margin left, and the 60 dBc goal at tt is still missed.
22. **Windows short at ss devices with low R and C.** make crossings gave window_gm -76 mV, window_gmbuf -101 mV and window_gm_stack -7.6 mV at ss, 3.0 V and res and cap bcs. The replica in bias sets VCMREF with a fixed level-shift current through rppd, so VCMREF rises where rppd is low, and M2 loses its room at the top of the window. Open, and listed in `signoff/pending`. A shift current inverse to the resistor, like VBSH, would remove it.
23. **Output nodes at ff devices with high R and C.** make crossings gave startup_sink -361 uA at ff, 3.6 V, res and cap wcs and -40 C, on the output nodes only, and function -1.02 dB at 125 C (-1.04 dB on the extraction). The startup bench holds every node, gmbuf's input v3 among them, at one level. With v3 held 1.20 V to 1.40 V above VCMREF, where gmbuf's followers have left their window, gmbuf pushes its outputs up (-361 uA at 1.27 V); at every other level from VCMREF + 0.40 V to VDD they sink. With v3 left at its operating point (26 mV above VCMREF) and the outputs alone held, they sink 41 uA or more at every level from VCMREF + 0.40 V to VDD and cross zero only at their own set point, 0.35 V above VCMREF; and v1, v2 and v3 sink 230 uA or more at every level, so v3 cannot stay above its window. The figure is therefore the held input's, not a latch (startup deck of that crossing at -40 C with the sweep printed, and the same deck with only the outputs held). At 125 C the 2 MHz gain of the function bench is -1.04 dB because VTUNE = VDD/2 puts the cutoff near 7 MHz there: the gain is -0.76 dB at 10 kHz, the cells' output conductance against a G that is lowest with high resistors and low VTUNE, and the tone at 0.29 fc sits in the first ripple trough, 0.28 dB deeper, where the ac bench at that crossing gives ripple_15 1.04 dB and ripple_30 1.13 dB at 125 C (AC analysis of the same deck, -1.039 dB at 2 MHz). Both stay listed in `signoff/pending`; the output conductance and the ripple belong to the cell work.
24. **gmbuf's CMFB pair without its dummy.** gmbuf's MCMS drained straight into VSS while MCMR drained into the diode MD, the offset that item 12 removed from gm. MCMS now drains into a dummy of MD with its own degeneration, as in gm. The buffer's output common mode fell by 8 mV to 9 mV (0.256 V to 0.248 V above VCMREF at tt and 3.3 V), from the operating point of one gmbuf schematic with bias at tt, ss with res wcs at -40 C, and ff with res bcs and typical at 125 C.
25. **IM3 at fast devices and 3.0 V.** No im3 row ran at fast devices with bcs passives at 3.0 V, where im3_15 was -48.6 dBc at 125 C (VTUNE = 1.622 V). In that run the differential IM3 was -70.4 dBc at v1, -48.4 dBc at v2, -51.4 dBc at v3 and -48.6 dBc at the outputs. One extracted gm with bias at that corner, driven with both tones at 250 mV differential each, its outputs held and its G at the filter's 155.6 uS, showed where the products come from. M2's differential current carries -67.1 dBc. About half of it passes through M1, whose current also charges the capacitance of the gp and d1 nodes while M2's gate moves with M2's current (-40.5 dBc at gp), and the rest follows from X's error (-71.5 dBc). The cell's output current carries -69.9 dBc at 3.0 V, -72.1 dBc at 3.3 V and -73.5 dBc at 3.6 V at equal G, and gmbuf alone adds -58.3 dBc in phase. Three attempts were recorded, each run with the im3 and function benches on the extracted gm.
    1. A wider tuning transistor, so that the 15 MHz setting sits at a lower overdrive, where the division's own third-order term opposes M2's (132 um gave -76.8 dBc in the cell and 176 um -69.6 dBc of the opposite sign). In the filter im3_15 at the failing corner was -49.6, -50.6 and -51.5 dBc at 110, 132 and 154 um, and a drawn 153.6 um transistor gave -51.4 dBc, -54.6 dBc at fast and -70.2 dBc at tt. It lowered the cutoff at VTUNE = VDD/2 to 5.9 MHz at fast and 125 C, where G is 63 uS against 98 uS and the cells' output conductance costs 0.41 dB at v1, so function at fast fell to -1.23 dB. The transistor went back to 88 um.
    2. A shorter tuning transistor (l = 0.4 um) at 61.6 um, 70.4 um and 79.2 um, whose short channel adds third-order current with the 15 MHz setting moved by only about 50 mV. With the node capacitors of rangmc passband ripple over the corners, section 6, im3_15 at the failing corner was -48.5, -49.1 and -49.7 dBc, and function at fast -0.87, -0.91 and -0.95 dB. Not enough.
    3. gmbuf's top source at 6000/1.5 um and its folding cascode at 3900 um, to cut the products and the loss that node A's swing (a quarter of the input) makes. gmbuf alone gave -57.6 dBc against -58.3 dBc, and the buffer's pole fell to 118 MHz. Left out.

    The cause is the follower's signal-to-bias ratio (design review W11). In the same cell deck, about 20 percent more current in M1 and M2, taken from the output sinks so that the top source and the power stay as they are, gave -76.8 dBc at an unchanged VTUNE. That change moves the follower sinks, the output sinks and the VCMREF replica, with their layout, and belongs to the cell work on noise, offset and IM3 that follows the fifth-order variant. im3_15_fast_low_supply stays listed with its figure.

## 2. Test-mode cells

1. **nMOS-only sense switches.** At slow, -40 C and 3.0 V with v2 at 1.6 V, the high-side switch went weak and the clamp's knee moved by up to 30 mV with the swing. The switches are now CMOS transmission gates.
2. **Slicer input pair too wide.** Miller charge put 57 fF to 72 fF on INP. The pair is now 2 um wide (28 fF to 35 fF) and still toggles at 10 mV per side at every corner.
3. **Clamp knee follows the resistor.** The clamp's knee is a resistor drop and moves with rppd (+11 percent slow, -9 percent fast), and it is softer when hot, which moves the test-mode ratio by 1.3 percent to 1.8 percent over the corners in a loop of ideal transconductors. A wider clamp device and a larger gate capacitor did not help. Open.

## 3. Filter and benches

1. **Filter losses.** With the first cells, the node conductance was about 20 uS per cell output (two 100 kOhm CMFB sense resistors and an uncascoded sink), comparable with G at low alpha. The 2 MHz gain fell to -3.5 dB at VTUNE = VDD/2, the passband ripple rose to 2 dB at the 15 MHz setting, and in TEST mode the reversed G4 could not overcome the losses, so the biquad did not oscillate.
2. **Operating point.** Newton did not find the filter's operating point from zero once the latch pull-downs were in, and ngspice fell back to a transient operating point of 10 s to 15 s for every AC run of a search. Each command bench now solves one operating point first and gives its node voltages to every later deck as nodesets.
3. **alter in a loop.** `alter` on the VTUNE source left the AC results unchanged in a control loop. The benches used `alterparam` and `reset`. The harness now sets VTUNE from a plain voltage source (`vtune`), which `alter` does set: the AC session and the stab deck set VTUNE so, and at tt their figures equal those of one deck for each VTUNE to every printed digit.
4. **Cutoff below the sweep.** At VTUNE = 0 V the cutoff is near 6 MHz, so fc/100 lay below a sweep that started at 100 kHz. Sweeps start at 10 kHz.
5. **Repeated time points.** ngspice writes two rows with the same time at transient breakpoints once its ten digits run out, which the measurement procs refuse. Such repeats are dropped before a waveform is measured.
6. **Plain operating point of the decks.** The power and offset decks started from an operating point that ngspice reached only by its transient fallback, and at tt it failed outright. They now ramp the supply from 0 V and read the settled values, as the function bench does.
7. **Per-device noise totals.** ngspice's integrated total for a Verilog-A device (the kit's MOS and rppd) is wrong, 89.8 V for a resistor whose named sources give 31 uV. The noise bench sums each device's named sources itself.

8. **Operating point by the transient fallback.** The tune deck's plain operating point needed ngspice's transient fallback, and at tt, 27 C and 3.3 V that fallback itself stopped with "timestep too small", so the run gave no value. The command benches' first operating point took the same path. Every whole-filter deck now takes its nodesets from the end of a 3 us supply ramp, after which Newton converges at once (1.5 s against 13 s), tune is a command bench on that anchor, and a log that shows the transient fallback voids the run.

9. **Q moved with the corner.** With the new cells the biquad's Q was low at ss and -40 C (passband droop, ripple_15 0.93 dB) and high at ff and 125 C (peak 1.2 dB, ripple_30 1.39 dB). The lead resistors were rppd and shrank at bcs, and the cells' phase lag grows with temperature. The lead resistors are now rsil, whose resistance rises with temperature as the lag does, and Ca was raised. Later runs showed that the lag hardly moves with the device corner, and that the remaining spread comes from the passives' corner through the lead and the cells' own capacitance, and from the two tuning points. Three recorded attempts did not meet both ripple rows at both ends (doc/ripple.md), so ripple_30 stays listed.

10. **Supply-ramp anchor stopped at node iref.** At tt and -40 C, on two slightly changed filter netlists, the 3 us supply ramp from which the command benches take their nodesets stopped with "timestep too small" at node iref at 1.33 us, and those benches gave no value. IREF and VTUNE were ideal sources at full value from t = 0, and an ideal 20 uA sink pulled VCM, and through the unity copy both inputs, to -0.45 V early in the ramp. The anchor's node voltages show a settled bias (IREF within 20 uV) and place 1.33 us inside the recovery of the filter nodes from their overshoot above the window. ngspice names the first node of its list that has not converged, and IREF is the first node of every whole-filter deck (rangmc start-up and latch release, section 5). The stall did not recur on the committed netlist or on 22 changed copies. It recurred once on the netlist with the resistors' contact heads kept, where every node voltage written at the stop is NaN after the kit's resistor model warned of three rppd segments of G3b beyond its vmax, so the solution diverged during the nodes' fast recovery. IREF and VTUNE now scale with the supply, VCM sinks its load through a kit nMOS mirror that cannot take it below ground, and TEST is driven through 1 kOhm. The stop then recurred at the crossing of ff devices, 3.6 V and -40 C with res and cap wcs, where it reproduced: with a largest step of 5 ns instead of 10 ns the same ramp passed with no vmax warning at all, so the NaN came from one long step's Newton excursion, and the anchor's largest step is now 5 ns (rangmc start-up and latch release, section 5).

11. **Slow test-mode transient.** The testmode bench started the oscillation with a trrandom source of 1 ns steps that ran through the whole 3.3 us, and its deck had no save line. ngspice therefore placed a breakpoint every nanosecond and kept every node, and on a slower machine one transient took 14 minutes and the bench reached its 30-minute limit (design review, section 4, W1). The source is now a Gaussian PWL kick of the same size and a fixed seed for the first 50 ns after TEST rises, zero after it, and only SLICE, v2 and v3 are saved, as are only the outputs in the im3 bench. At tt on the extracted gm the two test transients took 194 s and 267 s against 326 s and 416 s, and the bench as a whole 511 s of CPU time against 887 s. The oscillation still starts, with 13 and 24 edges in the count window. The maximum step stays 0.5 ns, because 1 ns saved only 12 to 28 percent of the time and moved fosc by up to 0.22 percent from a 0.25 ns run, where 0.5 ns moved it by up to 0.08 percent. K15 moved by -0.04 percent and K30 by -0.10 percent, and `make ktest` remade them.

12. **CI still costly after the first repairs.** After item 11 and the new setting search (section 4), the ac, noise, im3, testmode and stab benches still took two thirds of 7427a33's CPU time at tt, against the third that was wanted. Single runs at tt, 27 C showed where it went. Every deck paid about 2.7 s to read the netlist and set its devices up before it solved anything. An operating point took about 1.6 s, nearly all of it in ngspice's handling of the 1026 nodesets from the supply ramp (about 1.5 ms for each nodeset and operating point): a Newton step took 78 ms with the nodesets and 4 ms without them. Every AC sweep kept every node of the filter, which took a quarter of a stab deck's time. Gear integration needed small steps in the test and IM3 transients to keep its phase error down. The AC runs of a bench now share one ngspice session that sets VTUNE with alter (tcl/spice.tcl), the 440 nodesets of the kit resistors' thermal nodes and the MIM capacitors' inner nodes are left out (the operating point takes the same 21 Newton steps to the same node voltages), the decks that start from an operating point solve with KLU, AC runs keep only the vectors that they read, each temperature's stab loops are one deck, and the test and IM3 transients run with the trapezoidal rule at 0.7 ns and 0.6 ns: fosc lies closer to a Gear run at 0.25 ns than it did with Gear at 0.5 ns, and IM3 within 0.05 dB of a Gear run at 0.2 ns, as with Gear at 0.4 ns. KLU refused nodesets on three nodes that no device holds with a conductance of its own (the harness's cm and tuneset and gmbuf's rmid), which are left without one; a log with that warning now fails its run, and the supply ramp from 0 V stays on Sparse, where KLU had not passed 0.7 us of 3 us after 300 s. Every figure at tt stayed the same to its printed digits except those of the two changed transients: fosc rose by 0.02 and 0.07 percent, and `make ktest` remade K15 and K30, and IM3 moved by -0.03 dB and +0.08 dB. The session's first version did not wait for its ngspice at the end, so that ngspice's CPU time was missing from the bench's, which made a first comparison look better than it was; the session now ends with the bench and its end is tested. On one machine within one hour, the five benches at tt took 727.7 s of CPU time against 2552.8 s on a clone of 7427a33 (28.5 percent), and in a later sitting, with the 5 ns anchor and the search count of 16, 518.9 s against 1902.2 s (27.3 percent; README, section 5).

13. **KLU stalled the two-tone transient.** On the extraction with a 153.6 um tuning transistor (section 1, item 25), the im3 bench's transients solved by KLU fell to steps of 30 ps to 100 ps, where the 0.6 ns maximum had held before, and the bench ran past its 30-minute limit at fast and at fast with 3.0 V. The same 0.3 us transient at tt took 145 s with KLU and 7.5 s with Sparse, and Sparse also took 7.3 s on the netlist with the 88 um transistor, where KLU took 24 s. The operating points were the same, and small changes of the netlist (the tuning transistor's orientation, its fingers, or the wiring capacitors of either extraction) moved KLU's time by factors of several. The two-tone transient now runs on Sparse: the whole bench at four corners took 59 s on 8 cores, and im3_15 at tt is -70.15 dBc against -70.69 dBc from the slow KLU run. The test-mode transient keeps KLU: the testmode bench took 95 s at tt with it against 115 s with Sparse, and fosc agreed within 0.03 percent at tt, slow and fast.

14. **Ripple at the other supply end.** The node capacitors and the lead had been chosen over the ac bench's corners, which pair slow devices with 3.0 V and fast devices with 3.6 V. ripple_15 was 1.009 dB at slow devices, 3.6 V and 125 C (a droop) and ripple_30 1.17 dB at fast devices, 3.0 V and 125 C (a peak). The higher supply raises every node's common mode with VCMREF, which takes junction capacitance off v2 and lowers Q, and the lower supply does the opposite. Project rows now run the ac bench at those supply ends. C1 became 36.4 um, Ca 26.5 um, Cb 47.0 um and the leads 70 um, which gives ripple_15 0.972 dB there and ripple_30 1.109 dB at worst (rangmc passband ripple over the corners, section 6). ripple_30 stays listed.

## 4. Measurement procedures

1. **NaN accepted as a number.** `string is double` accepts nan and inf. Every value is checked with a strict decimal pattern.
2. **Silent missing vector.** `print v(missing)` only warns in ngspice 45, so a figure can vanish. That warning is an error in the ngspice runner.
3. **Wrong kit picked up.** With the kit's start-up file and PDK left at another kit, ngspice cannot load the device libraries. PDK is set to ihp-sg13g2, and such a run fails.
4. **K spread read the wrong log.** tools/kspread.tcl looked for run.log in each sample folder, but a command bench writes its figures to command.log, so the first make kspread ran the ten samples and then stopped. The tool now reads command.log, and `--reuse` reads the sample folders of that run again without running them.
5. **Repeated noise generator names.** The kit's PSP models print their flicker source twice under one name, the first time as zero. The noise bench kept the last value of a name, which was right only because the zero came first. measure::noise_summary sums a repeated name in power, and is tested with the repeats in both orders.
6. **Gain from peak-to-peak values.** The function bench took its gain from the peak-to-peak output and input, so an oscillation riding on a weak 2 MHz tone could pass. The gain is now a single-bin DFT over four whole periods, and the rms of what the fitted sine leaves is printed beside it and bounded by the row function_residual.

5. **Setting search settled on a wrong VTUNE.** measure::bisect ran a fixed count of full AC sweeps from 10 kHz to 1 GHz, about 14 for each setting, and returned the nearest VTUNE it had tried with no tolerance, so a step in the cutoff across the target would have given, for example, a 13 MHz setting for 15 MHz with no error (design review, section 4, W8). measure::find_setting now takes secant steps on log fc against VTUNE, each from one AC sweep from a thousandth to four times the target at 100 points a decade. It returns only a VTUNE whose own sweep puts fc within 0.05 percent of the target, and fails when its count of 10 runs is spent, when its bracket closes on a step, or when the cutoffs come out of order. The ac bench also fails when its fine sweep at the setting puts fc more than 0.2 percent off. At tt on the extracted gm a setting took 3 to 5 AC runs, and the CPU time fell from 392 s to 173 s for ac (three temperatures), from 211 s to 123 s for noise and from 288 s to 196 s for im3. The first version treated a cutoff that stands still within 1e-7 at the top of the tuning range (44.07 MHz from VTUNE = 3.09 V to 3.3 V at tt and -40 C) as out of order and stopped the noise bench. Cutoffs within 1e-5 in log now count as equal. In the clean-clone CI run of 24 December 2026 (a396e67) the noise bench's 30 MHz search at slow and -40 C spent its 10 runs and gave no value, which the open noise_30 row hid in the verdict: there the 30 MHz setting lies where fc flattens towards the top of its range (31.6 MHz), and the noise bench has no earlier cutoffs to seed its search. The count is now 16; that search takes 11 runs, and a test holds the search to that recorded cutoff.

## 5. Drawn gm

1. **MIM too large for the generator.** The kit's cap_cmim generator draws at most 30 um a side, and each level-shift bypass was one 32 um plate. It is now two 22.6 um plates in parallel, in the schematic as well (1021.5 um2 of plate against 1024 um2).
2. **Resistors missing in LVS.** Magic 8.3.629 writes no EXTBlock over rppd and rhigh and no nSD over rhigh, so netgen found none of the resistors in the layout. The blocks give EXTBlock as a mask hint and nSD as a small read-only GDS cell (doc/layout.md, section 5).
3. **Probes of devices lost.** The extraction renames the devices and splits each into its fingers, half of them turned round, so the window and startup decks' probes (`@n.xgm.xm1p...`) and the stab bench's loop openings, which named devices, found nothing. Every bench now finds gm's devices by their gate and drain nets (tcl/netlist.tcl). window and startup are command benches that rewrite their decks' probes, summing the currents of a device's fingers. The kit's PSP model reports vds, vdss and ids alike for a device with drain and source swapped, as it takes the conducting orientation itself; a first version negated the swapped fingers' currents and refused devices whose fingers were all swapped, which stopped both benches on the joined M1N.
4. **Extraction ten times slower.** Magic's netlist of gm holds 915 devices, some 200 joints between resistor segments and 207 pieces of metal that touch no device. With it one operating point of the gmloops bench took 303 s (after the fingers were joined), and ngspice needed gmin stepping because of the floating pieces. tools/pex.tcl now joins the fingers, merges the resistor chains and removes the floating pieces by the star-mesh transform (doc/layout.md, section 4), and the same operating point takes about a second. A shunt of 1e12 Ohm on every node (ngspice's rshunt) had been tried first, and it made the supply ramp stop with "timestep too small" at tt and -40 C, so it was dropped.
5. **CMFB margins of 425 to 443 degrees.** The stab bench printed margins of 425 to 443 degrees for the CMFB loops of nodes v1, v2 and v3, and pm_cmfb took its figure from the buffer's loop alone (80.4 degrees). The gm cell's common mode, with its CMFB opened, has a right-half-plane pole: a kicked transient of the opened loop runs to a rail, and the phase of the loop gain climbs from 0 to about +260 degrees at crossover, while the closed loop recovers from a kick in 40 ns with 3 percent undershoot. measure::phase_margin counted the margin from -180 degrees, which gave 180 + 260 degrees. It now takes the number of right-half-plane poles of the opened loop and counts from -180 + 360 degrees for each, and a margin above 180 degrees fails. The gm loops count one. On the schematic at tt the CMFB margins of v1, v2 and v3 became 77.0, 65.6 and 83.4 degrees.
6. **gmloops' CMFB loop shared with G2.** With G2 wired as a resistor on the same node, as in the filter, the cell's CMFB loop alone had a loop gain below 1 at every frequency, because G2's CMFB also holds the node. G2 is a 4.8 kOhm rppd in the gmloops bench, 1/G at VTUNE = VDD.
7. **Rows moved on the extraction.** With every gm instance the extraction (whole run of 23 December 2026), ripple_30 rose from 1.18 dB to 1.56 dB at fast and 125 C and is now missed at tt as well (1.06 dB at 27 C), and im3_15 went from -50.5 dBc to -49.7 dBc at fast. The extracted capacitance is close to the estimate at X but about five times the estimate at node A and four times at the outputs (doc/layout.md, section 4), which raises the biquad's Q. A longer lead was tried on the extraction (doc/ripple.md, section 4) and traded the fast end against the slow end as before, so the capacitors and the lead stay as they were. The IM3 change is not analysed yet. Both rows are listed in `signoff/pending`. The typical test-mode ratios moved by -2.2 percent (K15) and -2.8 percent (K30), and `make ktest` remade them from the extraction. Every other row keeps its state.
8. **Resistor heads lost in the merge.** tools/pex.tcl replaced each chain of resistor segments by one device of the summed length, but the kit's rppd, rhigh and rsil put a contact resistance rz = rzspec/w at each end of each segment, so the merge kept only two heads of every chain. The core resistor simulated 4,797 Ohm against 5,007 Ohm as drawn (4.2 percent low) and the other chains 0.4 to 2.3 percent low, each resistor alone in ngspice at tt and 27 C. One extracted gm with bias gave G = 406.3 uS at VTUNE = VDD (tt, 3.3 V, 1 MHz), 4 percent above the drawn cell. A merged chain of N segments now takes N times the kit's rzspec, which keeps every head in the kit's own model, with its own temperature coefficient and off the sheet-resistance corner (tests/netlist.test checks this at three resistor corners and three temperatures). G became 389.4 uS, the same as the schematic, which now draws the core as the layout's two segments per side. In the tune bench at tt, 27 C and 3.0 V, fc_max fell from 43.8 MHz to 41.4 MHz and fc_min from 4.78 MHz to 4.61 MHz with the heads alone.
9. **Layout fault caught by a short.** The planted follower-well slip ran its Metal2 tie from the guard ring to the drain strap across the source strap on the same metal, so X and d1 were shorted in all four wells, and LVS failed on the count of nets (60 in the layout against 62) instead of on the wrong well tie. The patch now lifts the tie to Metal3 and drops it onto the drain strap, which shorts nothing, and LVS fails on the body net, with the bodies of M1P and M1N on d1 instead of X.
