# ============================================================================
# netlist.test
# Tests of the netlist copies, probes and finger joining
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root tcl netlist.tcl]

proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}
set fingers [slurp [file join $cases netlist_fingers.spice]]

# ============================================================================
# Loops
# ============================================================================

test regate-1.1 {every finger on the gate and channel is moved} -body {
    set block [netlist::regate [netlist::subcircuit $fingers cell] INP xp probe]
    regexp -all -line {^X\d \S+ probe } $block
} -result 3

test regate-1.2 {a device on the same gate but another channel stays} -body {
    set block [netlist::regate [netlist::subcircuit $fingers cell] gp xp probe]
    list [regexp -all -line {^X\d \S+ probe } $block] [regexp -all -line {^X\d \S+ INP } $block]
} -result {1 3}

test regate-1.3 {no device on the nets fails} -body {
    netlist::regate [netlist::subcircuit $fingers cell] gp d1p probe
} -returnCodes error -match glob -result {*no MOS*}

test subcircuit-1.1 {a missing subcircuit fails} -body {
    netlist::subcircuit $fingers gm
} -returnCodes error -match glob -result {*no subcircuit gm*}

# ============================================================================
# Probes
# ============================================================================

test probes-1.1 {a save line saves every finger} -body {
    netlist::probes {save @n.xa.xm1p.nsg13_hv_pmos[vds]} $fingers cell xa {m1p {INP d1p}}
} -result {save @n.xa.x0.nsg13_hv_pmos[vds] @n.xa.x1.nsg13_hv_pmos[vds] @n.xa.x2.nsg13_hv_pmos[vds]}

test probes-1.2 {a current is summed over the fingers, turned ones too} -body {
    netlist::probes {let i = @n.xa.xm1p.nsg13_hv_pmos[ids]} $fingers cell xa {m1p {INP d1p}}
} -result {let i = (@n.xa.x0.nsg13_hv_pmos[ids] + @n.xa.x1.nsg13_hv_pmos[ids] + @n.xa.x2.nsg13_hv_pmos[ids])}

test probes-1.3 {a device that no finger matches fails} -body {
    netlist::probes {let v = @n.xa.xm1p.nsg13_hv_pmos[vds]} $fingers cell xa {m1p {gp d1p}}
} -returnCodes error -match glob -result {*no MOS*}

test probes-1.4 {probes of other instances are left alone} -body {
    netlist::probes {let v = @n.xb.xm1p.nsg13_hv_pmos[vds]} $fingers cell xa {m1p {INP d1p}}
} -result {let v = @n.xb.xm1p.nsg13_hv_pmos[vds]}

test probes-1.5 {another value is read from the first finger} -body {
    netlist::probes {let v = @n.xa.xm1p.nsg13_hv_pmos[vds]} $fingers cell xa {m1p {INP xp}}
} -result {let v = @n.xa.x0.nsg13_hv_pmos[vds]}

# ============================================================================
# Fingers
# ============================================================================

test merge-1.1 {fingers join with widths and junctions summed} -body {
    set text [netlist::merge $fingers]
    lsearch -inline -regexp [split $text \n] {^X0 }
} -result {X0 d1p INP xp xp sg13_hv_pmos w=15u l=0.5u ng=3 as=11p ad=10p ps=44u pd=40u pre_layout=0}

test merge-1.2 {other devices and capacitors are kept} -body {
    set lines [split [netlist::merge $fingers] \n]
    list [llength [lsearch -all -regexp $lines {^X}]] [llength [lsearch -all -regexp $lines {^Cw0 }]]
} -result {3 1}

test merge-1.3 {an unreadable parameter fails} -body {
    netlist::merge "X0 d g s b sg13_hv_nmos w=5u l=1u as:3"
} -returnCodes error -match glob -result {*unreadable parameter*}

test merge-1.4 {a garbled width fails} -body {
    netlist::merge "X0 d g s b sg13_hv_nmos w=5q l=1u"
} -returnCodes error -match glob -result {*not a number*}

# ============================================================================
# Nodes
# ============================================================================

set reduceCase [slurp [file join $cases netlist_reduce.spice]]

proc capacitor {text a b} {
    foreach line [split $text \n] {
        if {[regexp {^C\S* (\S+) (\S+) (\S+)$} $line -> x y farads]
                && [lsort [list $x $y]] eq [lsort [list $a $b]]} {
            return $farads
        }
    }
    return none
}

test reduce-1.1 {a chain becomes one segment of the summed length} -body {
    lsearch -inline -regexp [split [netlist::reduce $reduceCase cell] \n] {rppd}
} -result {X1 A B VSS rppd l=4u w=1u}

# j1 lies 1/4 of the way from A and j2 halfway: B gets 4 x 1/4 + 2 x 1/2 =
# 2 fF; A gets 4 x 3/4 + 2 x 1/2 = 4 fF, plus its own 1 fF and the piece's
# 3 x 6 / 9 = 2 fF to VSS
test reduce-1.2 {a joint's capacitors are shared by its place along the chain} -body {
    set text [netlist::reduce $reduceCase cell]
    list [format %.3g [capacitor $text B VSS]] [format %.3g [capacitor $text A VSS]]
} -result {2e-15 7e-15}

test reduce-1.3 {a piece that only capacitors touch is taken out} -body {
    llength [lsearch -all -regexp [split [netlist::reduce $reduceCase cell] \n] {^[CR].*piece}]
} -result 0

test reduce-1.4 {a node kept by name stays} -body {
    lsearch -all -inline -regexp [split [netlist::reduce $reduceCase cell {j2}] \n] {rppd}
} -result {{X1 A j2 VSS rppd l=2u w=1u} {X3 j2 B VSS rppd l=2u w=1u}}

test reduce-1.5 {a garbled capacitor fails} -body {
    netlist::reduce ".subckt cell A VSS\nCw0 A VSS\n.ends cell" cell
} -returnCodes error -match glob -result {*unreadable capacitor*}

test reduce-1.6 {a missing subcircuit fails} -body {
    netlist::reduce $reduceCase gm
} -returnCodes error -match glob -result {*no whole subcircuit gm*}

cleanupTests
