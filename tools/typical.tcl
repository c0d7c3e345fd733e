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

# Each bench has its own run folder and one ngspice at a time, so they all
# start together and the job takes about as long as the longest bench.
proc finish {name channel} {
    global output began seconds failed pending
    append output($name) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    if {[catch {close $channel} message]} {
        set failed 1
        append output($name) "\n$message"
    }
    set seconds($name) [expr {([clock milliseconds] - $began($name)) / 1000.0}]
    incr pending -1
}

set failed 0
set pending 0
foreach name $names {
    set output($name) ""
    set began($name) [clock milliseconds]
    set channel [open "|signoff sim [list $config] $name --corner tt -j 1 2>@1" r]
    fconfigure $channel -blocking 0
    fileevent $channel readable [list finish $name $channel]
    incr pending
}
while {$pending > 0} {
    vwait pending
}

# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

set table {}
foreach name $names {
    puts "==== $name ([format %.0f $seconds($name)] s)"
    puts [string trimright $output($name)]
    foreach line [split $output($name) \n] {
        if {[regexp {^row (\w+), (.*)$} $line -> row result]} {
            lappend table [list $row $name $result]
        }
    }
    lappend table [list "" $name [format "bench time %.0f s" $seconds($name)]]
}

puts "\n==== Rows at the typical corner"
foreach entry $table {
    lassign $entry row name result
    puts [format "%-18s %-9s %s" $row $name $result]
}
exit $failed
