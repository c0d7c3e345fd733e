# ----------------------------------------------------------------------------
# typical.tcl
# Every bench at the typical corner, side by side
# ----------------------------------------------------------------------------

set config [lindex $argv 0]
if {$config eq "" || ![file exists $config]} {
    puts stderr "usage: tclsh tools/typical.tcl CONFIG"
    exit 2
}

set handle [open $config]
set text [read $handle]
close $handle
set names {}
foreach {- name} [regexp -all -inline {\[\[bench\]\]\s*\nname\s*=\s*"(\w+)"} $text] {
    lappend names $name
}
if {$names eq ""} {
    puts stderr "$config lists no bench"
    exit 1
}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

# Each bench has its own run folder and one ngspice at a time, and at most
# one bench runs per core. Each bench is printed as soon as it ends.
proc finish {name channel} {
    global output began seconds broken running
    append output($name) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1

    # signoff sim exits non-zero while a row is missed, which the table
    # shows, so only a bench that printed no row is broken.
    catch {close $channel}
    set seconds($name) [expr {([clock milliseconds] - $began($name)) / 1000.0}]
    if {![regexp -line {^row \w+, } $output($name)]} {
        lappend broken $name
    }
    puts "==== $name ([format %.0f $seconds($name)] s)"
    puts [string trimright $output($name)]
    flush stdout
    incr running -1
}

set cores [exec nproc]
set broken {}
set running 0
set waiting $names
while {[llength $waiting] > 0 || $running > 0} {
    while {$running < $cores && [llength $waiting] > 0} {
        set waiting [lassign $waiting name]
        set output($name) ""
        set began($name) [clock milliseconds]
        set channel [open "|signoff sim [list $config] $name --corner tt -j 1 2>@1" r]
        fconfigure $channel -blocking 0
        fileevent $channel readable [list finish $name $channel]
        incr running
    }
    vwait running
}

# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

puts "\n==== Rows at the typical corner"
foreach name $names {
    foreach line [split $output($name) \n] {
        if {[regexp {^row (\w+), (.*)$} $line -> row result]} {
            puts [format "%-18s %-9s %s" $row $name $result]
        }
    }
    puts [format "%-18s %-9s bench time %.0f s" "" $name $seconds($name)]
}
if {[llength $broken] > 0} {
    puts "\nbenches that printed no row: [join $broken {, }]"
    exit 1
}
