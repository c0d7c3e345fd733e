# ============================================================================
# wells.tcl
# N-well junction capacitance for the extracted netlist
# ============================================================================
# Magic's extraction rules for the kit leave the n-well junction undefined, so
# a well that carries signal (M1's, tied to X) adds no capacitance there. The
# procs below take the n-well shapes of a flattened .mag file, join them into
# wells, and give each well's junction capacitance to the substrate from its
# area and perimeter.
#
# Junction figures: the kit's n-well to p-substrate diode of the isolation box
# (ddnwpsub in the kit's ngspice diode library, models doutcaparea_mod and
# doutcapcorner_mod with no drawn spacing), the only n-well to substrate
# junction that the kit models. They apply to the well of a pMOS as an
# estimate. Besides the area and edge terms, the kit gives every well a fixed
# corner sidewall of 14.4 um with figures of its own, about 3.4 fF at 2.1 V.

namespace eval wells {
    namespace export rects regions capacitance annotate

    variable areaCap     70.13e-18    ;# F/um2, cj
    variable areaGrading 0.3874       ;# mj
    variable areaBuiltIn 0.3357       ;# V, vj
    variable edgeCap     471.3008e-18 ;# F/um, cjsw
    variable edgeGrading 0.2842892    ;# mjsw
    variable edgeBuiltIn 0.6372219    ;# V, php
    variable cornerLength  14.4          ;# um, pj
    variable cornerCap     389.8354e-18  ;# F/um, cjsw
    variable cornerGrading 0.3029153     ;# mjsw
    variable cornerBuiltIn 0.51          ;# V, php
}

# ============================================================================
# Shapes
# ============================================================================

# The rectangles of LAYER in the text of a .mag file, in microns. The kit's
# lambda is 0.01 um, divided by the file's magscale.
proc wells::rects {text layer} {
    set lines [split $text \n]
    if {[string trim [lindex $lines 0]] ne "magic"} {
        error "wells::rects: the text is not a Magic layout"
    }
    set unit 0.01
    set inside 0
    set found {}
    foreach line $lines {
        set line [string trim $line]
        if {[regexp {^magscale\s+(\d+)\s+(\d+)$} $line -> numerator denominator]} {
            set unit [expr {0.01 * $numerator / double($denominator)}]
        } elseif {[regexp {^<<\s*(\S+)\s*>>$} $line -> name]} {
            set inside [expr {$name eq $layer}]
        } elseif {$inside} {
            if {![regexp {^rect\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)$} $line \
                    -> x1 y1 x2 y2]} {
                error "wells::rects: unreadable line under $layer: \"$line\""
            }
            if {$x2 <= $x1 || $y2 <= $y1} {
                error "wells::rects: empty rectangle under $layer: \"$line\""
            }
            lappend found [list [expr {$x1 * $unit}] [expr {$y1 * $unit}] \
                [expr {$x2 * $unit}] [expr {$y2 * $unit}]]
        }
    }
    return $found
}

# Length that two rectangles share along an edge, or -1 if they overlap
proc wells::shared {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    set eps 1e-9
    set xo [expr {min($ax2, $bx2) - max($ax1, $bx1)}]
    set yo [expr {min($ay2, $by2) - max($ay1, $by1)}]
    if {$xo > $eps && $yo > $eps} {
        return -1
    }
    if {abs($yo) <= $eps && $xo > $eps} {
        return $xo
    }
    if {abs($xo) <= $eps && $yo > $eps} {
        return $yo
    }
    return 0
}

# Joins touching rectangles into wells. Returns a list of
# {area perimeter rectangles}, largest first. Overlapping rectangles are an
# error, as Magic writes each layer as tiles that do not overlap.
proc wells::regions {rectangles} {
    set count [llength $rectangles]
    for {set i 0} {$i < $count} {incr i} {
        set parent($i) $i
    }
    set perimeter 0.0
    set join {}
    for {set i 0} {$i < $count} {incr i} {
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            set length [shared [lindex $rectangles $i] [lindex $rectangles $j]]
            if {$length < 0} {
                error "wells::regions: rectangles [lindex $rectangles $i] and\
                    [lindex $rectangles $j] overlap"
            }
            if {$length > 0} {
                lappend join $i $j $length
            }
        }
    }

    # Union by walking to the roots
    foreach {i j length} $join {
        while {$parent($i) != $i} {set i $parent($i)}
        while {$parent($j) != $j} {set j $parent($j)}
        if {$i != $j} {
            set parent($j) $i
        }
        set lost($i,$j) 1
    }
    array set area {}
    array set edge {}
    array set members {}
    for {set i 0} {$i < $count} {incr i} {
        set root $i
        while {$parent($root) != $root} {set root $parent($root)}
        lassign [lindex $rectangles $i] x1 y1 x2 y2
        set area($root) [expr {[info exists area($root)] ? $area($root) : 0.0}]
        set edge($root) [expr {[info exists edge($root)] ? $edge($root) : 0.0}]
        set area($root) [expr {$area($root) + ($x2 - $x1) * ($y2 - $y1)}]
        set edge($root) [expr {$edge($root) + 2 * (($x2 - $x1) + ($y2 - $y1))}]
        lappend members($root) [lindex $rectangles $i]
    }
    foreach {i j length} $join {
        set root $i
        while {$parent($root) != $root} {set root $parent($root)}
        set edge($root) [expr {$edge($root) - 2 * $length}]
    }
    set result {}
    foreach root [array names area] {
        lappend result [list $area($root) $edge($root) $members($root)]
    }
    return [lsort -real -decreasing -index 0 $result]
}

# ============================================================================
# Capacitance
# ============================================================================

# Junction capacitance in farads of a well of AREA um2 and PERIMETER um,
# reverse biased by BIAS volts
proc wells::capacitance {area perimeter bias} {
    variable areaCap
    variable areaGrading
    variable areaBuiltIn
    variable edgeCap
    variable edgeGrading
    variable edgeBuiltIn
    variable cornerLength
    variable cornerCap
    variable cornerGrading
    variable cornerBuiltIn
    foreach {name value} [list area $area perimeter $perimeter bias $bias] {
        if {![string is double -strict $value] || $value < 0} {
            error "wells::capacitance: $name must be a number of at least 0, got \"$value\""
        }
    }
    set bottom [expr {$areaCap * $area / pow(1 + $bias / $areaBuiltIn, $areaGrading)}]
    set side [expr {$edgeCap * $perimeter / pow(1 + $bias / $edgeBuiltIn, $edgeGrading)}]
    set corner [expr {$cornerCap * $cornerLength / pow(1 + $bias / $cornerBuiltIn, $cornerGrading)}]
    return [expr {$bottom + $side + $corner}]
}

# ============================================================================
# Netlist
# ============================================================================

# Adds one capacitor from each well's net to SUBSTRATE inside the subcircuit
# CELL of the netlist TEXT. WELLS is a list of {net farads}. Every net and the
# substrate must already be a node of the subcircuit.
proc wells::annotate {text cell substrate wells} {
    set lines [split [string map [list "\n+" " "] $text] \n]
    set start -1
    set end -1
    set index 0
    foreach line $lines {
        if {$start < 0 && [regexp -nocase "^\\.subckt\\s+${cell}(\\s|$)" $line]} {
            set start $index
        } elseif {$start >= 0 && [regexp -nocase {^\.ends} $line]} {
            set end $index
            break
        }
        incr index
    }
    if {$start < 0 || $end < 0} {
        error "wells::annotate: the netlist has no whole subcircuit $cell"
    }
    set nodes {}
    foreach line [lrange $lines $start [expr {$end - 1}]] {
        foreach word [lrange [regexp -all -inline {\S+} $line] 1 end] {
            if {[string first = $word] < 0} {
                dict set nodes [string tolower $word] 1
            }
        }
    }
    set added {}
    set number 0
    foreach well $wells {
        lassign $well net farads
        foreach node [list $net $substrate] {
            if {![dict exists $nodes [string tolower $node]]} {
                error "wells::annotate: $node is not a node of $cell"
            }
        }
        if {![string is double -strict $farads] || $farads <= 0} {
            error "wells::annotate: the well on $net has \"$farads\" F"
        }
        lappend added [format "Cwell%d %s %s %.4g" $number $net $substrate $farads]
        incr number
    }
    set result [concat [lrange $lines 0 [expr {$end - 1}]] $added [lrange $lines $end end]]
    return [join $result \n]
}
