# gm layout

The unit transconductor gm is drawn by `layout/gm.tcl`, a Magic script that places the kit's own device generators (the `sg13g2::` procedures of the kit's magicrc) and wires them at explicit coordinates. The Makefile builds `build/gds/gm.gds` from it (`make layout`), and every gm instance of the filter simulates the extraction of that GDS. No GDS or extraction is committed.

![gm layout](gm_layout.png)

The picture is made by `make plot` (tools/plot.py, KLayout with the kit's layer colours) from the GDS of the present scripts.

## 1. Floor plan

The cell is 194.0 um by 220.8 um (42,835 um2). It is three blocks on one vertical centre line, each drawn by its own script, with the P half on the left and the N half mirrored on the right. The blocks are listed below.

| Block | Script | Size (um) | Devices |
|---|---|---|---|
| gm_core (top) | layout/gm_core.tcl | 166.0 x 52.8 | M1, M2, MT and RT, MCA, MC2, MTUNE, the core resistor pair |
| gm_low (middle) | layout/gm_low.tcl | 149.2 x 62.5 | Level shifts RLS with their MIM bypass, the follower sinks MB and MBS, the gate feeds ML and MSB, the latch pull-downs MLC, the shq and vbb bias chains |
| gm_out (bottom) | layout/gm_out.tcl | 194.0 x 84.0 | Output cascodes MNC, sinks MS and MF, the CMFB sense resistors and pair, the vcn, vbo, vcq, vtp and vcl bias chains |

Each block has its VDD rail along its top edge and its VSS rail along its bottom edge on Metal4, and its ports as Metal4 pads just inside those rails. The blocks use Metal1 to Metal4. Between the blocks two channels carry the inter-block nets on Metal4 tracks, and Metal5 drops join the tracks to the pads, over the blocks where needed, clear of gm_low's MIM columns and gm_out's sense capacitors. One Metal5 strap joins the three VDD rails and one joins the three VSS rails. `layout/draw.tcl` holds the few drawing procedures that the scripts share (a generator placed at its centre, a MOS with its fingers strapped on Metal2, vias and wires).

## 2. Matching

- M1P and M1N are each split into two devices of 8 fingers, in four n-well islands in the order xp, xn, xn, xp. Each well's guard ring is tied to its own follower's source X, and the wells sit 2.0 um apart, the kit's spacing for wells on different nets.
- The core resistors RCP and RCN are one rppd array of six 1 um by 4.6 um segments in the order D A B B A D. The two A segments in series make RCP, the two B segments make RCN, and the dummies have both ends on VSS. The schematic draws each side as the same two segments (RCP1 and RCP2, RCN1 and RCN2).
- MT and MCA are each drawn as two devices of 24 fingers per side, mirrored. M2, MC2, RT, MB, MS, MF, MNC and the level shifts are mirrored pairs, and MTUNE sits on the centre line between ap and an.
- The CMFB pair MCMS and MCMR and their diode loads MD and MDS sit side by side on the centre line of gm_out.

## 3. Checks

`signoff run signoff/gm.toml` judges the cell. DRC (the kit's KLayout deck) gives no error and LVS (Magic and netgen) matches the schematic `cells/gm.sch`. Its one row, gm_loops, is the least phase margin of the follower loops and the CMFB loop of one extracted gm loaded as G1 is in the filter. The configuration lists gm alone, because a row of kind analog holds only on extracted netlists. The gmloops bench needs the bias cell, which is not drawn, so it reads bias's schematic netlist (`build/netlist/bias.spice`, made by `make netlists`) itself as a fixture, fails when that file is missing, and says so in its output. The figures of the row are in the README.

The planted layout fault `tests/faults/m1_well_tie.patch` ties the followers' wells to their drains d1 instead of their sources X, through a Metal3 riser that passes over the source strap without touching it. Nothing is shorted, and LVS fails on the body net: the bodies of M1P and M1N sit on d1 in the layout and on X in the schematic.

## 4. Extraction

The netlist that the filter simulates, `build/pex/gm.spice`, is made in three steps by `make layout`.

1. `signoff extract layout/extract.toml gm` runs Magic's extraction of the GDS, capacitance only, into `build/extracted/gm.spice`. It holds 915 devices, one for each finger and resistor segment, and 2,266 capacitors (2,373 fF in all).
2. `tools/pex.tcl` joins the fingers of each MOS into one device with summed width, junction areas and perimeters (42 MOS, as in the schematic). It replaces each chain of resistor segments by one segment of the summed length, sharing each joint's capacitors between the two ends by the joint's place along the chain, and removes the 207 pieces of metal that touch no device by the star-mesh transform, which is exact for a node that only capacitors touch. Nets that the layout names are kept, so benches can probe them. The kit's rppd, rhigh and rsil have a contact resistance rz = rzspec/w at each end of each segment, so a merged chain of N segments is given N times the kit's rzspec (read from the kit's resistor model library) and keeps all 2N heads. The heads then keep their own temperature coefficient (tc1rc, -950 ppm/K for rppd against 170 ppm/K for the body) and stay off the sheet-resistance corner, which a longer body would not. The core resistor between xp and xn is 5,007 Ohm at tt and 27 C, as drawn (four segments of the kit's rppd in ngspice), where a merged body alone gave 4,797 Ohm. The result has 84 devices and 516 wiring capacitors (1,789 fF in all). With the fingers joined but before the other two steps, one operating point of the gmloops bench took 303 s, and the ac bench's runs took 534 s to 572 s in a whole run, against 94 s for its longest run on the schematic in the first whole run.
3. The same tool adds each n-well's junction capacitance to VSS. Magic's extraction rules for the kit leave the n-well junction undefined, so the wells are found in the flattened layout, joined from their tiles, named by Magic's `getnode`, and given C = A cj / (1 + V/vj)^mj + P cjsw / (1 + V/php)^mjsw + Pc cjswc / (1 + V/phpc)^mjswc at V = 2.1 V, the level of X at tt. The last term is the kit's corner sidewall, a fixed Pc = 14.4 um a well, worth 3.42 fF at 2.1 V. The figures (cj = 70.13 aF/um2, mj = 0.3874, vj = 0.3357 V, cjsw = 471.3 aF/um, mjsw = 0.2843, php = 0.6372 V, cjswc = 389.8 aF/um, mjswc = 0.3029, phpc = 0.51 V) are those of the n-well to substrate junction of the kit's isolation box (the ddnwpsub diode of the kit's ngspice diode library, at no drawn spacing), the only such junction that the kit models. They are used here for the well of a pMOS as an estimate. The 31 wells add 693 fF, 34.7 fF of it on each X node.

The estimated wire and well loads of the gm schematic were taken out, and the extraction stands in for them. The extracted capacitance on the nodes that set the cell's response is compared below with those estimates. Each extracted figure is the sum of every capacitor on the node, to any other net, and leaves out the device junctions, which the models compute in both netlists.

| Node | Schematic estimate | Extracted | Of which n-wells |
|---|---|---|---|
| X (xp, xn) | 80 fF | 76.6 fF, 76.1 fF | 34.7 fF |
| A (ap, an) | 20 fF | 108.3 fF, 107.3 fF | none |
| K (kp, kn) | 10 fF | 35.4 fF, 35.3 fF | none |
| Outputs (OUTP, OUTN) | 25 fF | 104.5 fF, 106.1 fF | 14.8 fF |

X is close to its estimate. Node A carries five times the estimate, mostly the overlap of MT's and MCA's gate straps (vtp 30.6 fF, vcl 9.2 fF) and MT's source (stp 17.5 fF) with its drain straps, because the generator's straps of these wide devices cross each other's fingers. The outputs carry four times the estimate, 42 fF to 44 fF of it to VSS and most of the rest to the output cascode's source and gate (snp 21.5 fF, vcn 20.3 fF). What this did to the filter's rows is in `doc/failures.md`, section 5.

## 5. Kit workarounds

- Magic 8.3.629 writes no EXTBlock (111/0) over rppd and rhigh and no nSD (7/0) over rhigh, so without them the resistors are not extracted at all. Each block records its resistors' bodies as the cell property MASKHINTS_EXTBLOCK, which Magic writes as EXTBlock. nSD has no mask hint in the kit's output rules, so gm_out writes its rhigh bodies on 7/0 as a one-cell GDS in the build folder and reads it back as a read-only cell.
- The kit's generators close a Metal1 guard ring round each device, so every device is left on Metal2. Its guard ring is drawn 0.6 um further out in y than the default to leave room for the gate vias.
- The largest cap_cmim the generator draws is 30 um a side, so each 1.5 pF level-shift bypass is two 22.6 um plates in parallel, in the schematic as well.
