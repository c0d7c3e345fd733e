# ----------------------------------------------------------------------------
# crossings.tcl
# Shortest benches at the corner crossings, as a record
# ----------------------------------------------------------------------------

lassign $argv config output
if {$config eq "" || $output eq ""} {
    puts stderr "usage: tclsh tools/crossings.tcl CONFIG OUTPUT"
    exit 2
}

# Each block's shortest bench: gm and gmbuf (window), gmbuf (buffer), bias
# (vcm), the whole filter (startup, tune, function), testsw and slicer
# (testmode).
set benches {window buffer vcm startup tune function testmode}
set corners {
    slow       "ss, 3.0 V, -40 C, res and cap wcs"
    fast_low   "ff, 3.0 V, 125 C, res and cap bcs"
    ss_low_rc  "ss, 3.0 V, -40 C, res and cap bcs"
    ff_high_rc "ff, 3.6 V, 125 C, res and cap wcs"
}
set cores [exec nproc]

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

# signoff sim exits non-zero while a row is missed, which is a result to
# record here, so only a run that printed no row line is a failure.
set rows {}
set failed 0
dict for {corner what} $corners {
    puts "==== $corner ($what)"
    catch {exec signoff sim $config {*}$benches --corner $corner -j $cores 2>@1} text
    puts $text
    set count 0
    foreach line [split $text \n] {
        if {[regexp {^row (\w+), (.*)$} $line -> row result]} {
            lappend rows [list $corner $row $result]
            incr count
        }
    }
    if {$count == 0} {
        puts stderr "crossing $corner printed no row"
        set failed 1
    }
}
if {$failed} {
    exit 1
}

# ----------------------------------------------------------------------------
# Record
# ----------------------------------------------------------------------------

set handle [open $output w]
puts $handle "# Corner crossings of rangmc"
puts $handle ""
puts $handle "This record is written by tools/crossings.tcl (make crossings), which runs the benches\
    [join $benches {, }] of $config at the corners below with `signoff sim`, outside CI.\
    It was made on [clock format [clock seconds] -format %Y-%m-%d -gmt 1] from commit\
    [exec git rev-parse --short HEAD], and every figure comes from the extracted gm and the schematics of the other cells."
puts $handle ""
puts $handle "The crossings are listed below."
puts $handle ""
puts $handle "| Corner | Process, supply, temperature, passives |"
puts $handle "|---|---|"
dict for {corner what} $corners {
    puts $handle "| $corner | $what |"
}
puts $handle ""
puts $handle "The rows at each crossing are listed below, as signoff printed them."
puts $handle ""
puts $handle "| Corner | Row | Result |"
puts $handle "|---|---|---|"
foreach entry $rows {
    lassign $entry corner row result
    puts $handle "| $corner | $row | [string map {| /} $result] |"
}
close $handle
puts "wrote $output"
