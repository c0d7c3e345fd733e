# ----------------------------------------------------------------------------
# gm_low.tcl
# Level shift, sinks, output pull-downs and bias of gm
# ----------------------------------------------------------------------------

namespace eval low {
    variable centre 74.6
    variable width  149.2
    variable height 62.5
    variable side   1
    variable blocks {}
}

# ----------------------------------------------------------------------------
# Mirrored drawing
# ----------------------------------------------------------------------------

# u is the distance from the centre line, outward on either half
proc low::x {u} {
    variable centre
    variable side
    return [expr {$centre + $side * $u}]
}

proc low::vwire {layer u y1 y2 {width 0.3}} {
    draw::wire $layer $width [x $u] $y1 [x $u] $y2
}

proc low::hwire {layer u1 u2 y {width 0.3}} {
    draw::wire $layer $width [x $u1] $y [x $u2] $y
}

# Vias from metal FROM to metal TO. Pads that no wire joins are grown to
# 0.4 um square to meet the minimum metal area.
proc low::stack {from to u y} {
    draw::stack $from $to [x $u] $y
    for {set n $from} {$n <= $to} {incr n} {
        draw::rect metal$n [expr {[x $u] - 0.2}] [expr {$y - 0.2}] \
            [expr {[x $u] + 0.2}] [expr {$y + 0.2}]
    }
}

proc low::via {n u y} {
    stack $n [expr {$n + 1}] $u $y
}

# Metal3 riser with a via2 at each end
proc low::riser {u y1 y2} {
    vwire metal3 $u $y1 $y2
    via 2 $u $y1
    via 2 $u $y2
}

proc low::mos {name type u y w l nf} {
    return [draw::mos $name sg13_hv_$type [x $u] $y $w $l $nf]
}

# An rppd of N segments in series. Segment 0 is the innermost and its free
# end is at END (top or bottom). Returns the terminals a (segment 0) and b
# as {u y} and the guard ring centre line as {u1 y1 u2 y2}.
proc low::res {name u y w l n end} {
    variable blocks
    draw::place $name rppd [x $u] $y w $w l $l nx $n bar 0
    set pitch [expr {$w + 0.48}]
    set half  [expr {($n - 1) * $pitch / 2.0}]
    set level [dict create top [expr {$y + $l / 2.0 + 0.24}] \
        bottom [expr {$y - $l / 2.0 - 0.24}]]
    set other [expr {$end eq "top" ? "bottom" : "top"}]

    # Series links
    for {set k 0} {$k < $n - 1} {incr k} {
        set u1 [expr {$u - $half + $k * $pitch}]
        set y1 [dict get $level [expr {$k % 2 ? $end : $other}]]
        hwire metal1 $u1 [expr {$u1 + $pitch}] $y1 0.29
    }

    # EXTBlock over the poly, which Magic does not write for rppd
    set bx [expr {$half + $w / 2.0 + 0.18}]
    set by [expr {$l / 2.0 + 0.61}]
    set x1 [x [expr {$u - $bx}]]
    set x2 [x [expr {$u + $bx}]]
    foreach value [list [expr {min($x1, $x2)}] [expr {$y - $by}] \
                        [expr {max($x1, $x2)}] [expr {$y + $by}]] {
        lappend blocks [format %.3f $value]
    }

    set last  [expr {$n % 2 ? $other : $end}]
    set ringu [expr {$half + $w / 2.0 + 0.56}]
    set ringy [expr {$l / 2.0 + 0.99}]
    return [dict create \
        a    [list [expr {$u - $half}] [dict get $level $end]] \
        b    [list [expr {$u + $half}] [dict get $level $last]] \
        ring [list [expr {$u - $ringu}] [expr {$y - $ringy}] \
                   [expr {$u + $ringu}] [expr {$y + $ringy}]]]
}

# ----------------------------------------------------------------------------
# One half: sinks, level shift, its feeds and the output pull-down
# ----------------------------------------------------------------------------

proc low::half {s tag gate drain out sink shift load feed} {
    variable side
    set side $s

    # Placement     name          u      y     w    l      nf or n
    res             RB$tag        34.67  12.0  7    12.25  2 top
    res             RBS$tag       19.07  12.0  2.5  14     4 top
    res             RL$tag        13.1   52.5  1    7.6    3 bottom
    res             RSB$tag       19.6   52.5  1    7.6    3 bottom
    res             RLS$tag       36.6   49.5  1    13     6 top
    mos             MBA$tag nmos  34.5   26.0  5    1      20
    mos             MBB$tag nmos  34.5   35.4  5    1      20
    mos             MBS$tag nmos  14.6   35.4  5    1      5
    mos             ML$tag  pmos  12.5   44.0  2    0.5    2
    mos             MSB$tag pmos  19.0   44.0  2    0.5    2
    mos             MLC$tag pmos  26.7   46.0  4.5  0.4    6
    draw::place C$tag cap_cmim [x 62.2] 27.4 w 22.6 l 22.6 ny 2

    # Sink degeneration
    foreach u {29.0 32.9} {
        riser $u 18.365 33.35
        via 2 $u 23.95
    }
    riser 14.6 19.24 33.35

    # Resistor ends to VSS
    foreach {u y} {38.41 18.365 23.54 19.24} {
        vwire metal3 $u 1.25 $y 0.5
        via 2 $u $y
        stack 3 4 $u 1.25
    }

    # Sink drains
    hwire metal2 14.6 22.0 37.45
    foreach y {28.05 37.45 56.24} {
        stack 2 4 50.6 $y
    }
    hwire metal2 47.0 50.6 28.05
    hwire metal2 47.0 50.6 37.45
    hwire metal2 40.3 50.6 56.24
    vwire metal4 50.6 28.05 58.8 0.5
    foreach y {30 35 40 45 50} {via 4 50.6 $y}

    # Sink gates
    riser 21.6 28.72 38.12
    via 2 21.6 30.7
    riser 14.6 38.12 39.1

    # Feeds from VDD
    foreach {u track} {12.5 39.7 19.0 40.3} {
        riser [expr {$u - 0.88}] 43.45 48.46
        riser $u 44.55 58.3
        hwire metal2 $u [expr {$u + 1.15}] 45.22
        riser [expr {$u + 1.0}] $track 45.22
        set ring [expr {$u + 1.2}]
        set top  [expr {$u + 2.08}]
        stack 1 3 $ring 45.97
        vwire metal3 $ring 45.97 61.25
        stack 3 4 $ring 61.25
        vwire metal3 $top 56.54 61.25
        via 2 $top 56.54
        stack 3 4 $top 61.25
    }

    # Output pull-down
    stack 2 4 26.7 44.2
    vwire metal4 26.7 1.25 44.2 1.0
    vwire metal3 26.7 47.8 58.8
    via 2 26.7 47.8
    stack 1 3 26.7 49.22
    stack 3 4 26.7 58.8
    riser 25.2 48.47 58.3

    # Level shift and its caps
    riser 32.9 56.24 58.3
    hwire metal2 12.5 62.2 58.3 0.4
    stack 2 4 62.2 58.3
    # The top plate comes down through TopVia1 beside the bottom plate's tab
    draw::rect metal6 [x 61.38] 50.7 [x 63.02] 54.3
    draw::rect via5   [x 61.89] 53.09 [x 62.51] 53.71
    draw::rect metal5 [x 61.7] 52.9 [x 62.7] 53.9
    via 4 62.2 53.4
    vwire metal4 62.2 53.4 58.8 0.5

    # Guard rings to VSS
    foreach {u1 y1 u2 y2} {
        25.35 12.0   26.87 12.0
        34.67 19.115 34.67 22.53
        46.0  29.47  46.0  31.93
        18.56 35.4   20.19 35.4
        40.0  38.87  40.0  42.01
        15.64 52.5   17.06 52.5
        9.24  52.5   10.56 52.5
    } {
        draw::wire metal1 0.3 [x $u1] $y1 [x $u2] $y2
    }
    foreach {u y} {19.07 4.01 34.67 4.885} {
        stack 1 2 $u $y
        vwire metal2 $u 1.25 $y
        stack 2 4 $u 1.25
    }

    # Pads and net names
    foreach {name u} [list $out 26.7 $drain 50.6 $gate 62.2] {
        draw::rect metal4 [expr {[x $u] - 0.6}] 58.2 [expr {[x $u] + 0.6}] 59.4
        draw::label $name metal4 [x $u] 58.8 port
    }
    foreach {name u y} [list $sink 29.0 20.0 $shift 14.6 25.0 \
                            $load 11.62 46.0 $feed 18.12 46.0] {
        draw::label $name metal3 [x $u] $y
    }
}

# ----------------------------------------------------------------------------
# One bias chain on the centre line: resistor, pmos, nmos diode, resistor
# ----------------------------------------------------------------------------

proc low::chain {s names ltop wp lbottom gate_track out_track top bottom} {
    variable side
    set side $s
    lassign $names rtop pmos nmos rbottom

    # Placement                 u     y     w    l         n
    set rt [res   $rtop         5.22  49.5  1    $ltop     5 top]
    set rb [res   $rbottom      4.9   12.0  1    $lbottom  5 top]
    set mp [mos   $pmos pmos    7.74  35.4  $wp  0.5       1]
    mos           $nmos nmos    4.9   26.0  5    1         2

    # Bottom resistor
    set ya [lindex [dict get $rb a] 1]
    set yb [lindex [dict get $rb b] 1]
    lassign [dict get $rb ring] -> ybottom -> ytop
    vwire metal2 7.86 1.25 $yb
    stack 2 4 7.86 1.25
    stack 1 2 4.9 $ybottom
    vwire metal2 4.9 1.25 $ybottom
    stack 2 4 4.9 1.25
    vwire metal2 1.94 $ya 23.95
    hwire metal2 1.94 3.8 23.95
    draw::label $bottom metal2 [x 1.94] 21.0
    draw::wire metal1 0.3 [x 4.9] $ytop [x 4.9] 22.53

    # Diode
    riser 4.9 28.05 $out_track
    via 2 4.9 28.72

    # Feed, whose single finger has its source on the outer column
    set source [expr {$s < 0 ? "even" : "odd"}]
    set drain  [expr {$s < 0 ? "odd" : "even"}]
    set ys [lindex [dict get $mp $source] 2]
    set yd [lindex [dict get $mp $drain] 2]
    set yg [lindex [dict get $mp gate] 2]
    set yt [lindex [dict get $rt b] 1]
    riser 8.18 $ys $yt
    draw::label $top metal3 [x 8.18] 41.0
    riser 7.3 $yd $out_track
    hwire metal2 7.74 6.35 $yg
    riser 6.5 $yg $gate_track
    stack 1 2 8.69 34.2
    hwire metal2 8.69 9.4 34.2
    via 2 9.4 34.2
    vwire metal3 9.4 34.2 61.25
    stack 3 4 9.4 61.25

    # Top resistor to VDD, its ring to the diode's
    set ya [lindex [dict get $rt a] 1]
    vwire metal3 2.26 $ya 61.25
    via 2 2.26 $ya
    stack 3 4 2.26 61.25
    set ybottom [lindex [dict get $rt ring] 1]
    draw::wire metal1 0.3 [x 3.3] $ybottom [x 3.3] 29.47
}

# ----------------------------------------------------------------------------
# Block
# ----------------------------------------------------------------------------

proc gm_low {} {
    set centre $low::centre
    set width  $low::width
    set height $low::height
    load gm_low -force
    set low::blocks {}

    # Halves and bias chains
    low::half  -1 P gp d1p OUTN sbp sbsp slp ssbp
    low::half   1 N gn d1n OUTP sbn sbsn sln ssbn
    low::chain -1 {RLQ MLQ MSH RSH} 11.4  1.6  11.2 39.7 39.1 slq ssh
    low::chain  1 {RBQ MBQ MBO RBO} 11.06 1.67 14   40.3 30.7 sbq sbo

    # Shared gate tracks
    foreach {name y reach} {vbb 30.7 21.6 shq 39.1 14.6 VBSH 39.7 13.5 VBP 40.3 20.0} {
        draw::wire metal2 0.3 [expr {$centre - $reach}] $y [expr {$centre + $reach}] $y
        if {$name in {vbb shq}} {
            draw::label $name metal2 [expr {$centre - 11.0}] $y
        }
    }

    # Bias pads
    set low::side 1
    foreach {name dx y} {VBSH -1.0 39.7 VBP 1.0 40.3} {
        set x [expr {$centre + $dx}]
        low::stack 2 4 $dx $y
        draw::wire metal4 0.5 $x 3.6 $x $y
        draw::rect metal4 [expr {$x - 0.6}] 3.0 [expr {$x + 0.6}] 4.2
        draw::label $name metal4 $x 3.6 port
    }

    # Supply rails
    draw::rect metal4 0 0 $width 2.5
    draw::rect metal4 0 [expr {$height - 2.5}] $width $height
    draw::label VSS metal4 [expr {$width / 2.0}] 1.25 port
    draw::label VDD metal4 [expr {$width / 2.0}] [expr {$height - 1.25}] port

    # Magic writes no EXTBlock for rppd, so it goes in as a mask hint, which
    # the .mag keeps and the GDS writer paints
    set units [units]
    units microns
    property MASKHINTS_EXTBLOCK {*}$low::blocks
    units {*}$units
}
