# rangmc passband ripple over the corners

## 1. Analysis

The ripple rows take the largest minus the smallest gain from fc/100 to fc/1.1675 at each setting. A 0.5 dB Chebyshev response gives 0.5 dB. A biquad Q above its design value raises the peak near the band edge (shown below as pk, the peak above the gain at fc/100). A Q below it deepens the dip (lo). The limit of 1 dB leaves about 0.5 dB for either.

Three things move the Q of the biquad and the pole of the first-order section against each other.

1. **The passives' corners.** The biquad capacitors sit on rsil lead resistors, whose zero offsets the cells' excess phase. The lead is R times C, so it follows rsil (6.02, 7.0 and 7.98 Ohm per square at bcs, typ and wcs) and the MIM (0.9, 1.0 and 1.1 times 1.5 fF/um^2). The product spans 0.77 to 1.25 of its typical value. Each node also carries the cells' own capacitance, which does not follow the MIM. Estimated by hand from the cells' output capacitance (about 0.34 pF per side, doc/stack.md, section 6), the capacitor sizes and the wire loads, that capacitance is about a quarter of the node at v1, about two thirds at v2 and about a fifth at v3. So the MIM corner also moves the real pole against the complex pair, and Ca against Cb. The fast corner has bcs passives and the slow corner wcs, so fast gets less lead (Q high) and slow more (Q low).
2. **The tuning point.** The cell's phase lag grows with VTUNE as well as with frequency, because the tuning transistor shunts node A less when VTUNE is high. At tt, 27 C and 30 MHz, the lag is 1.6 degrees at the 15 MHz setting's VTUNE and 2.26 degrees at the 30 MHz setting's. The lead grows only with frequency. The cells' output conductance is a loss, which weighs more where G is smaller, at the 15 MHz setting. The 30 MHz setting therefore runs at a higher Q than the 15 MHz setting at every corner.
3. **Temperature.** The lag at the 30 MHz setting is 1.9 degrees at -40 C, 2.26 degrees at 27 C and 2.9 degrees to 3.1 degrees at 125 C. It hardly moves with the device corner (2.85 degrees at fast and 3.07 degrees at slow, both at 125 C). The rsil lead (3100 ppm/K) tracks this.

The worst cases lie at opposite ends: fast, 125 C at the 30 MHz setting (Q high) and slow, 125 C at the 15 MHz setting (Q low). The passives cause most of the spread. With res and cap at typ but the devices and supply of each corner, fast 125 C gives 0.67 dB at 30 MHz (1.14 dB with its own passives), and slow 125 C gives 0.69 dB at 15 MHz (0.955 dB). Setting only the MIM to its typical area at fast 125 C gives 0.84 dB at 30 MHz. Setting only C1 to it (so that the real pole sits where it does at typ) gives 0.92 dB.

## 2. Attempts

Every figure below is from the schematic. Each comes from AC runs of the whole filter on the cells of commit f70b136 (tuning transistor 44 um), made on 23 December 2026 with variants of `spice/rangmc.spice`. The runs use the ac bench's procedures (bench::response at 200 points per decade, measure::cutoff, measure::ripple) and a 10-step VTUNE search for each setting. The corner cases are those of the ac bench: fast is ff, 3.6 V, res and cap bcs; slow is ss, 3.0 V, res and cap wcs. The starting point (rsil 45 um, Ca 23.5 um, Cb 44.6 um, C1 37.1 um) gives 1.14 dB at fast 125 C and 30 MHz and 0.955 dB at slow 125 C and 15 MHz in the same runs.

| No. | Change | Reason | fast 125 C, 30 MHz | slow 125 C, 15 MHz | tt 27 C, 15 and 30 MHz |
|---|---|---|---|---|---|
| 1a | lead rsil 60 um, Ca 24.5 um | more lead for the fast corner, and Ca raised to restore Q at tt | 0.91 dB (pk 0.75) | 1.08 dB (lo -1.07) | not run |
| 1b | lead rsil 35 um, Ca 22.5 um | less lead for the slow corner | 1.30 dB (pk 1.13) | 0.90 dB (lo -0.83) | not run |
| 2a | lead rsil 30 um in series with rppd w=5u l=2u | the rppd part follows the core resistor, so that part of the lead follows alpha, as the lag does | 1.16 dB | 0.92 dB | 0.72 and 0.64 dB |
| 2b | lead rsil 20 um in series with rppd w=5u l=3.4u | more of the lead on rppd | 1.20 dB | 0.89 dB | 0.72 and 0.64 dB |
| 3a | lead rsil 30 um, Ca 20 um, Cb 47 um | less lead (less spread from R times C), Q lowered by the capacitor ratio | 0.89 dB | 1.17 dB (lo -1.10) | 0.98 and 0.61 dB |
| 3b | lead rsil 22 um, Ca 18 um, Cb 48.4 um | further along the same line | 0.75 dB | 1.27 dB (lo -1.20) | 1.13 and 0.62 dB |

Attempt 1 trades one end against the other. The series lead of attempt 2 made the fast end worse, because the rppd part scales with rppd and the MIM, which are both low at the fast corner, so the lead still shrinks there. Attempt 3 narrows the spread over the corners at the 30 MHz setting, but the two settings move apart (1.13 dB at 15 MHz against 0.62 dB at 30 MHz at tt in 3b), and the slow end at 15 MHz goes further out.

## 3. Conclusion

No setting of the capacitors and the lead met both ripple rows at both ends. The schematic keeps the starting point. The spread comes from the passives' corners through the lead and the cells' own capacitance, and from the difference between the two tuning points. A resistor with a different corner has the same sign, because every kit resistor and the MIM are low together at the fast corner. Closing the row would need a lead that follows G rather than R times C, or a Q-tuning loop beside the frequency tuning. Both are changes of architecture. ripple_30 stays listed in `signoff/pending` with the figure of the last whole run.

## 4. On the extracted gm

With every gm instance the extraction (doc/layout.md), node A carries about 108 fF against the 20 fF estimated before, so the cells lag more and the biquad's Q rose at every corner. The whole run of 23 December 2026 on the extraction gives the figures in the README. The lead was tried again on the extraction with the ac bench itself (`signoff sim signoff/rangmc.toml ac`), one corner at a time, on the present cells and the starting capacitors. The figures are the largest of -40 C, 27 C and 125 C.

| No. | Lead | fast, ripple_30 | fast, ripple_15 | slow, ripple_15 | slow, ripple_30 |
|---|---|---|---|---|---|
| 4a | rsil 55 um | 1.30 dB | 0.73 dB | not run | not run |
| 4b | rsil 65 um | 1.07 dB | 0.72 dB | 0.99 dB | 0.77 dB |
| 4c | rsil 80 um | 0.82 dB | 0.72 dB | not run | not run |

By interpolation the fast corner needs about 75 um of lead for ripple_30, while the slow corner is already at its limit for ripple_15 with 65 um (0.69 dB with 45 um in the whole run on the extraction, so about 0.015 dB more per um of lead). The trade between the two ends is the one of section 2, so the lead stays at 45 um and ripple_30 stays listed with its figure on the extraction.

## 5. Node capacitors for the extracted cells

With the contact heads of the resistor chains kept in the extraction (doc/layout.md, section 4), the node capacitors and the lead were set again for the extracted cells. The real pole and the biquad were first measured apart at tt, 27 C and the 30 MHz setting, from the response at v1 and from v3 over v1 (w0 where its phase passes -90 degrees, Q as its gain there over its gain at low frequency). On the starting capacitors the real pole sat at 0.661 of w0 against 0.586 in the prototype and Q was 1.85 against 1.71. Growing each MIM by about 10 percent in area moved the real pole and w0 by amounts that put about 0.69 pF of cells and wires on v1 and about 2.1 pF on v2 per side besides the MIM, so C1 had to grow and the capacitor ratio of the biquad to fall.

Because the lead sits on Ca and Cb, Ca, C1 and the lead length were then chosen together. 60 variants were screened by AC runs at the VTUNE of each setting found by the ac bench on the starting capacitors, at tt, slow and fast and -40 C, 27 C and 125 C (tt at -40 C is missing, because its supply-ramp anchor stopped in that screening run). A variant moves the cutoff by up to 7 percent at a fixed VTUNE, so the screening figures are a guide. The table below gives a few of them, each the worst over the corners and temperatures.

| C1, Ca (um a side) | Lead (um) | ripple_15 | ripple_30 |
|---|---|---|---|
| 37.1, 23.5 (starting point) | 45 | 0.73 dB | 1.44 dB |
| 38.8, 18.9 | 45 | 1.39 dB | 0.98 dB |
| 38.0, 21.0 | 45 | 1.08 dB | 1.08 dB |
| 38.0, 25.0 | 60 | 0.94 dB | 1.07 dB |
| 38.8, 26.5 | 65 | 0.98 dB | 0.98 dB |
| 38.8, 28.0 | 72 | 0.95 dB | 0.98 dB |
| 38.8, 30.0 | 80 | 0.89 dB | 1.05 dB |

A smaller Ca lowers the capacitor-ratio Q, but it also shortens the lead's time constant, so the 15 MHz setting at slow and 125 C loses its Q faster than the 30 MHz setting at fast and 125 C. A larger Ca with a longer lead narrows the spread instead. The three best candidates were run with the ac bench itself at the settings it finds (`signoff sim signoff/rangmc.toml ac`, fast and slow, every temperature), and the tune bench at slow gave the highest cutoff, where the tuning range is shortest. These runs are on the schematics of the other cells and the extracted gm of commit 4ce2fc6, the last two with the bench sources and setting search that followed.

| C1, Ca (um a side) | Lead (um) | ripple_30, fast 125 C | ripple_15, slow 125 C | tune_high, slow 125 C 3.0 V |
|---|---|---|---|---|
| 38.0, 25.0 | 60 | 1.12 dB | 0.93 dB | not run |
| 38.8, 26.5 | 65 | 1.06 dB | 0.98 dB | 31.8 MHz |
| 38.8, 28.0 | 72 | 1.04 dB | 0.96 dB | 31.1 MHz |

The last was the least worst ripple found over those corners, and the filter held it (C1 38.8 um, Ca 28.0 um, Cb 44.6 um, rsil 72 um) until the supply ends of section 6 were added. It leaves 3.6 percent of margin on tune_high at slow, 125 C and 3.0 V. ripple_30 stays listed with the figure of the last whole run. The lead is still a fixed R times C, which cannot follow the cells' lag over the corners and both settings. A lead that tracks the cells (a triode MOS biased from a constant-current replica, about 0.75 dB to 0.85 dB by a fitted model of the review) belongs to the cell work that follows the fifth-order variant.

## 6. Both supply ends

The ac bench's corners pair slow devices with 3.0 V and fast devices with 3.6 V. At each device corner the other supply end moves Q further the same way: slow devices at 3.6 V droop more, and fast devices at 3.0 V peak more. On the sizes of section 5, ripple_15 was 1.009 dB at ss, wcs, 3.6 V and 125 C, and ripple_30 1.17 dB at ff, bcs, 3.0 V and 125 C. Four project rows now hold both settings at those supply ends at every temperature.

AC decks at the bench's VTUNE split the filter into its real pole (from v1) and its biquad (v3 over v1). At ss and 125 C, going from 3.0 V to 3.6 V moves Q from 1.464 to 1.448 at the 15 MHz setting and from 1.558 to 1.518 at the 30 MHz setting, and lowers the real pole against w0. VCMREF, and with it every node, rises with the supply (0.944 V to 1.374 V there), which reverse-biases the cells' output junctions further. Each cell output loses about 8 fF per side, most of it on v2 with its five outputs, so Ca falls against Cb and Q drops. The cells' lag also falls with the supply (2.77 degrees at 3.0 V against 2.63 degrees at 3.6 V at 15 MHz in one extracted gm). Holding VCMREF at its 3.0 V level in a run at 3.6 V took ripple_15 from 1.005 dB to 0.964 dB.

Sizes were screened with fixed-VTUNE decks at all five combinations of device corner and supply end and all temperatures, and three attempts were run with the ac bench itself, the tune bench at slow and the noise bench at fast. The screen showed that a smaller C1, which raises the real pole and lifts the band edge where slow devices droop, with a larger Cb, which lowers Q where fast devices peak, trades the two ends at a better rate than the lead does. The attempts below were run on the extracted gm with a 153.6 um tuning transistor (doc/failures.md, section 1, item 25). Each figure is the worst over tt, slow and fast devices at both supply ends and every temperature.

| No. | C1, Ca, Cb (um a side) | Lead (um) | ripple_15 | ripple_30 | tune_high, slow, 125 C, 3.0 V | noise_30, fast, 125 C |
|---|---|---|---|---|---|---|
| start | 38.8, 28.0, 44.6 | 72 | 1.002 dB | 1.194 dB | 31.16 MHz | 654 uV |
| 6a | 38.0, 28.0, 45.8 | 72 | 0.982 dB | 1.147 dB | 30.66 MHz | 642 uV |
| 6b | 36.4, 26.5, 47.0 | 70 | 0.965 dB | 1.132 dB | 31.08 MHz | 635 uV |
| 6c | 36.4, 26.5, 47.6 | 66 | 0.944 dB | 1.164 dB | 30.81 MHz | 631 uV |

Attempt 6b keeps the tuning range and lowers the worst ripple_30 and noise_30, and the filter now holds it. The ripple at tt rises from between 0.63 dB and 0.72 dB to between 0.82 dB and 0.91 dB, the least stopband attenuation falls to 50.0 dB, and the larger response at 9 MHz and 10 MHz moves im3_15 at fast devices, 3.0 V and 125 C from -48.6 dBc to -48.3 dBc. On the present cells (88 um tuning transistor) the ac bench gives ripple_15 at most 0.972 dB (slow devices, 3.6 V, 125 C, against 1.009 dB before) and ripple_30 at most 1.109 dB (fast devices, 3.0 V, 125 C, against 1.170 dB), and ripple_30 at slow devices, 3.6 V and 125 C rose from 1.03 dB to 1.055 dB (`signoff sim signoff/rangmc.toml ac`, 24 December 2026). ripple_30 stays listed. Fixing the supply dependence itself, for example a VCMREF that does not follow VDD, would be cell work.

