# ----------------------------------------------------------------------------
# netlist.tcl
# Copies of subcircuits with loops opened for probing
# ----------------------------------------------------------------------------
# The extraction names its devices X0, X1, ... and splits a device into its
# fingers, so a device is found by its nets: the gate net and one net of its
# channel. The same search works on the schematic's netlist.

namespace eval netlist {}

# The subcircuit NAME from a netlist, continuation lines joined
proc netlist::subcircuit {text name} {
    set block {}
    set inside 0
    foreach line [split [string map [list "\n+" " "] $text] \n] {
        if {!$inside && [regexp -nocase "^\\.subckt\\s+${name}(\\s|$)" $line]} {
            set inside 1
        }
        if {$inside} {
            lappend block $line
            if {[regexp -nocase {^\.ends} $line]} {
                return [join $block \n]
            }
        }
    }
    return -code error "the netlist has no subcircuit $name"
}

# Renames subcircuit FROM to TO and appends EXTRA to its header
proc netlist::rename {block from to extra} {
    if {![regsub -nocase "^\\.subckt\\s+$from\\s(\[^\\n\]*)" $block ".subckt $to \\1 $extra" block]} {
        return -code error "no subcircuit header $from"
    }
    regsub -nocase -line "^\\.ends.*$" $block ".ends $to" block
    return $block
}

# True if the words of a netlist line are a MOS on gate GATE whose drain or
# source is NET
proc netlist::on {words gate net} {
    if {![regexp -nocase {^x} [lindex $words 0]] || [llength $words] < 6
            || ![regexp -nocase {^sg13_(hv|lv)_(n|p)mos$} [lindex $words 5]]} {
        return 0
    }
    lassign $words - drain old source
    return [expr {[string equal -nocase $old $gate]
        && ([string equal -nocase $drain $net] || [string equal -nocase $source $net])}]
}

# Moves onto NET the gate of every MOS whose gate is GATE and whose drain or
# source is CHANNEL. Returns the block; finding no such device is an error.
proc netlist::regate {block gate channel net} {
    set lines [split $block \n]
    set found 0
    set index 0
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {[on $words $gate $channel]} {
            lset words 2 $net
            lset lines $index [join $words " "]
            incr found
        }
        incr index
    }
    if {$found == 0} {
        return -code error "no MOS has its gate on $gate and its channel on $channel"
    }
    return [join $lines \n]
}

# Tian's probe: a zero-volt source from FORWARD to RETURN and a current
# source into RETURN, driven by the parameters pv_NAME and pi_NAME
proc netlist::probe {name forward return} {
    return [join [list \
        "vprobe_$name $forward $return dc 0 ac {pv_$name}" \
        "iprobe_$name 0 $return dc 0 ac {pi_$name}"] \n]
}

# ----------------------------------------------------------------------------
# Device probes
# ----------------------------------------------------------------------------
# Probes in a deck name the schematic's devices (@n.xgm.xm1p.nsg13_hv_pmos[vds]).
# The extraction renames the devices and splits them into fingers, half of
# them with drain and source swapped. Each probe of a device listed in TABLE
# (name {gate drain}), under one of the INSTANCES of CELL, is therefore
# rewritten to the devices that carry those nets: a save line saves each of
# them, [ids] becomes their sum, and any other value is read from the first.
# The kit's PSP model reports vds, vdss and ids alike for a swapped device,
# as it takes the conducting orientation itself.

# The MOS in subcircuit CELL with gate GATE and drain or source DRAIN, in
# lower case
proc netlist::devices {text cell gate drain} {
    set found {}
    foreach line [split [subcircuit $text $cell] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[on $words $gate $drain]} {
            lappend found [string tolower [lindex $words 0]]
        }
    }
    return $found
}

proc netlist::probes {deck text cell instances table} {
    set fingers [dict create]
    dict for {name nets} $table {
        set list [devices $text $cell {*}$nets]
        if {[llength $list] == 0} {
            return -code error "no MOS of $cell has its gate on [lindex $nets 0]\
                and its drain on [lindex $nets 1] ($name)"
        }
        dict set fingers [string tolower $name] $list
    }
    set pattern {@n\.([\w.]+)\.(x\w+)\.n(sg13_\w+)\[(\w+)\]}
    set lines {}
    foreach line [split $deck \n] {
        set save [regexp -nocase {^\s*save\s} $line]
        set result ""
        set start 0
        foreach {whole path device model value} [regexp -all -inline -nocase $pattern $line] {
            set at [string first $whole $line $start]
            append result [string range $line $start [expr {$at - 1}]]
            set start [expr {$at + [string length $whole]}]
            set key [string tolower [string range $device 1 end]]
            if {[lsearch -exact [string tolower $instances] [string tolower $path]] < 0
                    || ![dict exists $fingers $key]} {
                append result $whole
                continue
            }
            set probes [lmap finger [dict get $fingers $key] \
                {format {@n.%s.%s.n%s[%s]} $path $finger $model $value}]
            if {$save} {
                append result [join $probes " "]
            } elseif {[string equal -nocase $value ids]} {
                append result "([join $probes { + }])"
            } else {
                append result [lindex $probes 0]
            }
        }
        append result [string range $line $start end]
        lappend lines $result
    }
    return [join $lines \n]
}

# ----------------------------------------------------------------------------
# Fingers
# ----------------------------------------------------------------------------
# Magic extracts each finger of a MOS as a device of its own, half of them
# with drain and source swapped, which makes a gm ten times the schematic's
# size in ngspice. The fingers of one device (same model, length, gate, bulk
# and channel nets) are joined into one device of their summed width with
# ng fingers; areas and perimeters are summed, those of a swapped finger
# with drain and source exchanged.

proc netlist::value {word} {
    set units {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
    if {![regexp {^([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)([fpnum]?)$} $word -> number unit]} {
        error "netlist::value: \"$word\" is not a number"
    }
    return [expr {$number * ($unit eq "" ? 1.0 : [dict get $units $unit])}]
}

proc netlist::merge {text} {
    set out {}
    set groups [dict create]
    set order {}
    foreach line [split [string map [list "\n+" " "] $text] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {![regexp -nocase {^x} [lindex $words 0]] || [llength $words] < 6
                || ![regexp -nocase {^sg13_(hv|lv)_(n|p)mos$} [lindex $words 5]]} {
            lappend out $line
            continue
        }
        lassign $words name drain gate source bulk model
        set params [dict create ng 1 as 0 ad 0 ps 0 pd 0]
        foreach word [lrange $words 6 end] {
            if {![regexp {^(\w+)=(\S+)$} $word -> key value]} {
                error "netlist::merge: unreadable parameter \"$word\" of $name"
            }
            dict set params [string tolower $key] $value
        }
        foreach key {w l} {
            if {![dict exists $params $key]} {
                error "netlist::merge: $name has no $key"
            }
        }
        set l [value [dict get $params l]]
        set channel [lsort [list $drain $source]]
        set key [list $model $l $gate $bulk $channel]
        if {![dict exists $groups $key]} {
            lappend out "@$key"
            dict set groups $key [dict create name $name drain $drain source $source \
                bulk $bulk gate $gate model $model params $params \
                w 0.0 ng 0 as 0.0 ad 0.0 ps 0.0 pd 0.0]
        }
        set group [dict get $groups $key]
        set swapped [expr {$drain ne [dict get $group drain]}]
        dict set group w [expr {[dict get $group w] + [value [dict get $params w]]}]
        dict set group ng [expr {[dict get $group ng] + int([value [dict get $params ng]])}]
        foreach {own other} {as ad ad as ps pd pd ps} {
            set to [expr {$swapped ? $other : $own}]
            dict set group $to [expr {[dict get $group $to] + [value [dict get $params $own]]}]
        }
        dict set groups $key $group
    }
    set result {}
    foreach line $out {
        if {[string index $line 0] ne "@" || ![dict exists $groups [string range $line 1 end]]} {
            lappend result $line
            continue
        }
        set group [dict get $groups [string range $line 1 end]]
        set extra {}
        dict for {key value} [dict get $group params] {
            if {$key ni {w l ng as ad ps pd}} {
                lappend extra "$key=$value"
            }
        }
        lappend result [format "%s %s %s %s %s %s w=%.6gu l=%s ng=%d as=%.6gp ad=%.6gp ps=%.6gu pd=%.6gu %s" \
            [dict get $group name] [dict get $group drain] [dict get $group gate] \
            [dict get $group source] [dict get $group bulk] [dict get $group model] \
            [expr {[dict get $group w] * 1e6}] [dict get $group params l] [dict get $group ng] \
            [expr {[dict get $group as] * 1e12}] [expr {[dict get $group ad] * 1e12}] \
            [expr {[dict get $group ps] * 1e6}] [expr {[dict get $group pd] * 1e6}] \
            [join $extra " "]]
    }
    return [join $result \n]
}

# ----------------------------------------------------------------------------
# Nodes
# ----------------------------------------------------------------------------
# Magic's netlist of gm holds some 200 joints between the segments of folded
# resistors and some 200 pieces of metal that touch no device, which together
# make a run several times slower than the schematic. reduce removes both
# from the subcircuit CELL, leaving its ports and the nodes in KEEP:
#   - a chain of resistor segments of one model, width and body whose joints
#     touch no other device becomes one segment of their summed length, with
#     the contact heads of every segment (see below); each joint's capacitors
#     are shared between the two ends by its place along the chain;
#   - a node that only capacitors and the extraction's tie to ground
#     (1e15 Ohm) touch is removed by the star-mesh transform, exact for such
#     a node: C_ij = C_i C_j / sum C;
#   - capacitors between the same two nodes are summed.
#
# The kit's rppd, rhigh and rsil put a contact resistance rz = rzspec/w at
# each end of each segment, which a longer body alone would drop (4 percent of
# the core resistor). A merged chain of N segments is therefore given
# rzspec = N times the kit's figure, from CONTACTS (model to rzspec in Ohm m,
# read by netlist::contacts). This keeps the heads in the kit's own model,
# with their own temperature coefficient and off the sheet-resistance corner,
# which a body lengthened to match at tt would not.

# The contact figure rzspec of each resistor subcircuit in the text of the
# kit's resistor model library, as a dict
proc netlist::contacts {text} {
    set found [dict create]
    set name ""
    foreach line [split [string map [list "\n+" " "] $text] \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> name]} {
            continue
        }
        if {[regexp -nocase {^\s*\.ends} $line]} {
            set name ""
            continue
        }
        if {$name eq "" || ![regexp -nocase {(?:^|\s)rzspec\s*=\s*(\S*)} $line -> word]} {
            continue
        }
        if {[catch {value $word} ohmMetres] || $ohmMetres <= 0} {
            error "netlist::contacts: unreadable rzspec \"$word\" of $name"
        }
        if {[dict exists $found $name]} {
            error "netlist::contacts: $name has rzspec twice"
        }
        dict set found $name $ohmMetres
    }
    if {[dict size $found] == 0} {
        error "netlist::contacts: no resistor subcircuit with rzspec"
    }
    return $found
}

proc netlist::reduce {text cell contacts {keep {}}} {
    set lines [split [string map [list "\n+" " "] $text] \n]
    set start [lsearch -regexp -nocase $lines "^\\.subckt\\s+${cell}(\\s|$)"]
    set end [lsearch -start [expr {$start + 1}] -regexp -nocase $lines {^\.ends}]
    if {$start < 0 || $end < 0} {
        error "netlist::reduce: the netlist has no whole subcircuit $cell"
    }
    set ports [lrange [regexp -all -inline {\S+} [lindex $lines $start]] 2 end]

    # Devices, resistors and capacitors of the body
    set devices {}
    set ties [dict create]
    set resistors [dict create]
    set caps [dict create]
    foreach line [lrange $lines [expr {$start + 1}] [expr {$end - 1}]] {
        set words [regexp -all -inline {\S+} $line]
        set name [lindex $words 0]
        if {[regexp -nocase {^r} $name] && [llength $words] == 4
                && "0" in [lrange $words 1 2] && [value [lindex $words 3]] >= 1e12} {
            # the extraction's tie of a floating piece to ground
            dict set ties [lindex [lsearch -inline -not -exact [lrange $words 1 2] 0] 0] $line
        } elseif {[regexp -nocase {^c} $name]} {
            if {[llength $words] != 4} {
                error "netlist::reduce: unreadable capacitor \"$line\""
            }
            lassign $words - a b farads
            addcap caps $a $b [value $farads]
        } elseif {[regexp -nocase {^x} $name] && [llength $words] >= 5
                && [regexp -nocase {^(rppd|rhigh|rsil)$} [lindex $words 4]]} {
            set params [dict create]
            foreach word [lrange $words 5 end] {
                if {![regexp {^(\w+)=(\S+)$} $word -> key value]} {
                    error "netlist::reduce: unreadable parameter \"$word\" of $name"
                }
                dict set params [string tolower $key] $value
            }
            if {![dict exists $params l] || ![dict exists $params w]} {
                error "netlist::reduce: resistor $name has no l or w"
            }
            dict set resistors $name [list [lindex $words 1] [lindex $words 2] \
                [lindex $words 3] [lindex $words 4] $params]
        } else {
            lappend devices $line
        }
    }

    # Nodes that devices other than the resistors' ends touch
    set held [dict create]
    foreach port [concat $ports $keep] {
        dict set held $port 1
    }
    foreach line $devices {
        foreach word [lrange [regexp -all -inline {\S+} $line] 1 end] {
            if {[string first = $word] < 0} {
                dict set held $word 1
            }
        }
    }
    dict for {name resistor} $resistors {
        dict set held [lindex $resistor 2] 1
    }

    # Series segments, walked from one end of each chain to the other
    set ends [dict create]
    dict for {name resistor} $resistors {
        foreach node [lrange $resistor 0 1] {
            dict lappend ends $node $name
        }
    }
    set joint [dict create]
    dict for {node names} $ends {
        if {[dict exists $held $node] || [llength $names] != 2} {
            continue
        }
        lassign $names first second
        lassign [dict get $resistors $first] - - body1 model1 params1
        lassign [dict get $resistors $second] - - body2 model2 params2
        if {$first ne $second && $model1 eq $model2 && $body1 eq $body2
                && [lsort [dict keys $params1]] eq {l w} && [lsort [dict keys $params2]] eq {l w}
                && [value [dict get $params1 w]] == [value [dict get $params2 w]]} {
            dict set joint $node 1
        }
    }
    set done [dict create]
    foreach name [dict keys $resistors] {
        if {[dict exists $done $name]} {
            continue
        }
        # Back to the chain's first end
        set current $name
        set head [lindex [dict get $resistors $name] 0]
        set steps 0
        while {[dict exists $joint $head] && $steps < [dict size $resistors]} {
            set next [lsearch -inline -not -exact [dict get $ends $head] $current]
            lassign [dict get $resistors $next] a b
            set head [expr {$a eq $head ? $b : $a}]
            set current $next
            incr steps
        }
        if {[dict exists $joint $head]} {
            continue
        }

        # Forward along it, noting each joint's distance
        set chain {}
        set node $head
        set length 0.0
        set joints {}
        while 1 {
            dict set done $current 1
            lappend chain $current
            lassign [dict get $resistors $current] a b - - params
            set length [expr {$length + [value [dict get $params l]]}]
            set node [expr {$a eq $node ? $b : $a}]
            if {![dict exists $joint $node]} {
                break
            }
            lappend joints $node $length
            set current [lsearch -inline -not -exact [dict get $ends $node] $current]
        }
        if {[llength $chain] < 2} {
            continue
        }

        # One segment with every head, the joints' capacitors shared out by position
        lassign [dict get $resistors [lindex $chain 0]] - - body model params
        if {![dict exists $contacts $model]} {
            error "netlist::reduce: no contact figure for $model"
        }
        dict set params l [format %.6gu [expr {$length * 1e6}]]
        dict set params rzspec [format %.6g [expr {[llength $chain] * [dict get $contacts $model]}]]
        foreach extra [lrange $chain 1 end] {
            dict unset resistors $extra
        }
        dict set resistors [lindex $chain 0] [list $head $node $body $model $params]
        foreach {place distance} $joints {
            if {![dict exists $caps $place]} {
                continue
            }
            set share [expr {$distance / $length}]
            foreach other [dict keys [dict get $caps $place]] {
                set farads [dict get $caps $place $other]
                removecap caps $place $other
                addcap caps $head $other [expr {$farads * (1.0 - $share)}]
                addcap caps $node $other [expr {$farads * $share}]
            }
        }
    }
    dict for {name resistor} $resistors {
        foreach node [lrange $resistor 0 1] {
            dict set held $node 1
        }
    }

    # Pieces that only capacitors touch
    foreach node [dict keys $caps] {
        if {[dict exists $held $node] || ![dict exists $caps $node]} {
            continue
        }
        set neighbours [dict get $caps $node]
        set sum 0.0
        dict for {other farads} $neighbours {
            set sum [expr {$sum + $farads}]
        }
        foreach other [dict keys $neighbours] {
            removecap caps $node $other
        }
        set others [dict keys $neighbours]
        for {set i 0} {$i < [llength $others]} {incr i} {
            for {set j [expr {$i + 1}]} {$j < [llength $others]} {incr j} {
                set a [lindex $others $i]
                set b [lindex $others $j]
                addcap caps $a $b [expr {[dict get $neighbours $a] * [dict get $neighbours $b] / $sum}]
            }
        }
    }

    # The body again
    set body $devices
    dict for {node line} $ties {
        if {[dict exists $caps $node] || [dict exists $held $node]} {
            lappend body $line
        }
    }
    dict for {name resistor} $resistors {
        lassign $resistor a b bulk model params
        set words [list $name $a $b $bulk $model]
        dict for {key value} $params {
            lappend words $key=$value
        }
        lappend body [join $words " "]
    }
    set number 0
    dict for {a row} $caps {
        dict for {b farads} $row {
            if {[string compare $a $b] < 0} {
                lappend body [format "Cw%d %s %s %.6g" $number $a $b $farads]
                incr number
            }
        }
    }
    return [join [concat [lrange $lines 0 $start] $body [lrange $lines $end end]] \n]
}

# Capacitors are kept both ways round: caps(a)(b) = caps(b)(a)
proc netlist::addcap {name a b farads} {
    upvar 1 $name caps
    if {$a eq $b} {
        return
    }
    foreach {x y} [list $a $b $b $a] {
        set old [expr {[dict exists $caps $x $y] ? [dict get $caps $x $y] : 0.0}]
        dict set caps $x $y [expr {$old + $farads}]
    }
}

proc netlist::removecap {name a b} {
    upvar 1 $name caps
    foreach {x y} [list $a $b $b $a] {
        dict unset caps $x $y
        if {[dict size [dict get $caps $x]] == 0} {
            dict unset caps $x
        }
    }
}
