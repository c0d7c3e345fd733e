# ----------------------------------------------------------------------------
# stab.tcl
# Phase margin of the follower and CMFB loops
# ----------------------------------------------------------------------------

source [file join [file dirname [file dirname [file normalize [info script]]]] tcl bench.tcl]
bench::anchor

# ----------------------------------------------------------------------------
# Probes in a copy of the netlist
# ----------------------------------------------------------------------------
# Every probe is a zero-volt source with a current source beside it, so an
# idle probe leaves its loop closed. Each gm, gmbuf and the bias replica
# carry a follower probe, and each node's cells share one CMFB probe.


set handle [open [bench::told NETLIST]]
set cells [read $handle]
close $handle

# gm with a follower probe at M2P's gate and its CMFB input on a port
set gm [netlist::regate [netlist::subcircuit $cells gm] gp xp gp_loop]
set gm [netlist::regate $gm cms tail cmsin]
set gm [netlist::rename $gm gm gm_stab "cmsin cms params: pv_f=0 pi_f=0"]
set gm [string map [list "\n.ends gm_stab" "\n[netlist::probe f gp_loop gp]\n.ends gm_stab"] $gm]

set buffer [netlist::regate [netlist::subcircuit $cells gmbuf] gp xp gp_loop]
set buffer [netlist::regate $buffer cms tail cmsin]
set buffer [netlist::rename $buffer gmbuf gmbuf_stab "cmsin cms params: pv_f=0 pi_f=0"]
set buffer [string map [list "\n.ends gmbuf_stab" "\n[netlist::probe f gp_loop gp]\n.ends gmbuf_stab"] $buffer]

set bias [netlist::regate [netlist::subcircuit $cells bias] gr xr gr_loop]
set bias [netlist::rename $bias bias bias_stab "params: pv_f=0 pi_f=0"]
set bias [string map [list "\n.ends bias_stab" "\n[netlist::probe f gr_loop gr]\n.ends bias_stab"] $bias]

# The filter with the probed cells
set handle [open [file join $bench::root spice rangmc.spice]]
set filter [read $handle]
close $handle
set nodes {xg1 v1 xg2 v1 xg3a v2 xg3b v2 xg4 v2 xg6a v2 xg6b v2 xg5a v3 xg5b v3}
set lines {}
foreach line [split $filter \n] {
    set words [regexp -all -inline {\S+} $line]
    set instance [string tolower [lindex $words 0]]
    if {[dict exists $nodes $instance]} {
        set node [dict get $nodes $instance]
        set line [regsub {\s+gm\s*$} $line " cmin_$node cmout_$node gm_stab"]
    } elseif {$instance eq "xbuf"} {
        set line [regsub {\s+gmbuf\s*$} $line { cmin_out cmout_out gmbuf_stab}]
    } elseif {$instance eq "xbias"} {
        set line [regsub {\s+bias\s*$} $line { bias_stab}]
    } elseif {[string match -nocase ".ends*" $line]} {
        foreach node {v1 v2 v3 out} {
            lappend lines [netlist::probe $node cmin_$node cmout_$node]
        }
    }
    lappend lines $line
}
set filter [join $lines \n]
foreach cell {gm_stab gmbuf_stab bias_stab} {
    if {[string first $cell $filter] < 0} {
        return -code error "the filter copy does not use $cell"
    }
}

set copy [file join [bench::told DIR] stab_netlist.spice]
set handle [open $copy w]
puts $handle "* Stability copy of the rangmc netlist, written by stab.tcl"
puts $handle $gm\n$buffer\n$bias\n$filter
close $handle

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

# The harness's filter is swapped for the copy with the probes.
set handle [open [file join $bench::root benches harness.spice]]
set harness [read $handle]
close $handle
if {![regsub {\.include \S*rangmc\.spice} $harness ".include $copy" harness]} {
    return -code error "harness.spice no longer includes rangmc.spice"
}
set harness_copy [file join [bench::told DIR] stab_harness.spice]
set handle [open $harness_copy w]
puts $handle $harness
close $handle

# Probe, its loop, its zero-volt source, its return node, and the
# right-half-plane poles of the opened loop. A gm node's common mode runs
# away with its CMFB opened (benches/gmloops.tcl), so those loops count one.
#
# Each distinct loop is opened once. G3a and G3b, G5a and G5b, and G6a and
# G6b are identical cells with the same inputs on the same node, so the
# first of each pair stands for both. The other gm cells differ in the node
# that drives them or the node that they drive.
set probes {
    g1      follower  v.xdut.xg1.vprobe_f   xdut.xg1.gp       0
    g2      follower  v.xdut.xg2.vprobe_f   xdut.xg2.gp       0
    g3      follower  v.xdut.xg3a.vprobe_f  xdut.xg3a.gp      0
    g4      follower  v.xdut.xg4.vprobe_f   xdut.xg4.gp       0
    g5      follower  v.xdut.xg5a.vprobe_f  xdut.xg5a.gp      0
    g6      follower  v.xdut.xg6a.vprobe_f  xdut.xg6a.gp      0
    buf     follower  v.xdut.xbuf.vprobe_f  xdut.xbuf.gp      0
    replica follower  v.xdut.xbias.vprobe_f xdut.xbias.gr     0
    v1      cmfb      v.xdut.vprobe_v1      xdut.cmout_v1     1
    v2      cmfb      v.xdut.vprobe_v2      xdut.cmout_v2     1
    v3      cmfb      v.xdut.vprobe_v3      xdut.cmout_v3     1
    out     cmfb      v.xdut.vprobe_out     xdut.cmout_out    0
}

# Supplies and inputs of one run
proc sources {vtune cvcm} {
    return [string map [list @VTUNE@ $vtune @CVCM@ $cvcm] {
.param vtune_set=@VTUNE@
vvdd    VDD  0 dc {vdd}
vtest   TEST 0 dc 0
vinp    srcp cm dc 0
vinn    srcn cm dc 0
cvcm    VCM  0 @CVCM@
}]
}

# VTUNE reaches the gm cells' loops, which are opened at both of its ends.
# gmbuf's tuning gate is tied off and the replica sits in bias, so the
# buffer's two loops and the replica's are opened once, at VTUNE = 0 V, where
# the buffer's follower margin was the lower in the last whole run. The
# replica drives the VCM pin, which is loaded with nothing and with 100 nF,
# the ends of its range. All of it is one deck, which sets VTUNE and the VCM
# load with alter between its phases, so the netlist is read once.
set phases [list \
    0            1e-18 {} \
        {g1 g2 g3 g4 g5 g6 v1 v2 v3 buf out replica} \
    [bench::vdd] 1e-18 [list "alter @vtune\[dc\] = [bench::vdd]"] \
        {g1 g2 g3 g4 g5 g6 v1 v2 v3} \
    0            100n  [list "alter @vtune\[dc\] = 0" "alter @cvcm\[capacitance\] = 100n"] \
        replica]

set kinds [dict create]
foreach {name loop source node unstable} $probes {
    dict set kinds $name $loop
}
set steps {}
foreach {vtune cvcm commands opened} $phases {
    lappend steps [list $commands $opened]
}
set worst {follower {} cmfb {}}
foreach {vtune cvcm commands opened} $phases results \
        [bench::loop_margins stab $probes [list [list [sources 0 1e-18] $steps]] $harness_copy] {
    foreach probe $opened {
        set loop [dict get $kinds $probe]
        set result [dict get $results $probe]
        set margin [dict get $result margin]
        bench::note [format "loop %-8s VTUNE %.2f V, VCM load %-6s margin %6.1f deg at %8.2f MHz" \
            $probe $vtune $cvcm $margin [expr {[dict get $result frequency] / 1e6}]]
        dict lappend worst $loop $margin
    }
}
bench::figure pm_follower_deg [measure::least [dict get $worst follower]]
bench::figure pm_cmfb_deg [measure::least [dict get $worst cmfb]]
