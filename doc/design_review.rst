.. ---------------------------------------------------------------------------
.. design_review.rst
.. Review findings of the rangmc plan and their cover
.. ---------------------------------------------------------------------------

=========================
rangmc design review
=========================

1. Findings
===========

The plan was read by reviewers who had no part in it, with concrete failing
cases worked by hand (R1 to R8). A second reading of the plan added S1 to S4.
The table below gives, for each finding, the failing case, its severity, the
fix or the reason for none, and the test or run that covers it. A run named
here is a bench of ``signoff/rangmc.toml``, and a row is one of its rows.
The figures quoted come from schematic simulations; those of the rows stand
in the README and in ``signoff/pending``, from the last whole run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - Output noise integrated through each node's transfer function reaches
       0.7 mV to 0.9 mV with the first capacitors and Gamma of 15 to 22.
     - serious
     - Q is set by cell counts (G3, G5 and G6 are two unit cells), capacitors
       and currents were rescaled, and the unit cell aims at Gamma of 8.
     - ``noise`` bench, row ``noise_30`` at every corner and temperature;
       its per-device contribution list at tt; row ``power``.
   * - R2
     - The follower window at X shrinks to about 0.22 V at ff and 125 C,
       while two tones need 0.26 V per side.
     - serious
     - A level shift that does not scale with the threshold sits between
       M1's drain and M2's gate; the window must hold 0.40 V per side at ff
       and 125 C.
     - ``window`` bench, rows ``window_gm`` and ``window_gmbuf`` at every
       corner and temperature; ``im3`` at the fast corner.
   * - R3
     - With G4 reversed the oscillation grows until the cells clip, and the
       test frequency then follows current limits and supply.
     - serious
     - TEST enables a differential clamp across v2, set below the window.
     - ``testmode`` bench, rows ``test_ratio_15``, ``test_ratio_30``,
       ``test_v3_15``, ``test_v3_30``, ``test_edges_15``, ``test_edges_30``.
   * - R4
     - The lowest cutoff at VTUNE = 0 V is 17 MHz to 18 MHz at ff and 125 C,
       worse at 3.0 V.
     - serious
     - alpha of 0.29 or less is required at ff, 125 C and 3.0 V; the tune
       bench runs at 3.0 V and 3.6 V at every corner and temperature.
     - ``tune`` bench, row ``tune_low`` (fast, 125 C, 3.0 V).
   * - R5
     - The n-well of M1 and the junctions at X give G(s) = alpha (1/R + s C_X),
       which lowers Q and the cutoff at alpha = 1.
     - serious
     - C_X is a cparasitic at each X in the gmbuf schematic, and in gm it is
       the extraction's (69 fF at X, 27.8 fF of it the n-wells); the node
       capacitors are predistorted for it.
     - ``tune`` bench, row ``tune_high`` at slow and 125 C, on the extracted
       gm (36.1 MHz in the CI run of 23 December 2026); with the model's
       transcapacitance it waits for the model (``signoff/pending``).
   * - R6
     - A CMFB sense network of 100/G per leg has a pole near 15 MHz, below any
       usable crossover with five loops on a node.
     - serious
     - Sense resistors are bypassed by capacitors, each CMFB steers a part of
       the sinks, and each node's loops are broken together.
     - ``stab`` bench, row ``pm_cmfb`` at every corner and temperature.
   * - R7
     - Current division turns cascode mismatch into an offset of about 150 mV
       at 3 sigma at VTUNE = 0 V, which an offset run at VTUNE = VDD misses.
     - moderate
     - The offset bench runs at VTUNE = 0 V, and the offset enters the
       window budget.
     - ``offset`` bench, rows ``offset`` and ``offset_mismatch`` (30
       samples).
   * - R8
     - The CI time on a 2-core machine passes the 30-minute aim.
     - moderate
     - Short benches, whole-microsecond windows, faults aimed at short
       benches.
     - The time of each bench from the last whole run, in the README.
   * - S1
     - Inputs taken to VDD could leave a node common mode latched near VDD
       with too little CMFB authority to release it.
     - serious
     - Confirmed: the whole filter's operating point converged to v1 at
       2.8 V and v2, v3 at 3.0 V. Each gm half now has a pMOS pull-down on
       the output it drives, gated by its M1 drain, which falls only when
       that half's input leaves the window.
     - ``function`` bench: both inputs go to VDD from 2 us to 2.5 us before
       the gain is measured.
   * - S2
     - The noise budget needs more overdrive in the current sources than the
       3.0 V stack allows.
     - serious
     - Confirmed: the unit cell's Gamma is about 21 and the output noise
       at the 30 MHz setting is above 400 uV at tt. The suggested scaling by
       1.25 needs about 70 mW against the 60 mW limit, since the filter
       already takes 56 mW. Open, and listed in ``signoff/pending``.
     - ``noise`` bench at every corner; ``window`` at ss, -40 C, 3.0 V.
   * - S3
     - A stiff clamp takes v3 to 1.26 times the clamp level, so a clamp at
       0.35 V per side drives G6 and the buffer out of their window.
     - serious
     - The clamp's knee is set 0.215 V below v2's common mode by a
       resistor drop, so v3 stays below 0.30 V.
     - ``testmode`` bench, rows ``test_v3_15`` and ``test_v3_30`` (at most
       300 mV per side).
   * - S4
     - The VCM pin has no stated load, and its replica follower loop is not
       in the stability runs.
     - moderate
     - The pin is driven by a single-stage OTA from VCMREF and specified
       for 0 nF to 100 nF and 20 uA either way; the replica loop is broken
       with both loads.
     - ``stab`` bench, row ``pm_follower`` (replica probe at 0 nF and
       100 nF); ``vcm`` bench, row ``vcm_load`` (at most 10 mV with 20 uA
       sunk or sourced); every other bench sinks 20 uA from VCM.

2. Findings of the whole circuit at typical
===========================================

The first whole build was run from a clean clone at every corner, and the
operating point of one gm with its bias was solved at four corners. T1 to T7
come from that run, and V1 to V6 from one independent reading of the revised
plan. The table below gives, for each finding, the failing case, its
severity, the fix and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - T1
     - At ss, -40 C and 3.0 V, v2 and v3 come up at 1.88 V and 2.02 V from
       the supply ramp and stay there (function -85.7 dB).
     - serious
     - The start-up rule of V5.
     - ``function`` bench at slow; ``startup`` bench, row
       ``startup_sink``.
   * - T2
     - VCMREF falls to 0.71 V to 0.76 V at slow, which leaves the output's
       nMOS cascode and sink 0.06 V to 0.24 V of downward swing against
       0.40 V.
     - serious
     - As corrected by V1.
     - ``window`` bench, rows ``window_gm_stack`` and
       ``window_gmbuf_stack`` (every source and cascode, output swung 0.40 V
       per side) at every corner, temperature and supply end.
   * - T3
     - Node A falls as M2's current rises, so M2 leaves saturation at the top
       of the window (window_gm -167 mV at ss and -40 C, window_gmbuf
       -148 mV at fast, where IM3 is -34.7 dBc).
     - serious
     - Node A is held by the folding cascode's standing current and size,
       within the limit on C_X of V3.
     - ``window`` bench, rows ``window_gm`` and ``window_gmbuf`` at every
       corner, temperature and supply end; ``im3`` at fast.
   * - T4
     - The unit cell's Gamma is about 21, and noise_30 is 417 uV to 547 uV
       over the corners.
     - serious
     - As corrected by V2, with three recorded design attempts.
     - ``noise`` bench at every corner with the per-device shares; the
       attempts in ``doc/noise.md``.
   * - T5
     - The gain at fc/100 is -2.5 dB at slow and 125 C, and no row sees it,
       because the ripple rows are relative.
     - serious
     - As refined by V6.
     - ``ac`` bench, rows ``passband_gain_15`` and ``passband_gain_30``
       (within 1 dB of 0 dB) at every corner and temperature.
   * - T6
     - The tune deck's operating point converged only through ngspice's
       transient fallback, which can start the filter latched, and at tt it
       failed outright.
     - moderate
     - Every whole-filter deck starts from a supply ramp or from the node
       voltages at the end of one, tune became a command bench, and a log
       that shows the transient fallback voids the run.
     - Every bench of the whole filter; test ``run-2.11`` of
       ``tests/spice.test``.
   * - T7
     - Two rows of the README's results table (power and offset) showed
       bench times in place of figures.
     - moderate
     - The table was rewritten from the last whole run's report, with the
       source and run of every figure.
     - Reading the README against ``build/signoff/rangmc/report.json`` of
       the run it names.
   * - V1
     - Moving the common mode frees no volts: the chain RTP, MTP, M2, M1's
       V_SG, MNCP, MSP and RSP has 0.78 V of margins at ss and -40 C and
       0.61 V at ss and 125 C, against 0.80 V of swing and node A's drop.
     - serious
     - The volts are found inside the chain, and its budget is written at
       every 3.0 V case in ``doc/stack.md``.
     - ``window`` bench, all four window rows at slow, fast and 3.0 V.
   * - V2
     - With the buffer's share, 400 uV at fast and 125 C needs Gamma near
       10, and the output sink's noise weighs 2.9 times the noise injected
       at node A at alpha = 0.59.
     - serious
     - The first degeneration volts go to the output sink, and impedance
       scaling is paid by power saved elsewhere.
     - The three recorded attempts of ``doc/noise.md``; ``noise`` bench.
   * - V3
     - A tenfold M1 would put about 0.7 pF on X, the transcapacitance's zero
       near 95 MHz and the attenuation at six times the cutoff near 34 dB.
     - serious
     - C_X stays below 0.15 pF and node A is held by the folding cascode,
       not by M1's size.
     - ``ac`` bench, row ``stopband`` at every corner and temperature.
   * - V4
     - The kit's Magic rules leave the n-well's junction capacitance
       undefined, so the extracted gm would lose C_X in all nine instances.
     - serious
     - The extracted netlist carries each n-well's junction capacitance from
       its drawn area and perimeter (``tools/pex.tcl``, ``doc/layout.md``,
       section 4), signed off through the ``extracted`` key.
     - ``tests/wells.test`` (a known well gives its known capacitance, a
       missing or garbled input fails); ``tune`` and ``ac`` benches, rows
       ``tune_high`` and ``stopband``, on the extraction.
   * - V5
     - A pull-down judged at the latch itself only moves the latch, because
       there its current equals the drivers' excess by definition.
     - serious
     - Each node is forced from VCMREF to VDD with its drivers' inputs at
       the same level, and a net sink is required at every level down to
       where the followers recover, with each pull-down off at +0.40 V per
       side.
     - ``startup`` bench, rows ``startup_sink`` and ``pulldown_off``;
       ``function`` from the supply ramp at every corner.
   * - V6
     - The buffer alone does not restore the passband gain: of -2.5 dB at
       slow and 125 C, -1.9 dB is the buffer and -0.6 dB the core.
     - moderate
     - The buffer's gain is held at 0.95 or more at every corner, and the
       core's output stack is repaired with V1.
     - ``buffer`` bench (gain_ref); rows ``passband_gain_15`` and
       ``passband_gain_30``.

3. Findings of the drawn transconductor and the corners
=======================================================

The corner work and the drawn gm were run whole from a clean clone, and four
independent readers went through the noise and the cell, the response and
IM3, the layout and the extraction, and the benches and measurements. W1 to
W14 come from that reading. The table below gives, for each finding, the
failing case, its severity, the fix and the test or run that covers it. W5,
W6, W11 and W12 wait for the cell work that follows the fifth-order variant.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - W1
     - On a slower machine every bench took two to four times its recorded
       time, the testmode bench was stopped at its 30 minute limit at every
       corner, and the whole CI took 57 minutes and 355 CPU minutes.
     - serious
     - Every transient and AC run keeps only the nodes it measures, the
       test oscillation starts from a seeded 50 ns kick after TEST and no
       source noise after it, each setting is found in a few narrow-band
       sweeps of one ngspice session, each distinct loop is opened once,
       with all the loops of one temperature in one ngspice run, the decks
       that start from an operating point solve with KLU and with fewer
       nodesets, and the test and IM3 transients use the trapezoidal rule
       at steps that match a finer Gear run better than before
       (``doc/failures.md``, section 3, items 11 and 12).
     - The CPU comparison at tt and the whole CI run, with their CPU totals,
       wall times and longest runs in the README.
   * - W2
     - The row gm_loops was judged on a schematic, because the
       configuration listed bias with no layout.
     - serious
     - ``signoff/gm.toml`` lists gm alone, and the gmloops bench reads
       bias's schematic netlist itself as a fixture and fails without it.
     - ``signoff run signoff/gm.toml`` ends SIGNOFF PASS.
   * - W3
     - Merging a chain of rppd segments dropped each segment's contact
       heads, so the core resistor simulated 4.2 percent low and every gm
       4 percent high in G.
     - serious
     - A merged chain keeps the kit's contact term of every segment, and the
       schematic draws the core as the layout's two segments per side.
     - ``tests/netlist.test`` (a merged chain keeps the series resistance of
       its segments by the kit's formula at three corners and temperatures);
       ``tune`` bench on the extraction.
   * - W4
     - The planted layout fault also shorted X to d1, so LVS caught a short
       rather than the wrong well tie.
     - moderate
     - The fault ties the follower well to the drain strap through Metal3,
       with no short, and LVS fails on the body net.
     - The ``[[fault]]`` of ``signoff/gm.toml``.
   * - W5
     - noise_30 is 495 uV to 684 uV against 400 uV, and the three recorded
       attempts moved the same resistors by 15 percent.
     - serious
     - Three real attempts in the cell work: currents to need with the freed
       volts in degeneration, then the window, then impedance scaling paid
       by the buffer. Waits for the cell work.
     - ``noise`` bench at every corner with its grouped shares;
       ``doc/noise.md``.
   * - W6
     - The output offset reaches 480 mV at 3 sigma at VTUNE = 0 V, close to
       the window.
     - serious
     - The offset is also reported at VTUNE = VDD/2 and VDD from the same
       mismatch draw. The cure goes with W5 and waits for the cell work.
     - ``offset`` bench, rows ``offset_mismatch``, ``offset_mid_mismatch``
       and ``offset_vdd_mismatch``.
   * - W7
     - The node capacitors were not set again for the extracted cells, so
       the real pole sat 8 to 14 percent high against the biquad and its Q
       about 5 percent high, and ripple_30 reached 1.56 dB at fast.
     - serious
     - C1, Ca and the lead were chosen together for the least worst ripple
       over every corner, temperature and setting (``doc/ripple.md``,
       section 5). A lead that tracks the cells waits for the cell work.
     - ``ac`` bench at every corner and temperature, rows ``ripple_15`` and
       ``ripple_30``.
   * - W8
     - The setting search returned the nearest VTUNE it had tried, 13 MHz
       for a 15 MHz target when fc stepped.
     - moderate
     - The search fails when its cutoff is more than 0.2 percent from the
       target, and every bench checks its fine sweep's cutoff the same way.
       It has 16 runs, since the 30 MHz search at slow and -40 C needs 11.
     - ``tests/measure.test`` (find_setting on a smooth, a stepped and a
       non-monotonic function, the cutoff recorded at slow and -40 C, a
       target out of range, a garbled value).
   * - W9
     - noise_30, the K constants and the worst picks came from untested
       code, and the function gain was a peak-to-peak value.
     - moderate
     - The noise summary and the printed K figures are read by measurement
       procedures that sum repeated generator names, and the 2 MHz gain is a
       single-bin DFT with its residual bounded by a row.
     - ``tests/measure.test`` (noise_summary, noise_devices, largest,
       printed_figures, tone_residual); row ``function_residual`` at every
       corner.
   * - W10
     - The ideal 20 uA sink on VCM pulled the pin and both inputs to
       -0.40 V in the supply ramp, and TEST had no source impedance.
     - moderate
     - VCM sinks its load through a kit nMOS mirror, with 0 nF and 100 nF,
       and TEST is driven through 1 kOhm.
     - ``function`` bench at every corner, rows ``function`` and
       ``function_vcm_load``; ``startup`` bench.
   * - W11
     - IM3 at the 15 MHz setting arises in M2's current before the current
       division, so the tuning device alone cannot reach -60 dBc.
     - moderate
     - The follower's signal-to-bias ratio, weighed against W5. Waits for
       the cell work.
     - ``im3`` bench at fast.
   * - W12
     - The fifth-order high-Q pair needs its 1/Q within about 0.034 rad,
       against a spread of 0.12 rad to 0.13 rad in the cells.
     - serious for the variant
     - The variant is built and its ripple listed with its figure; the cell
       work cuts the lag or adds a Q-tuning loop. Waits for the variant and
       the cell work.
     - The variant's ``ac`` rows.
   * - W13
     - gmbuf's CMFB pair had no drain dummy, the level-shift figures
       disagreed between the schematic and the stack note, the n-well
       estimate left out the kit's corner sidewall, and the crossings and K
       spread predated the extraction.
     - moderate
     - Each was mended, and both records were made again on the extraction.
     - ``tests/wells.test``; ``buffer`` and ``window`` benches;
       ``doc/records/crossings.md`` and ``doc/records/kspread.md``.
   * - W14
     - The supply-ramp anchor stopped with "timestep too small" at node iref
       at tt and -40 C on slightly changed netlists, with ideal IREF and
       VTUNE at full value from t = 0.
     - moderate
     - IREF and VTUNE rise with the supply. The stop recurred once with the
       former harness, with every node voltage NaN after the kit's resistor
       model left its range in G3b, and again at the crossing of ff devices,
       3.6 V and -40 C with res and cap wcs, where it reproduced and passed
       with steps of 5 ns or less and no vmax warning: the anchor's largest
       step is now 5 ns (``doc/startup.md``, section 5).
     - Every command bench's anchor at every corner and temperature in the
       whole run; the tune bench at that crossing (``make crossings``).
   * - W15
     - im3_15 -48.6 dBc at ff, bcs, 3.0 V and 125 C, where no row ran.
     - serious
     - Three recorded attempts missed or broke function; listed. More
       follower current, in the cell work, gave 6.9 dB in one cell.
     - Rows ``im3_15_fast_low_supply``, ``im3_30_fast_low_supply``.
   * - W16
     - ripple_15 1.009 dB at ss, wcs, 3.6 V and 125 C; ripple_30 1.17 dB at
       ff, bcs, 3.0 V; no row ran there.
     - moderate
     - C1, Ca, Cb and the leads chosen again over both supply ends.
     - Rows ``ripple_15_slow_high_supply`` and three more.
