# ----------------------------------------------------------------------------
# gmloops.tcl
# Phase margin of one gm's follower and CMFB loops
# ----------------------------------------------------------------------------

source [file join [file dirname [file dirname [file normalize [info script]]]] tcl bench.tcl]

# ----------------------------------------------------------------------------
# gm with its loops opened
# ----------------------------------------------------------------------------
# The follower loops are opened at M2's gate (gp, gn) and the CMFB loop at
# the sensing pair's gate (cms), which comes out as the port cmsin. Devices
# are found by their nets, so the copy is the same for the schematic and the
# extraction.

set handle [open [bench::told NETLIST]]
set cells [read $handle]
close $handle

# bias has no layout, so the configuration lists gm alone and this bench
# reads bias's schematic netlist itself, as a fixture of the drawn cell
set bias [file join $bench::root build netlist bias.spice]
if {![file isfile $bias]} {
    return -code error "no bias netlist $bias: run make netlists"
}
bench::note "bias is simulated from its schematic netlist [file join build netlist bias.spice], read as a fixture"

set dut [netlist::subcircuit $cells gm]
set dut [netlist::regate $dut gp xp gp_loop]
set dut [netlist::regate $dut gn xn gn_loop]
set dut [netlist::regate $dut cms tail cmsin]
set dut [netlist::rename $dut gm gm_loops "cmsin cms params: pv_p=0 pi_p=0 pv_n=0 pi_n=0"]
set probes [join [list [netlist::probe p gp_loop gp] [netlist::probe n gn_loop gn]] \n]
set dut [string map [list "\n.ends gm_loops" "\n$probes\n.ends gm_loops"] $dut]

# ----------------------------------------------------------------------------
# Harness
# ----------------------------------------------------------------------------
# The cell sits where G1 sits in the filter: its outputs are node v1, loaded
# by the inputs of G3a and G3b, C1 and the node's wire estimate. G2, which
# in the filter holds the node's differential level, is a 4.8 kOhm resistor
# here (1/G at VTUNE = VDD), so the cell's CMFB is the node's only one. G3a
# and G3b drive 20 kOhm and 1 pF, which keep their own outputs in range.

set harness [string map [list @DUT@ $dut @BIAS@ $bias @CMPROBE@ [netlist::probe cm cmin cmout]] {
* gm loops harness
.include @BIAS@
@DUT@

xbias   VDD 0 IREF VCM vcmref vbns vbp vbn vcp vbsh bias
iref    VDD IREF dc 50u
ivcm    VCM 0 dc 20u
ecm     cm 0 VCM 0 1
rsrcp   cm inp 1k
rsrcn   cm inn 1k
vtune   VTUNE 0 dc {vtune_set}

xdut    VDD 0 inp inn v1p v1n VTUNE vcmref vbp vbn vcp vbsh cmin cmout gm_loops
+ pv_p={pv_p} pi_p={pi_p} pv_n={pv_n} pi_n={pi_n}
@CMPROBE@
xr2     v1p v1n 0 rppd w=1u l=18.4u b=0 m=1
xg3a    VDD 0 v1p v1n l3p l3n VTUNE vcmref vbp vbn vcp vbsh gm
xg3b    VDD 0 v1p v1n l3p l3n VTUNE vcmref vbp vbn vcp vbsh gm
xc1p    v1p 0 cap_cmim w=36.4u l=36.4u
xc1n    v1n 0 cap_cmim w=36.4u l=36.4u
xw1p    v1p 0 cparasitic c=30f
xw1n    v1n 0 cparasitic c=30f
xrl     l3p l3n 0 rppd w=1u l=77u b=0 m=1
xclp    l3p 0 cap_cmim w=25.8u l=25.8u
xcln    l3n 0 cap_cmim w=25.8u l=25.8u
}]
set harness_copy [file join [bench::told DIR] gmloops_harness.spice]
set handle [open $harness_copy w]
puts $handle $harness
close $handle

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

# Probe, its loop, its zero-volt source, the node that it returns to, and
# the right-half-plane poles of the opened loop. With its CMFB opened the
# cell's output common mode runs away (a kicked transient of the opened loop
# leaves for a rail), so that loop counts one.
set loops {
    p   follower  v.xdut.vprobe_p  xdut.gp  0
    n   follower  v.xdut.vprobe_n  xdut.gn  0
    cm  cmfb      vprobe_cm        cmout    1
}

set vtunes [list 0 [bench::vdd]]
set decks {}
foreach vtune $vtunes {
    lappend decks [list "\n.param vtune_set=$vtune\nvvdd    VDD  0 dc {vdd}\n" [list [list {} {p n cm}]]]
}
set margins {}
foreach vtune $vtunes results [bench::loop_margins gmloops $loops $decks $harness_copy] {
    foreach {probe loop source node unstable} $loops {
        set result [dict get $results $probe]
        set margin [dict get $result margin]
        bench::note [format "loop %-2s (%s) VTUNE %.2f V: margin %6.1f deg at %8.2f MHz" \
            $probe $loop $vtune $margin [expr {[dict get $result frequency] / 1e6}]]
        lappend margins $margin
    }
}
bench::figure pm_min_deg [measure::least $margins]
