# ----------------------------------------------------------------------------
# gm_core.tcl
# Transconductor core with its matched pairs
# ----------------------------------------------------------------------------

namespace eval gm_core {
    variable centre  83.0
    variable width  166.0
    variable height  52.8
    variable rows    {low 12.24  middle 24.95  high 40.33}

    # Metal4 lines, by height
    #   name      y
    variable lines {
        vss       1.2
        pads      3.6
        vtp       5.2
        vcl       6.0
        vcq       6.8
        xp        9.24
        xn       11.24
        d1p      12.74
        INP      15.54
        inputs   49.2
        vdd      51.6
    }

    # Devices of one half, by distance from the centre line
    #   name       offset  row     w       l    nf
    variable devices {
        mt_outer   63.84  high    11.375  1.0  24
        mt_inner   27.16  high    11.375  1.0  24
        mca_outer  43.74  middle   5.0    0.5  24
        mca_inner  19.06  middle   5.0    0.5  24
        m2         39.56  low      5.0    0.5  32
        mc2        60.72  low      5.0    0.5   8
    }

    # Net names of each half
    variable nets {
        p {tail stp  a ap  x xp  k kp  gate gp  out OUTN}
        n {tail stn  a an  x xn  k kn  gate gn  out OUTP}
    }
}

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

proc gm_core::x {side offset} {
    variable centre
    expr {$side eq "p" ? $centre - $offset : $centre + $offset}
}

# Via stack with a wider pad on every layer between. A bare 0.3 um pad
# would fail the minimum metal area.
proc gm_core::stack {from to x y} {
    draw::stack $from $to $x $y
    for {set metal [expr {$from + 1}]} {$metal < $to} {incr metal} {
        draw::rect metal$metal [expr {$x - 0.3}] [expr {$y - 0.15}] [expr {$x + 0.3}] [expr {$y + 0.15}]
    }
}

# Metal3 wire at x from y1 to y2, dropped or lifted to the metal at each end
proc gm_core::trunk {x y1 metal1 y2 metal2} {
    foreach y [list $y1 $y2] metal [list $metal1 $metal2] {
        if {$metal < 3} {
            gm_core::stack $metal 3 $x $y
        } elseif {$metal > 3} {
            gm_core::stack 3 $metal $x $y
        }
    }
    draw::wire metal3 0.3 $x $y1 $x $y2
}

# Metal2 wire across the gap between two straps on the same line
proc gm_core::join {first second key} {
    lassign [dict get $first $key] a1 a2 y
    lassign [dict get $second $key] b1 b2
    draw::wire metal2 0.3 [expr {min($a2, $b2)}] $y [expr {max($a1, $b1)}] $y
}

proc gm_core::pad {name x y} {
    draw::rect metal4 [expr {$x - 0.6}] [expr {$y - 0.6}] [expr {$x + 0.6}] [expr {$y + 0.6}]
    draw::label $name metal4 $x [expr {$y + 0.35}] port
}

proc gm_core::y {device key} {
    lindex [dict get $device $key] end
}

proc gm_core::line {name} {
    variable lines
    dict get $lines $name
}

# ----------------------------------------------------------------------------
# One half
# ----------------------------------------------------------------------------

# The P half lies left of the centre line and the N half is its mirror image
proc gm_core::half {side} {
    variable rows
    variable devices
    variable nets
    set net [dict get $nets $side]
    set middle [dict get $rows middle]

    foreach {name offset row w l nf} $devices {
        set x [gm_core::x $side $offset]
        set device($name) [draw::mos ${name}_$side sg13_hv_pmos $x [dict get $rows $row] $w $l $nf]
        lassign [dict get $device($name) ring] - - - top
        gm_core::trunk $x $top 1 [gm_core::line vdd] 4
    }
    draw::place rt_$side rppd [gm_core::x $side 67.1] $middle w 17 l 9 bar 0

    # Split devices
    foreach key {even odd gate} {
        gm_core::join $device(mt_outer) $device(mt_inner) $key
        gm_core::join $device(mca_outer) $device(mca_inner) $key
    }

    # Degeneration resistor
    gm_core::trunk [gm_core::x $side 67.1] [expr {$middle + 4.74}] 2 [gm_core::line vdd] 4
    gm_core::trunk [gm_core::x $side 67.1] [expr {$middle - 5.49}] 1 [gm_core::line vss] 4
    set tail [gm_core::y $device(mt_inner) even]
    foreach offset {62.1 72.1} {
        gm_core::trunk [gm_core::x $side $offset] [expr {$middle - 4.74}] 2 $tail 2
    }
    draw::label [dict get $net tail] metal2 [gm_core::x $side 31.0] $tail

    # The well riser of MC2 crosses the VDD end of RT, so it is tied there too.
    draw::via 2 [gm_core::x $side 60.72] [expr {$middle + 4.74}]

    # Node A
    set top [gm_core::y $device(mt_inner) odd]
    set bottom [gm_core::y $device(m2) even]
    foreach offset {28.0 50.0} {
        gm_core::trunk [gm_core::x $side $offset] $top 2 $bottom 2
        draw::via 2 [gm_core::x $side $offset] [gm_core::y $device(mca_inner) even]
    }
    draw::label [dict get $net a] metal2 [gm_core::x $side 30.0] $top

    # Cascode to output device
    set k [gm_core::y $device(mca_outer) odd]
    lassign [dict get $device(mca_outer) odd] x1 x2
    draw::wire metal2 0.3 [expr {$side eq "p" ? $x1 : $x2}] $k [gm_core::x $side 57.45] $k
    gm_core::trunk [gm_core::x $side 57.3] $k 2 [gm_core::y $device(mc2) even] 2
    draw::label [dict get $net k] metal2 [gm_core::x $side 50.0] $k

    # Node X at the feedback device
    set track [gm_core::line [dict get $net x]]
    gm_core::trunk [gm_core::x $side 27.0] [gm_core::y $device(m2) odd] 2 $track 4
    draw::label [dict get $net x] metal2 [gm_core::x $side 45.0] [gm_core::y $device(m2) odd]

    # Gates and output to the bottom edge
    set mt_gate [gm_core::y $device(mt_inner) gate]
    set mca_gate [gm_core::y $device(mca_inner) gate]
    set low_gate [gm_core::y $device(m2) gate]
    set pads [gm_core::line pads]
    gm_core::trunk [gm_core::x $side 45.5] $mt_gate 2 [gm_core::line vtp] 4
    gm_core::trunk [gm_core::x $side 33.0] $mca_gate 2 [gm_core::line vcl] 4
    gm_core::trunk [gm_core::x $side 59.5] $low_gate 2 [gm_core::line vcq] 4
    gm_core::trunk [gm_core::x $side 42.0] $low_gate 2 $pads 4
    gm_core::trunk [gm_core::x $side 62.0] [gm_core::y $device(mc2) odd] 2 $pads 4
    gm_core::pad [dict get $net gate] [gm_core::x $side 42.0] $pads
    gm_core::pad [dict get $net out] [gm_core::x $side 62.0] $pads
}

# ----------------------------------------------------------------------------
# Centre column
# ----------------------------------------------------------------------------

# Tuning device between the two A nodes
proc gm_core::tuning {} {
    variable centre
    variable rows
    set high [dict get $rows high]
    set device [draw::mos mtune sg13_hv_pmos $centre $high 5.5 0.5 16]
    lassign [dict get $device even] - - even
    lassign [dict get $device odd] - - odd
    set a [expr {$high + 5.2375}]
    set inputs [gm_core::line inputs]

    # A nodes, on the odd straps of MT
    draw::wire metal2 0.3 [gm_core::x p 12.65] $even [gm_core::x p 7.0] $even
    draw::wire metal2 0.3 [gm_core::x n 6.0] $odd [gm_core::x n 12.65] $odd
    gm_core::trunk [gm_core::x p 12.5] $even 2 $a 2
    gm_core::trunk [gm_core::x n 12.5] $odd 2 $a 2

    # Well and gate
    lassign [dict get $device ring] - - - top
    foreach side {p n} {
        gm_core::trunk [gm_core::x $side 4.0] $top 1 [gm_core::line vdd] 4
    }
    gm_core::trunk $centre [gm_core::y $device gate] 2 $inputs 4
    gm_core::pad VTUNE $centre $inputs
}

# Input followers in common centroid, wells xp xn xn xp. Each well is tied
# to the source of its own device.
proc gm_core::followers {} {
    variable rows
    set low [dict get $rows low]

    # Devices and well ties
    foreach {name side offset} {m1p_left p 17.4  m1n_left p 5.8
                                m1n_right n 5.8  m1p_right n 17.4} {
        set device($name) [draw::mos $name sg13_hv_pmos [gm_core::x $side $offset] $low 5.0 0.5 8]
        lassign [dict get $device($name) ring] - bottom
        set x [gm_core::x $side $offset]
        draw::via 1 $x $bottom
        draw::wire metal2 0.3 $x $bottom $x [gm_core::y $device($name) even]
    }
    set pads [gm_core::line pads]
    set inputs [gm_core::line inputs]

    # Inner pair
    foreach key {even odd gate} {
        gm_core::join $device(m1n_left) $device(m1n_right) $key
    }
    gm_core::trunk [gm_core::x n 8.0] [gm_core::y $device(m1n_right) gate] 2 $inputs 4
    gm_core::trunk [gm_core::x n 7.0] [gm_core::y $device(m1n_right) odd] 2 $pads 4
    draw::wire metal4 0.4 [gm_core::x n 0.74] [gm_core::line xn] [gm_core::x n 27.0] [gm_core::line xn]

    # Outer pair
    #        net  strap  offset
    foreach {net  strap  offset} {
             xp   even   20.0
             d1p  odd    18.5
             INP  gate   16.0
    } {
        set y [gm_core::y $device(m1p_left) $strap]
        set track [gm_core::line $net]
        foreach side {p n} {
            gm_core::trunk [gm_core::x $side $offset] $y 2 $track 4
        }
        draw::wire metal4 0.4 [gm_core::x p $offset] $track [gm_core::x n $offset] $track
    }
    draw::wire metal4 0.4 [gm_core::x p 27.0] [gm_core::line xp] [gm_core::x p 20.0] [gm_core::line xp]
    gm_core::trunk [gm_core::x p 8.0] [gm_core::line INP] 4 $inputs 4
    gm_core::trunk [gm_core::x p 7.0] [gm_core::line d1p] 4 $pads 4

    gm_core::pad INP [gm_core::x p 8.0] $inputs
    gm_core::pad INN [gm_core::x n 8.0] $inputs
    gm_core::pad d1p [gm_core::x p 7.0] $pads
    gm_core::pad d1n [gm_core::x n 7.0] $pads
}

# Core resistors interleaved D A B B A D. The A segments in series form RCP
# and the B segments RCN. The dummies are shorted to VSS.
proc gm_core::resistors {} {
    variable centre
    variable rows
    set middle [dict get $rows middle]
    draw::place rc rppd $centre $middle w 1 l 4.6 nx 6 bar 0
    set top [expr {$middle + 2.54}]
    set bottom [expr {$middle - 2.54}]
    set ring [expr {$middle - 3.29}]

    # Series links
    draw::via 2 [gm_core::x p 2.22] $top
    draw::via 2 [gm_core::x n 2.22] $top
    draw::wire metal3 0.3 [gm_core::x p 2.22] $top [gm_core::x n 2.22] $top
    draw::wire metal2 0.37 [gm_core::x p 0.74] $top [gm_core::x n 0.74] $top

    # Ends
    gm_core::stack 2 4 [gm_core::x p 0.74] $bottom
    gm_core::stack 2 4 [gm_core::x n 2.22] $bottom
    draw::wire metal4 0.3 [gm_core::x p 0.74] $bottom [gm_core::x n 2.22] $bottom
    draw::label rmid metal4 [gm_core::x n 1.5] $bottom
    gm_core::trunk [gm_core::x p 2.22] $bottom 2 [gm_core::line xp] 4
    gm_core::trunk [gm_core::x n 0.74] $bottom 2 [expr {[dict get $rows low] - 2.05}] 2
    draw::via 3 [gm_core::x n 0.74] [gm_core::line xn]
    draw::label xp metal3 [gm_core::x p 2.22] [expr {$bottom - 1.0}]
    draw::label xn metal3 [gm_core::x n 0.74] [expr {$bottom - 1.0}]

    # Dummies
    foreach side {p n} {
        set x [gm_core::x $side 3.70]
        draw::wire metal2 0.3 $x $ring $x $top
        gm_core::trunk $x $ring 1 [gm_core::line vss] 4
    }
}

# Gate lines shared by both halves
proc gm_core::shared {} {
    variable centre
    set pads [gm_core::line pads]
    #        net  reach  pad
    foreach {net  reach  pad} {
             vtp  45.5   -2.0
             vcl  33.0    0.0
             vcq  59.5    2.0
    } {
        set track [gm_core::line $net]
        draw::wire metal4 0.4 [expr {$centre - $reach}] $track [expr {$centre + $reach}] $track
        gm_core::trunk [expr {$centre + $pad}] $pads 4 $track 4
        gm_core::pad $net [expr {$centre + $pad}] $pads
    }
}

# ----------------------------------------------------------------------------
# Block
# ----------------------------------------------------------------------------

proc gm_core {} {
    magic::load gm_core -force

    # Rails
    draw::rect metal4 0 0 $gm_core::width 2.4
    draw::rect metal4 0 50.4 $gm_core::width $gm_core::height
    draw::label VSS metal4 1.2 [gm_core::line vss] port
    draw::label VDD metal4 1.2 [gm_core::line vdd] port

    gm_core::half p
    gm_core::half n
    gm_core::tuning
    gm_core::followers
    gm_core::resistors
    gm_core::shared

    # Resistor implant block
    # Magic writes no EXTBlock over rppd, so it is given here as a mask hint
    # on the poly of each resistor grown by 0.18 um.
    set centre $gm_core::centre
    set middle [dict get $gm_core::rows middle]
    set hints {}
    foreach {x half_width half_height} [list [gm_core::x p 67.1] 8.68 5.11 \
            [gm_core::x n 67.1] 8.68 5.11  $centre 4.38 2.91] {
        foreach value [list [expr {$x - $half_width}] [expr {$middle - $half_height}] \
                [expr {$x + $half_width}] [expr {$middle + $half_height}]] {
            lappend hints ${value}um
        }
    }
    magic::property MASKHINTS_EXTBLOCK {*}$hints
}
