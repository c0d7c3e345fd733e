# rangmc start-up and latch release

Every gm half has a latch pull-down, MLCP on OUTN and MLCN on OUTP. It is a pMOS from the output to VSS with its gate on the half's M2 gate (gp or gn) and its well on its own source. It conducts only when the follower of its half has lost its current, and it then sinks the top current that the follower no longer takes. gmbuf carries the same pair, scaled with its top current. The `startup` bench proves that every filter node is pulled back into the signal window from any common-mode level up to VDD, and that the pull-downs are off across the signal swing.

## 1. Latch mechanism

A half stays in its window while M1 carries its share of the MBP sink and M2 carries the rest of the top current. When the input common mode rises, X follows until it reaches node A. M1 then loses its current, d1 and gp fall, M2 has no drain voltage left, and the current that M2 no longer takes goes through the cascodes into the output. The output then sources the difference between the top current and what the output sink and the saturated CMFB slave can take. G2 (input v1, output v1), G4 (v2 onto v2) and the G5/G6 loop feed their own inputs, so a node that is driven high keeps its drivers out of the window and holds itself there. The common-mode loop has a second stable point above the window whenever the node's net current crosses zero there.

With the earlier pull-down (gate on d1, 8 um by 1 um), the filter held v2 at 1.88 V and v3 at 2.02 V after the supply ramp at ss, 3.0 V and -40 C, and the function bench gave -85.7 dB. At the latch point the pull-down current equals the excess by definition, so a pull-down sized at the latch point only moves the latch.

## 2. Start-up bench

The bench (`benches/startup.sp`, a deck on `benches/harness.spice`) holds both sides of v1, v2 and v3 inside the filter, both outputs and both inputs at one level L with voltage sources. Every cell then sees its inputs and its outputs at L, which is the state of a node whose common mode is stuck at L. L is swept from VCMREF to VDD in 1 percent steps of the span, and each source reads the net current that its node side sinks, that is, the pull-downs, sinks and CMFB slaves of its drivers less their top currents.

A node can only latch where its net current crosses zero. The followers are taken as recovered at VCMREF + 0.40 V, the top of the signal window held by the window rows. Below that level the followers work and the CMFB pulls the node toward VCMREF. Every level from VCMREF + 0.40 V up to VDD is judged. The least net sink current over every node side and every judged level must be at least 20 uA, which leaves room for mismatch between the top sources and the sinks that the bench does not model.

A second sweep holds every input and node at VCMREF with 0.40 V per side of differential deviation in both directions. A cell with crossed outputs (G2, G4, G6) then has its output high while its own input half is high, which is the worst case for a pull-down. The largest pull-down current over all twenty devices must be at most 1 uA.

The figures printed by the bench are listed below.

| Figure | Unit | Meaning |
|---|---|---|
| vcmref_v | V | VCMREF at the run's corner |
| sink_v1_ua, sink_v2_ua, sink_v3_ua, sink_out_ua | uA | Least net sink current of one node side over the judged levels |
| sink_ua | uA | Least of the four, judged by row startup_sink |
| pulldown_ua | uA | Largest pull-down current of the differential sweep, judged by row pulldown_off |

## 3. Pull-down sizing

The pull-down devices are listed below.

| Cell | Device | Size | Gate | Source and well | Drain |
|---|---|---|---|---|---|
| gm | MLCP, MLCN | w = 27 um, l = 0.4 um, ng = 6 | gp, gn | OUTN, OUTP | VSS |
| gmbuf | MLCP, MLCN | w = 240 um, l = 0.4 um, ng = 48 | gp, gn | OUTN, OUTP | VSS |

The gate sits one level shift above d1, RLSP times a fixed part from VBP and a VBSH part. The shift is 0.59 V at ss and -40 C and 0.99 V at ff and 125 C in the present gm (doc/stack.md, section 1), because VBSH rises with VDD and falls with the threshold. The pull-down therefore keeps its drive at the slow corner and is held off hardest at the fast corner, where its threshold is lowest. With the gate on d1, the crossed cells at ff and 125 C put 0.83 V across the gate at 0.40 V per side, and the old device leaked 12.8 uA there. A well on VDD cured the leakage but raised the threshold at ss so far that the device turned on only after the node had latched.

The analysis below was made on the first cut of the start-up fix, before the 3.0 V stack was redesigned, and its currents and levels are those of that cut. The rule still holds, and the bench judges the present cells.

As a half leaves its window, the top current that M1 loses goes to the output almost one for one. The net sink of one cell output at level L is therefore

    I_net(L) = R - dI1(L) + I_pd(V_SG)    with V_SG = L - V(d1) - V_shift

where R = I_sink + I_CMFB,max - I_top is the CMFB reserve (about 52 uA at ss and -40 C and 46 uA at ss and 125 C) and dI1 is the loss of M1 current. The rule is that I_pd must exceed dI1 - R plus the margin divided by the number of drivers at every level of the transition, at ss cold and hot. The least sink falls early in the transition (L = 1.53 V at ss and 125 C, where M1 has lost 23 percent of its current and the pull-down carries 22 uA), not at the latch point. Once d1 has collapsed, the pull-down carries several times the excess.

The rule depends on the level shift at ss (a smaller shift gives more drive), on how steeply d1 falls with the loss of M1 current (MBP and the d1 node), on the CMFB reserve R and on the pull-down threshold at ss and 125 C. The level at which the follower runs out of headroom enters only through V_SG, since the drive comes from the collapse of d1 itself. A stack that keeps M1 in its window to a higher level raises L for the same fall of d1 and adds drive, and a lower edge takes drive away. The pull-downs must be checked again with the startup bench after any change to MLP, RLSP, VBSH, MBP or the output stack currents.

The width is kept to the least that meets the rule, because the gate capacitance on gp loads the follower loop and adds excess phase to every cell. At l = 0.5 um and w = 48 um the ripple at the 30 MHz setting rose from 0.89 dB to 1.08 dB at tt and 125 C. The shortest channel (l = 0.4 um) gives the most current per unit of gate area, and w = 27 um leaves 0.97 dB.

Note that the earlier pull-down also damped the filter at ff and 125 C, where its subthreshold current on d1 added about 1.5 uS to each output. Without that loss the biquad's Q rises there, and the change does not shrink with the width (1.07 dB at w = 20 um, 1.09 dB at w = 27 um). The ripple at the 30 MHz setting (ac bench, 125 C) is listed below.

| Corner | Earlier pull-downs (dB) | Present pull-downs (dB) |
|---|---|---|
| tt | 0.89 | 0.97 |
| slow | 1.03 | 1.18 |
| fast | 0.84 | 1.09 |

The biquad's Q setting in the filter has to absorb the rise at the slow and fast corners. Going back to the earlier pull-downs is no cure, since the filter then does not start at ss and -40 C.

## 4. Results

The figures below are from the schematic, `signoff sim signoff/rangmc.toml startup` at each corner and temperature, run on 23 December 2026 on the cells of commit 5077e20 (tuning transistor 88 um). They are the bench's least net sink of each node side over every judged level and its largest pull-down current.

| Corner | Temp (C) | VCMREF (V) | v1 (uA) | v2 (uA) | v3 (uA) | out (uA) | Pull-down (uA) |
|---|---|---|---|---|---|---|---|
| tt | -40 | 1.252 | 255.7 | 639.1 | 255.7 | 156.0 | 5.0e-12 |
| tt | 27 | 1.249 | 247.4 | 618.5 | 247.4 | 169.9 | 8.6e-9 |
| tt | 125 | 1.249 | 225.9 | 564.7 | 225.9 | 178.3 | 7.4e-6 |
| slow | -40 | 0.956 | 120.1 | 300.1 | 120.1 | 147.8 | 1.3e-11 |
| slow | 27 | 0.950 | 142.8 | 356.9 | 142.8 | 160.7 | 1.5e-8 |
| slow | 125 | 0.944 | 175.9 | 439.8 | 175.9 | 168.2 | 9.6e-6 |
| fast | -40 | 1.527 | 253.0 | 632.5 | 253.0 | 164.5 | 1.3e-12 |
| fast | 27 | 1.533 | 247.4 | 618.5 | 247.4 | 180.8 | 3.9e-9 |
| fast | 125 | 1.544 | 228.7 | 571.8 | 228.7 | 192.0 | 5.4e-6 |

The least sink is 120 uA on v1 and v3 at slow and -40 C, against the row's 20 uA. The largest pull-down current is 9.6e-6 uA at slow and 125 C, against 1 uA. The same bench on the earlier pull-downs (gate on d1, first cells) gave -128 uA on v1 and -743 uA on the output at ss and -40 C, and 12.8 uA of pull-down current at ff and 125 C.

The function bench starts from the supply ramp and takes both inputs to VDD and back. Its gain is judged by the row function at every corner, and its figures are in the README's results table.

## 5. Supply ramp

The function, power and offset benches, and the anchor from which every command bench takes its nodesets, start from a supply ramp of 0 V to VDD in 1 us. The harness scales VTUNE and IREF by V(VDD), so both rise with the ramp and stand at their set values once it ends. VCM sinks its 20 uA through a mirror of kit nMOS, whose current falls to zero with the pin's voltage, and TEST is driven through 1 kOhm. With 100 nF on VCM the pin charges at about 6 mV/us, so VCM and the inputs stay near ground for about 0.2 ms after power-up. The function bench runs that case to 3.5 us, and the row function_vcm_load holds the node common modes to VCMREF while the inputs are still low.

Before this harness, IREF was an ideal 50 uA and VTUNE an ideal source, both at full value from t = 0, and VCM had an ideal 20 uA sink. The anchor at tt, -40 C and 3.0 V (extracted gm, commit 63b28ac) gave the node voltages below.

| Time (us) | VDD (V) | IREF (V) | VCM (V) | v1p (V) | Event |
|---|---|---|---|---|---|
| 0.1 | 0.32 | 1.342 | -0.447 | 0.01 | IREF set, VCM and both inputs pulled below ground |
| 1.0 | 3.00 | 1.342 | 1.028 | 0.00 | end of the ramp, filter nodes still low |
| 1.25 | 3.00 | 1.342 | 1.05 | 1.94 | nodes overshoot to VCMREF + 0.90 V |
| 1.3 to 1.45 | 3.00 | 1.342 | 1.01 to 1.05 | 1.90 to 1.35 | nodes pulled back, time steps down to 0.13 ns |
| 3.0 | 3.00 | 1.342 | 1.037 | 1.058 | settling, 17 mV above VCMREF |

The anchor had stopped with "timestep too small" at node iref at 1.33 us on two slightly changed netlists, which is inside the recovery of the filter nodes, the fastest event of the run. IREF moved by less than 20 uV through it, so the bias was not stalled. The node in ngspice's message does not locate the fault: the convergence test stops at the first node of the circuit's list whose update exceeds its tolerance, and IREF is the first node of every whole-filter deck, because the bias cell's first device (MIR) has its gate and drain on it. IREF is also held only by the ideal source and that one diode.

The stall did not recur on the committed netlist, nor in 22 runs of the anchor with small changes: the wire loads of v1, v2 and v3 5 fF up or down, the output wires at 10 fF, C1 and Ca 11 percent smaller, the lead at 65 um, the core resistor 4 percent longer or split into four, the extraction with the resistors' contact heads kept, VDD at 3.6 V, VTUNE at 1.4 V and 1.6 V, ramps of 0.9 us and 1.1 us, a 1 ns print step, largest steps of 5 ns, 8 ns and 12 ns, a 1e12 Ohm shunt on every node (alone and with VTUNE at 1.8 V), and 3 or 5 Newton iterations a step. With the present harness VCM in the same anchor never falls below ground (it is 0.03 V or more after 60 ns), IREF rises with VDD (0.82 V at 0.1 us), the sink draws 20.2 uA once VDD has settled, and the nodes overshoot to 1.93 V at 1.41 us and come within 21 mV of VCMREF by 3 us. The fast recovery remains, so the change removes the ideal sources' jumps and the negative VCM, but it cannot be shown to remove a stall that did not recur. The tune bench gave the same cutoffs as before at tt at every temperature and supply.

The stall did recur once, on the merged netlist with the contact heads kept (commit 4ce2fc6) and the former harness, in the ac bench's anchor at tt and -40 C: "timestep too small" at node iref at 1.344 us. The node voltages that the anchor wrote at the stop are NaN at every node, and just before it the kit's resistor model warned that three rppd segments of G3b, its level shift RLS and its top-source degeneration, had a terminal voltage above the model's vmax. The stop is therefore a solution gone to NaN during the fast recovery, not a slow node. The same netlist with the present harness ran at every temperature of the tune bench at tt, and so did the netlist with the node capacitors set for the extracted cells. The anchor's margin is small: the same anchor run at reltol 1e-3 instead of the configuration's 1e-4 stopped the same way at tt and 3.0 V at -40 C, 27 C and 125 C (1.49 us at 27 C, with 1007 of its 1029 node voltages NaN), while it ran at 3.6 V. The anchor therefore keeps reltol 1e-4.

The stop recurred at a corner crossing, in the tune bench's anchor at ff devices, 3.6 V and -40 C with res and cap wcs (`make crossings` of 24 December 2026, commit 90f724c, extracted gm): "timestep too small" at node iref at 1.468 us, 1007 node voltages NaN, after the rppd model had warned of its vmax in nine segments of G4 and in two resistors of bias. This case reproduces, so the ramp could be varied on it. With largest steps of 5 ns or 2 ns instead of 10 ns, or with a 2 us ramp, the same deck ran to 3 us with no vmax warning at all: the resistors never see such voltages in the circuit, and the stop is a Newton excursion over one long step during the fast recovery, from which the kit's resistor model returns NaN. The anchor's largest step is now 5 ns. At that crossing it passes, and at tt and 27 C its node voltages at 3 us lie within 0.3 mV of those of the 10 ns anchor, for about a quarter more time (21.5 s against 16.9 s). The 2 us ramp was cheaper, but at tt it left the slicer's tail 68 mV away from the settled value at 3 us. The function, power and offset decks keep their 10 ns ramps, which have not stopped in any run so far.
