# ============================================================================
# pex.tcl
# Simulated netlist of a drawn cell from Magic's extraction
# ============================================================================
# tclsh tools/pex.tcl LAYOUT.gds CELL EXTRACTED.spice OUTPUT.spice ?BIAS?
#
# The fingers of each MOS in EXTRACTED are joined into one device
# (netlist::merge), and the joints of folded resistors and the pieces of
# metal that touch no device are taken out (netlist::reduce), except nets
# that the layout names, which benches probe. A merged resistor keeps the
# contact heads of its segments by the figures of the kit's resistor model
# library, read from PDK_ROOT. Magic then reads
# LAYOUT, flattens CELL, and names the net of every n-well; each well gets
# its junction capacitance to VSS at BIAS volts of reverse bias
# (tcl/wells.tcl), added to the subcircuit CELL. The wells and their figures
# are printed.
#
# BIAS defaults to 2.1 V, the level of gm's X nodes at tt (2.12 V), because
# the wells on X are the ones that carry signal. The wells on VDD hang on the
# supply, and the pull-downs' small wells on the outputs, at about 1.25 V,
# are some 18 percent low.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl wells.tcl]
source [file join $root tcl netlist.tcl]

proc fail {message} {
    puts stderr "pex: $message"
    exit 1
}

if {[llength $argv] ni {4 5}} {
    fail "usage: tclsh tools/pex.tcl LAYOUT.gds CELL EXTRACTED.spice OUTPUT.spice ?BIAS?"
}
lassign $argv layout cell extracted output bias
if {$bias eq ""} {
    set bias 2.1
}
foreach path [list $layout $extracted] {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
}
if {![info exists env(PDK_ROOT)]} {
    fail "PDK_ROOT is not set"
}
set magicrc [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
set library [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models resistors_mod.lib]
if {![file readable $library]} {
    fail "cannot read $library"
}
set channel [open $library r]
if {[catch {netlist::contacts [read $channel]} contacts]} {
    close $channel
    fail $contacts
}
close $channel

# ============================================================================
# Wells and their nets, in Magic
# ============================================================================

set work [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    wells-[pid]]
file mkdir $work
set script [file join $work wells.tcl]
set channel [open $script w]
puts $channel [string map [list @ROOT@ $root @LAYOUT@ [file normalize $layout] \
    @CELL@ $cell @WORK@ $work] {
if {[catch {
    source @ROOT@/tcl/wells.tcl
    cd @WORK@
    gds readonly true
    gds read @LAYOUT@
    load @CELL@
    flatten wells_flat
    load wells_flat
    save wells_flat
    set channel [open wells_flat.mag r]
    set text [read $channel]
    close $channel
    foreach region [wells::regions [wells::rects $text nwell]] {
        lassign $region area perimeter members
        lassign [lindex $members 0] x1 y1 x2 y2
        set x [expr {($x1 + $x2) / 2.0}]
        set y [expr {($y1 + $y2) / 2.0}]
        box values ${x}um ${y}um [expr {$x + 0.01}]um [expr {$y + 0.01}]um
        select clear
        select area nwell
        set net [getnode]
        puts "WELL $net $area $perimeter"
    }
} message]} {
    puts "ERROR $message"
}
quit -noprompt
}]
close $channel

if {[catch {exec magic -dnull -noconsole -rcfile $magicrc $script 2>@1} log]} {
    if {![string match *WELL* $log]} {
        file delete -force $work
        fail "Magic stopped: [string range $log end-400 end]"
    }
}
file delete -force $work

set wells {}
foreach line [split $log \n] {
    if {[string match "ERROR *" $line]} {
        fail "Magic: [string range $line 6 end]"
    }
    if {[string match "WELL *" $line]} {
        if {[llength $line] != 4} {
            fail "a well without one net: \"$line\""
        }
        lappend wells [lrange $line 1 end]
    }
}
if {[llength $wells] == 0} {
    fail "$cell has no n-well in $layout"
}

# ============================================================================
# Capacitors
# ============================================================================

# Magic names a net labelled inside a subcell by the instance and the label
# (gm_core_0.xp); the extraction calls it by the label alone, which the cell's
# blocks keep unique.
set added {}
puts [format "%-16s %10s %10s %10s" net area_um2 perim_um C_fF]
foreach well $wells {
    lassign $well net area perimeter
    set net [lindex [split $net ./] end]
    set farads [wells::capacitance $area $perimeter $bias]
    lappend added [list $net $farads]
    puts [format "%-16s %10.2f %10.2f %10.2f" $net $area $perimeter [expr {$farads * 1e15}]]
}
set channel [open $extracted r]
set text [read $channel]
close $channel
# Magic's own names for unlabelled nets start with net_
set named {}
foreach word [regexp -all -inline {\S+} $text] {
    if {[regexp {^[A-Za-z]\w*$} $word] && ![string match net_* $word]} {
        lappend named $word
    }
}
if {[catch {
    wells::annotate [netlist::reduce [netlist::merge $text] $cell $contacts [lsort -unique $named]] \
        $cell VSS $added
} netlist]} {
    fail $netlist
}
file mkdir [file dirname $output]
set channel [open $output w]
puts $channel "* $cell: Magic's extraction, fingers joined and n-well junctions added by tools/pex.tcl"
puts -nonewline $channel $netlist
close $channel
