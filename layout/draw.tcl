# ----------------------------------------------------------------------------
# draw.tcl
# Placing, strapping and wiring the kit's device generators
# ----------------------------------------------------------------------------
# Coordinates are microns. Each device is one instance of the kit's own
# generator (sg13g2:: procedures, placed by magic::gencell), centred on the
# point given, with its guard ring. Its terminals are brought out as Metal2
# straps, whose places draw::mos returns.

namespace eval draw {
    variable gate_to_contact 0.19
    variable cut 0.20
    variable pad 0.30
}

# ----------------------------------------------------------------------------
# Shapes
# ----------------------------------------------------------------------------

proc draw::area {x1 y1 x2 y2} {
    magic::box values ${x1}um ${y1}um ${x2}um ${y2}um
}

proc draw::rect {layer x1 y1 x2 y2} {
    draw::area [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
        [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    magic::paint $layer
}

# Wire of WIDTH on LAYER from (x1,y1) to (x2,y2), horizontal or vertical
proc draw::wire {layer width x1 y1 x2 y2} {
    set h [expr {$width / 2.0}]
    if {$x1 == $x2} {
        draw::rect $layer [expr {$x1 - $h}] $y1 [expr {$x1 + $h}] $y2
    } elseif {$y1 == $y2} {
        draw::rect $layer $x1 [expr {$y1 - $h}] $x2 [expr {$y1 + $h}]
    } else {
        error "draw::wire: ($x1,$y1) to ($x2,$y2) is neither horizontal nor vertical"
    }
}

# One cut of viaN at (x,y) with 0.05 um of metal round it on both layers
proc draw::via {n x y} {
    variable cut
    variable pad
    set c [expr {$cut / 2.0}]
    set p [expr {$pad / 2.0}]
    draw::rect metal$n [expr {$x - $p}] [expr {$y - $p}] [expr {$x + $p}] [expr {$y + $p}]
    draw::rect metal[expr {$n + 1}] [expr {$x - $p}] [expr {$y - $p}] [expr {$x + $p}] [expr {$y + $p}]
    draw::rect via$n [expr {$x - $c}] [expr {$y - $c}] [expr {$x + $c}] [expr {$y + $c}]
}

# Vias from metal FROM up to metal TO at (x,y)
proc draw::stack {from to x y} {
    for {set n $from} {$n < $to} {incr n} {
        draw::via $n $x $y
    }
}

proc draw::label {name layer x y {port ""}} {
    draw::area $x $y $x $y
    magic::label $name c $layer
    if {$port ne ""} {
        magic::port make
    }
}

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

# Moves the instance NAME by (dx,dy)
proc draw::shift {name dx dy} {
    magic::select cell $name
    if {$dx != 0} {magic::move [expr {$dx > 0 ? "e" : "w"}] [expr {abs($dx)}]um}
    if {$dy != 0} {magic::move [expr {$dy > 0 ? "n" : "s"}] [expr {abs($dy)}]um}
    magic::select clear
}

# Generator TYPE as instance NAME centred on (cx,cy); returns its box
proc draw::place {name type cx cy args} {
    draw::area 0 0 0 0
    magic::gencell sg13g2::$type $name {*}$args
    magic::select cell $name
    lassign [magic::box values] x1 y1 x2 y2
    magic::select clear
    set dx [expr {$cx - ($x1 + $x2) / 2.0}]
    set dy [expr {$cy - ($y1 + $y2) / 2.0}]
    draw::shift $name $dx $dy
    return [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
}

# An sg13_hv MOS of NF fingers, each W by L, centred on (cx,cy), in its
# guard ring. The columns 0, 2, 4, ... are joined by a Metal2 strap in the
# lower part of the fingers and the others by one in the upper part. The
# gates are joined by the generator's Metal1 bars, with a via to a Metal2
# pad on the top bar over each finger. Returns a dict of
#   even, odd  {x1 x2 y}: the straps' ends and centre line
#   gate       {x1 x2 y}: the gate pads' span and centre line
#   ring       {x1 y1 x2 y2}: the centre line of the guard ring
#   box        the bounding box
proc draw::mos {name type cx cy w l nf} {
    variable gate_to_contact
    set box [draw::place $name $type $cx $cy w $w l $l nf $nf guard 1 \
        conn_gates 1 topc 1 botc 1 viasrc 0 viadrn 0 viagate 0 set_y_to_guard 0.6]
    set pitch [expr {$l + 2 * $gate_to_contact}]
    set x0 [expr {$cx - $nf * $pitch / 2.0}]
    set ye [expr {$cy - $w / 2.0 + 0.45}]
    set yo [expr {$cy + $w / 2.0 - 0.45}]
    set yg [expr {$cy + $w / 2.0 + 0.22}]

    # Source and drain straps
    for {set k 0} {$k <= $nf} {incr k} {
        set x [expr {$x0 + $k * $pitch}]
        set y [expr {$k % 2 ? $yo : $ye}]
        draw::rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
        draw::rect metal2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    }
    set xe2 [expr {$x0 + 2 * ($nf / 2) * $pitch}]
    set xo2 [expr {$x0 + (2 * (($nf - 1) / 2) + 1) * $pitch}]
    draw::wire metal2 0.3 [expr {$x0 - 0.15}] $ye [expr {$xe2 + 0.15}] $ye
    draw::wire metal2 0.3 [expr {$x0 + $pitch - 0.15}] $yo [expr {$xo2 + 0.15}] $yo

    # Gate pads, one a finger
    for {set k 0} {$k < $nf} {incr k} {
        set x [expr {$x0 + ($k + 0.5) * $pitch}]
        draw::rect metal1 [expr {$x - 0.145}] [expr {$yg - 0.105}] [expr {$x + 0.145}] [expr {$yg + 0.105}]
        draw::rect via1 [expr {$x - 0.1}] [expr {$yg - 0.1}] [expr {$x + 0.1}] [expr {$yg + 0.1}]
    }
    set xg1 [expr {$x0 + 0.5 * $pitch}]
    set xg2 [expr {$x0 + ($nf - 0.5) * $pitch}]
    draw::wire metal2 0.3 [expr {$xg1 - 0.15}] $yg [expr {$xg2 + 0.15}] $yg

    # Guard ring centre line
    set inset [expr {[string match *pmos $type] ? 0.77 : 0.46}]
    lassign $box bx1 by1 bx2 by2
    set ring [list [expr {$bx1 + $inset}] [expr {$by1 + $inset}] \
        [expr {$bx2 - $inset}] [expr {$by2 - $inset}]]

    return [dict create even [list [expr {$x0 - 0.15}] [expr {$xe2 + 0.15}] $ye] \
        odd [list [expr {$x0 + $pitch - 0.15}] [expr {$xo2 + 0.15}] $yo] \
        gate [list [expr {$xg1 - 0.15}] [expr {$xg2 + 0.15}] $yg] \
        ring $ring box $box]
}
