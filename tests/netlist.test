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
set coreCase   [slurp [file join $cases netlist_core.spice]]
set contacts   {rppd 35e-6}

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
    lsearch -inline -regexp [split [netlist::reduce $reduceCase cell $contacts] \n] {rppd}
} -result {X1 A B VSS rppd l=4u w=1u rzspec=0.000105}

# j1 lies 1/4 of the way from A and j2 halfway: B gets 4 x 1/4 + 2 x 1/2 =
# 2 fF; A gets 4 x 3/4 + 2 x 1/2 = 4 fF, plus its own 1 fF and the piece's
# 3 x 6 / 9 = 2 fF to VSS
test reduce-1.2 {a joint's capacitors are shared by its place along the chain} -body {
    set text [netlist::reduce $reduceCase cell $contacts]
    list [format %.3g [capacitor $text B VSS]] [format %.3g [capacitor $text A VSS]]
} -result {2e-15 7e-15}

test reduce-1.3 {a piece that only capacitors touch is taken out} -body {
    llength [lsearch -all -regexp [split [netlist::reduce $reduceCase cell $contacts] \n] {^[CR].*piece}]
} -result 0

test reduce-1.4 {a node kept by name stays} -body {
    lsearch -all -inline -regexp [split [netlist::reduce $reduceCase cell $contacts {j2}] \n] {rppd}
} -result {{X1 A j2 VSS rppd l=2u w=1u rzspec=7e-05} {X3 j2 B VSS rppd l=2u w=1u}}

test reduce-1.5 {a garbled capacitor fails} -body {
    netlist::reduce ".subckt cell A VSS\nCw0 A VSS\n.ends cell" cell $contacts
} -returnCodes error -match glob -result {*unreadable capacitor*}

test reduce-1.6 {a missing subcircuit fails} -body {
    netlist::reduce $reduceCase gm $contacts
} -returnCodes error -match glob -result {*no whole subcircuit gm*}

# ============================================================================
# Resistor heads
# ============================================================================
# The kit's rppd (IHP SG13G2 ngspice resistor models, subcircuit rppd and its
# model res_rppd) is a body rsh l / weff, with weff = w + 0.006 um in the
# subcircuit and xw = 0.006 um more in the model, and a head rzspec / w at each
# end. The body follows tc1 = 170e-6 and tc2 = 0.4e-6, the heads tc1rc =
# -950e-6, and rsh is 260, 234 and 286 Ohm in the resistor corner library's
# sections res_typ, res_bcs and res_wcs.

proc rppdOhms {line rsh celsius} {
    set params [dict create rzspec 35e-6]
    foreach word [lrange [regexp -all -inline {\S+} $line] 5 end] {
        regexp {^(\w+)=(\S+)$} $word -> key value
        dict set params $key [netlist::value $value]
    }
    set rise [expr {$celsius - 27.0}]
    set body [expr {$rsh * [dict get $params l] / ([dict get $params w] + 0.012e-6)
        * (1 + 170e-6 * $rise + 0.4e-6 * $rise * $rise)}]
    set heads [expr {2 * [dict get $params rzspec] / [dict get $params w] * (1 - 950e-6 * $rise)}]
    return [expr {$body + $heads}]
}

proc seriesOhms {text rsh celsius} {
    set sum 0.0
    foreach line [lsearch -all -inline -regexp [split $text \n] {^X.* rppd }] {
        set sum [expr {$sum + [rppdOhms $line $rsh $celsius]}]
    }
    return $sum
}

# Four segments: 4 x 260 x 4.6 / 1.012 + 8 x 35 = 5007.3 Ohm, which ngspice
# also gives for the kit's rppd; one merged body with two heads gives 4797.3
test heads-1.1 {the merged core keeps the drawn resistance at tt} -body {
    set text [netlist::reduce $coreCase core $contacts]
    list [llength [lsearch -all -regexp [split $text \n] {^X.* rppd }]] \
        [format %.1f [seriesOhms $text 260 27]] [format %.1f [seriesOhms $coreCase 260 27]]
} -result {1 5007.3 5007.3}

test heads-1.2 {the merged core follows its segments at every corner and temperature} -body {
    set text [netlist::reduce $coreCase core $contacts]
    set worst 0.0
    foreach rsh {234 260 286} {
        foreach celsius {-40 27 125} {
            set error [expr {abs([seriesOhms $text $rsh $celsius] / [seriesOhms $coreCase $rsh $celsius] - 1)}]
            set worst [expr {max($worst, $error)}]
        }
    }
    expr {$worst < 1e-6}
} -result 1

test heads-1.3 {a segment with other parameters is not joined} -body {
    set text [string map {"X2 j1 j2 VSS rppd l=4.6u w=1u" "X2 j1 j2 VSS rppd l=4.6u w=1u m=2"} $coreCase]
    lsearch -all -inline -regexp [split [netlist::reduce $text core $contacts] \n] {^X.* rppd }
} -result {{X1 xp j1 VSS rppd l=4.6u w=1u} {X2 j1 j2 VSS rppd l=4.6u w=1u m=2} {X3 j2 xn VSS rppd l=9.2u w=1u rzspec=7e-05}}

test heads-1.4 {a chain of a model with no contact figure fails} -body {
    netlist::reduce $coreCase core {rhigh 80e-6}
} -returnCodes error -match glob -result {*no contact figure for rppd*}

test contacts-1.1 {the contact figure of each resistor is read} -body {
    dict map {model ohmMetres} [netlist::contacts [slurp [file join $cases netlist_resistors.lib]]] {
        format %.3g $ohmMetres
    }
} -result {rhigh 8e-05 rppd 3.5e-05}

test contacts-1.2 {a garbled figure fails} -body {
    netlist::contacts [string map {rzspec=35e-6 rzspec=35x-6} \
        [slurp [file join $cases netlist_resistors.lib]]]
} -returnCodes error -match glob -result {*unreadable rzspec "35x-6" of rppd*}

test contacts-1.3 {a library with no figure fails} -body {
    netlist::contacts ".subckt ptap1 1 2\nR1 1 2 R=262.8\n.ends ptap1"
} -returnCodes error -match glob -result {*no resistor subcircuit with rzspec*}

cleanupTests
