# ----------------------------------------------------------------------------
# gm.tcl
# Transconductor cell: three blocks and their wiring
# ----------------------------------------------------------------------------
# Run by Magic in batch with the kit's magicrc, in a scratch folder; writes
# the GDS named by GM_GDS (default gm.gds in that folder).

set here [file dirname [file normalize [info script]]]
foreach part {draw gm_core gm_low gm_out} {
    source [file join $here $part.tcl]
}

# ----------------------------------------------------------------------------
# Floor plan
# ----------------------------------------------------------------------------
# The blocks are stacked on one centre line: output and CMFB at the bottom,
# the level shifts and sinks in the middle, the core on top. Two channels
# between them carry the Metal4 tracks; Metal5 drops run over the blocks,
# clear of gm_low's MIM columns and gm_out's sensing caps.

namespace eval gm {
    variable centre 92.0
    variable origin [dict create \
        out  [list [expr {92.0 - 92.0}]  0.0] \
        low  [list [expr {92.0 - 74.6}] 95.0] \
        core [list [expr {92.0 - 83.0}] 168.0]]

    # Port pads of each block, in its own coordinates
    variable pads [dict create \
        out  {OUTP {12.3 83.25} VCMREF {86.3 83.25} VBP {91.2 83.25} OUTN {171.7 83.25}
              vtp {178.6 83.25} vcl {180.5 83.25} vcq {188.9 83.25}} \
        low  {gp {12.4 58.8} d1p {24.0 58.8} OUTN {47.9 58.8} OUTP {101.3 58.8}
              d1n {125.2 58.8} gn {136.8 58.8} VBSH {73.6 3.6} VBP {75.6 3.6}} \
        core {OUTN {21 3.6} gp {41 3.6} d1p {76 3.6} vtp {81 3.6} vcl {83 3.6}
              vcq {85 3.6} d1n {90 3.6} gn {125 3.6} OUTP {145 3.6}
              INP {75 49.2} VTUNE {83 49.2} INN {91 49.2}}]

    # Supply rails of each block: VSS and VDD centre lines
    variable rails [dict create out {1.25 80.75} low {1.25 61.25} core {1.2 51.6}]
}

# A block's pad in the cell's coordinates
proc gm::pad {block net} {
    variable origin
    variable pads
    lassign [dict get $origin $block] dx dy
    lassign [dict get $pads $block $net] x y
    return [list [expr {$x + $dx}] [expr {$y + $dy}]]
}

proc gm::rail {block supply} {
    variable origin
    variable rails
    lassign [dict get $rails $block] vss vdd
    return [expr {[lindex [dict get $origin $block] 1] + ($supply eq "VDD" ? $vdd : $vss)}]
}

# Metal5 drop from a block's pad to a Metal4 track at y, then the track to x
proc gm::drop {block net y} {
    lassign [gm::pad $block $net] x yp
    draw::wire metal5 0.4 $x $yp $x $y
    draw::via 4 $x $yp
    draw::via 4 $x $y
    return $x
}

proc gm::track {y x1 x2} {
    draw::wire metal4 0.5 [expr {min($x1, $x2) - 0.25}] $y [expr {max($x1, $x2) + 0.25}] $y
}

# ----------------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------------

gm_core
gm_low
gm_out

magic::load gm -force
foreach block {out low core} {
    lassign [dict get $gm::origin $block] x y
    magic::box values ${x}um ${y}um ${x}um ${y}um
    magic::getcell gm_$block child 0 0 parent ${x}um ${y}um
}

# Channel A, between gm_out and gm_low: net, track, then its block pads
foreach {net y ends} {
    VBP   85.5  {out low}
    OUTP  87.0  {out low}
    OUTN  88.5  {out low}
    vtp   90.0  {out core}
    vcl   91.5  {out core}
    vcq   93.0  {out core}
} {
    set xs {}
    foreach block $ends {
        lappend xs [gm::drop $block $net $y]
    }
    gm::track $y {*}$xs
}

# Channel B, between gm_low and gm_core
foreach {net y} {
    gp    158.5
    gn    160.0
    d1p   161.5
    d1n   163.0
    OUTN  164.5
    OUTP  166.0
} {
    gm::track $y [gm::drop low $net $y] [gm::drop core $net $y]
}

# Supplies: one Metal5 strap each, with a via on every rail of its net
foreach {net x blocks} {VDD 57.0 {out low core} VSS 127.0 {out low core}} {
    set ys [lmap block $blocks {gm::rail $block $net}]
    draw::wire metal5 2.0 $x [tcl::mathfunc::min {*}$ys] $x [tcl::mathfunc::max {*}$ys]
    foreach y $ys {
        foreach dx {-0.5 0.5} {
            draw::via 4 [expr {$x + $dx}] $y
        }
    }
    draw::label $net metal5 $x [expr {[lindex $ys 0] + 1.5}] port
}

# Ports
foreach {block net} {core INP core INN core VTUNE out VCMREF low VBSH} {
    lassign [gm::pad $block $net] x y
    draw::via 4 $x $y
    draw::rect metal5 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
    draw::label $net metal5 $x [expr {$y + 0.3}] port
}
foreach {net y x} {VBP 85.5 92.0 OUTP 87.0 40.0 OUTN 88.5 100.0} {
    draw::label $net metal4 $x $y port
}

# VBN and VCP reach the cell for the filter's wiring but drive nothing in it
foreach {net x} {VBN 2.0 VCP 4.0} {
    draw::rect metal5 [expr {$x - 0.5}] 85.0 [expr {$x + 0.5}] 86.0
    draw::label $net metal5 $x 85.5 port
}

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

set target [expr {[info exists env(GM_GDS)] ? $env(GM_GDS) : "gm.gds"}]
magic::select top cell
puts "gm: [magic::box values]"
magic::gds write $target
quit -noprompt
