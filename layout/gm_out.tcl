# ----------------------------------------------------------------------------
# gm_out.tcl
# Output sinks, common-mode feedback and cascode biases
# ----------------------------------------------------------------------------

namespace eval gm_out {
    variable centre    92.0
    variable width     194.0
    variable blocks    {}
}

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

# X coordinate of a half-cell point; the N half mirrors the P half
proc gm_out::x {side x} {
    variable centre
    return [expr {$side eq "N" ? 2 * $centre - $x : $x}]
}

# Resistor of total length L as N straight segments joined in series on
# Metal2. Returns the end terminals a (first segment, bottom) and b, and the
# guard ring centre line. Magic 8.3.629 writes no EXTBlock and no nSD for
# rppd and rhigh, so each body is recorded here and gm_out adds both layers.
proc gm_out::resistor {name type cx cy w l n} {
    variable blocks
    set segment [expr {round(100.0 * $l / $n) / 100.0}]
    lassign [draw::place $name $type $cx $cy w $w l $segment nx $n bar 0] x1 y1 x2 y2
    set pitch [expr {$w + 0.48}]
    set reach [expr {$segment / 2.0 + 0.28}]
    set x0 [expr {$cx - ($n - 1) * $pitch / 2.0}]

    # Series jumpers
    for {set k 0} {$k < $n - 1} {incr k} {
        set y [expr {$k % 2 ? $cy - $reach : $cy + $reach}]
        set x [expr {$x0 + $k * $pitch}]
        draw::wire metal2 0.36 [expr {$x - 0.18}] $y [expr {$x + $pitch + 0.18}] $y
    }

    # End pads
    set a [list $x0 [expr {$cy - $reach}]]
    set b [list [expr {$x0 + ($n - 1) * $pitch}] [expr {$n % 2 ? $cy + $reach : $cy - $reach}]]
    set half [expr {max(0.18, $w / 2.0 - 0.07)}]
    foreach end [list $a $b] {
        lassign $end x y
        draw::rect metal2 [expr {$x - $half}] [expr {$y - 0.25}] [expr {$x + $half}] [expr {$y + 0.25}]
    }

    set ring [list [expr {$x1 + 0.46}] [expr {$y1 + 0.46}] [expr {$x2 - 0.46}] [expr {$y2 - 0.46}]]
    lappend blocks [list $type [expr {$x1 + 0.84}] [expr {$y1 + 0.84}] [expr {$x2 - 0.84}] [expr {$y2 - 0.84}]]
    return [dict create a $a b $b ring $ring]
}

# MIM cap with its top plate taken out on TopMetal1 to a via stack at
# (xtop, cy) and its bottom plate on Metal5 to a via stack at (xbottom, cy)
proc gm_out::cap {name cx cy size direction} {
    set h [expr {$size / 2.0}]
    draw::place $name cap_cmim $cx $cy w $size l $size
    set xtop [expr {$cx - $direction * ($h + 2.2)}]
    set xbottom [expr {$cx + $direction * ($h + 1.7)}]

    # Top plate to Metal3
    draw::rect metal6 [expr {$cx - $direction * ($h - 0.2)}] [expr {$cy - 0.82}] \
        [expr {$xtop - $direction * 0.8}] [expr {$cy + 0.82}]
    draw::rect metal5 [expr {$xtop - 0.6}] [expr {$cy - 0.6}] [expr {$xtop + 0.6}] [expr {$cy + 0.6}]
    draw::rect via5 [expr {$xtop - 0.31}] [expr {$cy - 0.31}] [expr {$xtop + 0.31}] [expr {$cy + 0.31}]

    # Bottom plate to Metal3
    draw::rect metal5 [expr {$cx + $direction * ($h + 0.6)}] [expr {$cy - 0.5}] \
        [expr {$xbottom + $direction * 0.3}] [expr {$cy + 0.5}]

    foreach x [list $xtop $xbottom] {
        draw::via 4 $x $cy
        draw::via 3 $x $cy
        draw::rect metal4 [expr {$x - 0.3}] [expr {$cy - 0.3}] [expr {$x + 0.3}] [expr {$cy + 0.3}]
    }
    return [list $xtop $xbottom]
}

# Metal3 riser at x from y1 to y2; each end lands on metal 1, 2 or 4
proc gm_out::riser {x y1 from y2 to} {
    draw::wire metal3 0.3 $x $y1 $x $y2
    foreach y [list $y1 $y2] layer [list $from $to] {
        switch $layer {
            1 {
                draw::stack 1 3 $x $y
                draw::rect metal2 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
            }
            2 {draw::via 2 $x $y}
            4 {draw::via 3 $x $y}
        }
    }
}

# Metal2 jog at y from x1 to x2, covering both pads
proc gm_out::jog {y x1 x2} {
    draw::wire metal2 0.3 [expr {min($x1, $x2) - 0.15}] $y [expr {max($x1, $x2) + 0.15}] $y
}

# A resistor's first end and its guard ring taken to the VSS rail
proc gm_out::grounded {resistor} {
    lassign [dict get $resistor a] x y
    set ring [lindex [dict get $resistor ring] 1]
    gm_out::riser $x 1.25 4 $y 2
    draw::stack 1 2 $x $ring
    draw::wire metal2 0.3 $x $ring $x $y
}

# Metal1 bridge between two guard rings at x
proc gm_out::bridge {x y1 y2} {
    draw::wire metal1 0.3 $x $y1 $x $y2
}

# Writes the nSD shapes as a one-cell GDS library, so that Magic can keep
# them as a read-only cell
proc gm_out::implant_gds {file cell rectangles} {
    set record {{type kind {data ""}} {
        binary format SccA* [expr {4 + [string length $data]}] $type $kind $data
    }}
    set stamp [binary format S12 {126 1 1 0 0 0 126 1 1 0 0 0}]
    set name [expr {[string length $cell] % 2 ? "$cell\0" : $cell}]
    set out [apply $record 0 2 [binary format S 600]]
    append out [apply $record 1 2 $stamp] [apply $record 2 6 $name]
    append out [apply $record 3 5 [binary format H* 3e4189374bc6a7ef3944b82fa09b5a51]]
    append out [apply $record 5 2 $stamp] [apply $record 6 6 $name]
    foreach rectangle $rectangles {
        lassign [lmap v $rectangle {expr {round($v * 1000)}}] x1 y1 x2 y2
        append out [apply $record 8 0] [apply $record 13 2 [binary format S 7]] \
            [apply $record 14 2 [binary format S 0]] \
            [apply $record 16 3 [binary format I10 [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2 $x1 $y1]]] \
            [apply $record 17 0]
    }
    append out [apply $record 7 0] [apply $record 4 0]
    set channel [open $file wb]
    puts -nonewline $channel $out
    close $channel
}

# ----------------------------------------------------------------------------
# Output half (P left, N right)
# ----------------------------------------------------------------------------

proc gm_out::half {side} {
    set out [expr {$side eq "P" ? "OUTP" : "OUTN"}]
    set sink [string tolower sn$side]
    set slow [string tolower ss$side]
    set sfast [string tolower sf$side]

    # Devices
    set mnc  [draw::mos MNC$side sg13_hv_nmos [x $side 43.00] 42.50 5   0.5 72]
    set ms   [draw::mos MS$side  sg13_hv_nmos [x $side 25.12] 28.50 5.4 1   20]
    set mf   [draw::mos MF$side  sg13_hv_nmos [x $side 58.12] 28.50 6   1   24]
    set rs   [resistor RS$side   rppd  [x $side 25.12] 11.95 4.1 15   1]
    set rf   [resistor RF$side   rppd  [x $side 58.12]  9.05 3   9.2  1]
    set rsen [resistor RSEN$side rhigh [x $side 50.28] 64.58 0.5 1213 50]
    lassign [cap CSEN$side [x $side 18.50] 64.58 8 [expr {$side eq "P" ? 1 : -1}]] xtop xbottom

    # Degeneration
    set yms [lindex [dict get $ms even] 2]
    set ymf [lindex [dict get $mf even] 2]
    lassign [dict get $rs b] xr yr
    riser [expr {$xr - 1}] $yr 2 $yms 2
    riser [expr {$xr + 1}] $yr 2 $yms 2
    lassign [dict get $rf b] xr yr
    riser [expr {$xr - 1}] $yr 2 $ymf 2
    riser [expr {$xr + 1}] $yr 2 $ymf 2
    draw::label $slow metal2 [lindex [dict get $rs b] 0] [lindex [dict get $rs b] 1]
    draw::label $sfast metal2 [lindex [dict get $rf b] 0] [lindex [dict get $rf b] 1]

    # Ground ties
    foreach resistor [list $rs $rf] {
        lassign [dict get $resistor a] xr yr
        set yring [lindex [dict get $resistor ring] 1]
        riser $xr 1.25 4 $yr 2
        draw::stack 1 2 $xr $yring
        draw::wire metal2 0.3 $xr $yring $xr $yr
    }
    riser [x $side 14] 1.25 4 [lindex [dict get $ms ring] 1] 1
    riser [x $side 54] 1.25 4 [lindex [dict get $mf ring] 1] 1
    bridge [x $side 12] [lindex [dict get $ms ring] 3] [lindex [dict get $mnc ring] 1]
    bridge [x $side 73] [lindex [dict get $mf ring] 3] [lindex [dict get $mnc ring] 1]

    # Sinks to cascode
    set ymnc [lindex [dict get $mnc even] 2]
    foreach device [list $ms $ms $mf $mf] position {18 32 48 66} {
        riser [x $side $position] [lindex [dict get $device odd] 2] 2 $ymnc 2
    }
    draw::label $sink metal2 [x $side 40] $ymnc

    # Gates
    riser [x $side 25] [lindex [dict get $ms gate] 2] 2 34.2 4
    riser [x $side 57] [lindex [dict get $mf gate] 2] 2 35.4 4
    foreach position {20 43 66} {
        riser [x $side $position] [lindex [dict get $mnc gate] 2] 2 47.4 4
    }

    # Output and sense network
    set xout [x $side 12.3]
    set yout [lindex [dict get $mnc odd] 2]
    lassign [dict get $rsen [expr {$side eq "P" ? "a" : "b"}]] xouter ysense
    lassign [dict get $rsen [expr {$side eq "P" ? "b" : "a"}]] xinner ysense
    riser $xout $yout 2 83.25 4
    draw::via 2 $xout $ysense
    jog $ysense $xout $xouter
    riser $xbottom 64.58 4 48.6 4
    riser $xinner $ysense 2 48.6 4
    draw::rect metal4 [expr {$xout - 0.6}] 82.5 [expr {$xout + 0.6}] 84.0
    draw::label $out metal4 $xout 83.25 port
}

# ----------------------------------------------------------------------------
# Block
# ----------------------------------------------------------------------------

proc gm_out {} {
    variable gm_out::width
    variable gm_out::blocks
    set blocks {}
    load gm_out -force

    # Rails
    draw::rect metal4 0 0 $width 2.5
    draw::rect metal4 0 79.5 $width 82.0
    draw::label VSS metal4 1.0 1.25 port
    draw::label VDD metal4 1.0 80.75 port

    gm_out::half P
    gm_out::half N

    # Centre: loads and pair
    set md   [draw::mos MD   sg13_hv_nmos  84.5 28.5 6 1   8]
    set mds  [draw::mos MDS  sg13_hv_nmos  99.5 28.5 6 1   8]
    set rd   [gm_out::resistor RD  rppd  80.5  9.05 1 9.2  1]
    set rds  [gm_out::resistor RDS rppd 103.5  9.05 1 9.2  1]
    set mcmr [draw::mos MCMR sg13_hv_pmos  87.5 56.0 5 0.5 4]
    set mcms [draw::mos MCMS sg13_hv_pmos  96.5 56.0 5 0.5 4]
    set mct  [draw::mos MCT  sg13_hv_pmos  92.0 66.0 4 0.5 4]
    set rct  [gm_out::resistor RCT rppd 101.5 68.0 2 11.4 1]

    # Diode loads
    foreach device [list $md $mds] resistor [list $rd $rds] bridge {79.8 104.2} {
        lassign [dict get $resistor b] xr yr
        gm_out::riser $xr $yr 2 [lindex [dict get $device even] 2] 2
        lassign [dict get $resistor a] xr yr
        set yring [lindex [dict get $resistor ring] 1]
        gm_out::riser $xr 1.25 4 $yr 2
        draw::stack 1 2 $xr $yring
        draw::wire metal2 0.3 $xr $yring $xr $yr
        gm_out::bridge $bridge [lindex [dict get $resistor ring] 3] [lindex [dict get $device ring] 1]
    }
    draw::label sd  metal2 {*}[dict get $rd b]
    draw::label sds metal2 {*}[dict get $rds b]
    gm_out::riser 85 [lindex [dict get $md odd] 2] 2 35.4 4
    draw::via 2 85 [lindex [dict get $md gate] 2]
    gm_out::riser 96 [lindex [dict get $mds odd] 2] 2 [lindex [dict get $mcms odd] 2] 2
    draw::via 2 96 [lindex [dict get $mds gate] 2]
    draw::label cmd metal3 96 45.0

    # Pair and tail
    set ytail [lindex [dict get $mcmr even] 2]
    gm_out::jog $ytail 89.2 94.8
    gm_out::riser 92 $ytail 2 [lindex [dict get $mct even] 2] 2
    draw::label tail metal2 92 $ytail
    gm_out::riser 88 [lindex [dict get $mcmr odd] 2] 2 35.4 4
    gm_out::riser 97.7 [lindex [dict get $mcms gate] 2] 2 48.6 4
    gm_out::riser 86.3 [lindex [dict get $mcmr gate] 2] 2 83.25 4
    gm_out::riser 91.2 [lindex [dict get $mct gate] 2] 2 83.25 4
    draw::via 3 91.2 78.6
    set ysct [lindex [dict get $mct odd] 2]
    gm_out::jog $ysct 93.0 101.0
    gm_out::riser 101.0 $ysct 2 [lindex [dict get $rct a] 1] 2
    draw::label sct metal2 99 $ysct
    gm_out::riser 101.5 [lindex [dict get $rct b] 1] 2 80.75 4
    foreach device [list $mcmr $mct $mcms] x {87.0 93.6 97.0} {
        gm_out::riser $x [lindex [dict get $device ring] 3] 1 80.75 4
    }

    # Bias chain for vcn and vbo
    set rno [gm_out::resistor RNO rppd 4.0 12.1  1   46 3]
    set mno [draw::mos MNO sg13_hv_nmos 4.0 26.43 5 1 2]
    set rvc [gm_out::resistor RVC rppd 4.0 39.2  0.5 37 3]
    set mnq [draw::mos MNQ sg13_hv_pmos 4.0 50.74 1.6 0.5 1]
    set rnq [gm_out::resistor RNQ rppd 4.0 65.55 1   57 3]

    gm_out::grounded $rno
    gm_out::riser 5.48 [lindex [dict get $rno b] 1] 2 [lindex [dict get $mno even] 2] 2
    draw::label sno metal3 5.48 22.0
    set yodd [lindex [dict get $mno odd] 2]
    lassign [dict get $rvc a] xa ya
    lassign [dict get $rvc b] xb yb
    gm_out::jog $yodd $xa 4.0
    gm_out::riser $xa $yodd 2 $ya 2
    gm_out::riser 4.0 $yodd 2 34.2 4
    draw::via 2 4.0 [lindex [dict get $mno gate] 2]
    gm_out::riser $xb $yb 2 [lindex [dict get $mnq odd] 2] 2
    draw::via 3 $xb 47.4
    gm_out::jog [lindex [dict get $mnq odd] 2] 4.44 $xb
    gm_out::jog [lindex [dict get $mnq even] 2] 2.52 3.56
    gm_out::riser 2.52 [lindex [dict get $mnq even] 2] 2 [lindex [dict get $rnq a] 1] 2
    draw::label snq metal3 2.52 53.0
    gm_out::jog [lindex [dict get $mnq gate] 2] 3.2 4.0
    gm_out::riser 3.2 [lindex [dict get $mnq gate] 2] 2 78.6 4
    gm_out::riser 4.0 [lindex [dict get $mnq ring] 3] 1 80.75 4
    gm_out::riser 5.48 [lindex [dict get $rnq b] 1] 2 80.75 4
    gm_out::bridge 3.2 [lindex [dict get $rno ring] 3] [lindex [dict get $mno ring] 1]
    gm_out::bridge 3.2 [lindex [dict get $mno ring] 3] [lindex [dict get $rvc ring] 1]

    # Bias chain for vtp and vcl
    set rts [gm_out::resistor RTS rppd  178.2 12.12 0.5 46  3]
    set mts [draw::mos MTS sg13_hv_nmos 178.2 26.43 5   1   1]
    set rvp [gm_out::resistor RVP rppd  178.2 42.05 0.5 126 7]
    set mtr [draw::mos MTR sg13_hv_pmos 178.2 58.65 6.7 1   1]
    set rtr [gm_out::resistor RTR rppd  178.2 70.25 0.5 24  3]

    gm_out::grounded $rts
    set yeven [lindex [dict get $mts even] 2]
    gm_out::riser 179.18 [lindex [dict get $rts b] 1] 2 $yeven 2
    gm_out::jog $yeven 177.51 179.18
    draw::label sts metal3 179.18 22.0
    set ygate [lindex [dict get $mts gate] 2]
    gm_out::jog $ygate 177.4 178.2
    gm_out::riser 177.4 $ygate 2 34.2 4
    gm_out::jog [lindex [dict get $mts odd] 2] 178.89 180.5
    gm_out::riser 180.5 [lindex [dict get $mts odd] 2] 2 83.25 4
    gm_out::riser 175.26 [lindex [dict get $rvp a] 1] 2 30.9 2
    gm_out::jog 30.9 175.26 180.5
    draw::via 2 180.5 30.9
    set yodd [lindex [dict get $mtr odd] 2]
    gm_out::riser 181.14 [lindex [dict get $rvp b] 1] 2 $yodd 2
    gm_out::jog $yodd 178.6 181.14
    set ygate [lindex [dict get $mtr gate] 2]
    draw::wire metal2 0.3 178.05 $ygate 178.9 $ygate
    gm_out::riser 178.6 $yodd 2 83.25 4
    draw::via 2 178.6 $ygate
    set yeven [lindex [dict get $mtr even] 2]
    gm_out::jog $yeven 177.22 177.51
    gm_out::riser 177.22 $yeven 2 [lindex [dict get $rtr a] 1] 2
    draw::label str metal3 177.22 64.0
    gm_out::riser 179.3 [lindex [dict get $mtr ring] 3] 1 80.75 4
    draw::via 2 179.3 [lindex [dict get $rtr b] 1]
    gm_out::bridge 178.2 [lindex [dict get $rts ring] 3] [lindex [dict get $mts ring] 1]
    gm_out::bridge 178.2 [lindex [dict get $mts ring] 3] [lindex [dict get $rvp ring] 1]

    # Bias chain for vcq
    set c 188.0
    set rqs [gm_out::resistor RQS rppd  $c 12.12 1   46  3]
    set mqs [draw::mos MQS sg13_hv_nmos $c 26.43 5   1   2]
    set mq  [draw::mos MQ  sg13_hv_pmos $c 34.14 1.6 0.5 1]
    set rq  [gm_out::resistor RQ  rppd  $c 47.8  0.5 150 9]
    set xq  [expr {$c + 0.9}]

    lassign [dict get $rqs a] xr yr
    gm_out::riser $xr 1.25 4 $yr 2
    draw::stack 1 2 $xr [lindex [dict get $rqs ring] 1]
    draw::wire metal2 0.3 $xr [lindex [dict get $rqs ring] 1] $xr $yr
    lassign [dict get $rqs b] xr yr
    gm_out::riser [expr {$xr - 0.18}] $yr 2 [lindex [dict get $mqs even] 2] 2
    draw::label sqs metal3 [expr {$xr - 0.18}] 22.0
    set xg [expr {$c - 0.8}]
    gm_out::riser $xg [lindex [dict get $mqs gate] 2] 2 34.2 4
    gm_out::jog [lindex [dict get $mqs odd] 2] $c $xq
    gm_out::riser $xq [lindex [dict get $mqs odd] 2] 2 83.25 4
    gm_out::jog [lindex [dict get $mq odd] 2] [expr {$c + 0.44}] $xq
    draw::via 2 $xq [lindex [dict get $mq odd] 2]
    set ygate [lindex [dict get $mq gate] 2]
    draw::wire metal2 0.3 [expr {$c - 0.15}] $ygate [expr {$xq + 0.15}] $ygate
    draw::via 2 $xq $ygate
    set yeven [lindex [dict get $mq even] 2]
    lassign [dict get $rq a] xr yr
    gm_out::jog $yeven $xr [expr {$c - 0.44}]
    gm_out::riser $xr $yeven 2 $yr 2
    draw::label sq metal2 [expr {$c - 2.2}] $yeven
    gm_out::riser $c [lindex [dict get $mq ring] 3] 1 80.75 4
    gm_out::riser [lindex [dict get $rq b] 0] [lindex [dict get $rq b] 1] 2 80.75 4
    gm_out::bridge $c [lindex [dict get $rqs ring] 3] [lindex [dict get $mqs ring] 1]

    # Buses
    draw::wire metal4 0.5   4.0 34.2 187.2 34.2
    draw::wire metal4 0.5  57.0 35.4 127.0 35.4
    draw::wire metal4 0.5   4.98 47.4 164.0 47.4
    draw::wire metal4 0.5  24.2 48.6 159.8 48.6
    draw::wire metal4 0.5   3.2 78.6  91.2 78.6
    foreach net {vbo cmc vcn cms} y {34.2 35.4 47.4 48.6} {
        draw::label $net metal4 92.0 $y
    }

    # Pads
    foreach name {VCMREF VBP vtp vcl vcq} x {86.3 91.2 178.6 180.5 188.9} {
        draw::rect metal4 [expr {$x - 0.6}] 82.5 [expr {$x + 0.6}] 84.0
        draw::label $name metal4 $x 83.25 port
    }

    # Resistor implants
    set hints {}
    set implants {}
    foreach block $blocks {
        lassign $block type x1 y1 x2 y2
        lappend hints ${x1}um ${y1}um ${x2}um ${y2}um
        if {$type eq "rhigh"} {lappend implants [list $x1 $y1 $x2 $y2]}
    }
    magic::property dimension MASKHINTS_EXTBLOCK {*}$hints
    set file [file join [pwd] gm_out_nsd.gds]
    gm_out::implant_gds $file gm_out_nsd $implants
    magic::gds readonly true
    magic::gds read $file
    magic::gds readonly false
    magic::load gm_out
    draw::area 0 0 0 0
    magic::getcell gm_out_nsd
}
