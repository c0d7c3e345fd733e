# ============================================================================
# spice.test
# Tests of the ngspice runner and its figure parser
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl spice.tcl]

# Known misses run only on request (-constraints knownMiss)
testConstraint knownMiss [expr {"knownMiss" in [configure -constraints]}]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    rangmc-spice-[pid]]
file mkdir $scratch

set divider {divider
* ============================================================================
* divider
* Resistive divider with printed figures
* ============================================================================
v1 in 0 dc 2 ac 1
r1 in out 1k
r2 out 0 3k

.control
set num_threads=1
op
let ratio = v(out) / v(in)
echo "ratio = $&ratio"
print v(out)
tran 1u 10u
meas tran vmean avg v(out) from=1u to=9u
.endc
.end
}

# ============================================================================
# run
# ============================================================================

test run-1.1 {a working deck returns its log and figures} -body {
    set log [spice::run [file join $scratch good] divider $divider]
    set figures [spice::values $log]
    list [dict get $figures ratio] [dict get $figures v(out)] [dict get $figures vmean]
} -match glob -result {0.75 1.5* 1.5*}

test run-1.2 {the log is kept beside the deck and never printed} -body {
    spice::run [file join $scratch quiet] divider.sp $divider
    lsort [glob -tails -directory [file join $scratch quiet] *]
} -output {} -result {divider.log divider.sp}

test run-1.3 {a kit transistor runs without a false error} -body {
    set folder [file join $scratch kit]
    file mkdir $folder
    file copy -force [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $folder
    set saved [expr {[info exists env(PDK)] ? $env(PDK) : ""}]
    set env(PDK) ihp-sg13g2
    try {
        set log [spice::run $folder nmos {nmos
.lib cornerMOShv.lib mos_tt
vd d 0 1.5
vg g 0 1.2
xm1 d g 0 0 sg13_hv_nmos w=2u l=0.45u ng=1
.control
set num_threads=1
op
let id = -i(vd)
echo "id = $&id"
.endc
.end
}]
    } finally {
        set env(PDK) $saved
    }
    expr {[dict get [spice::values $log] id] > 1e-6}
} -result 1

test run-2.1 {missing include fails and names the log} -body {
    spice::run [file join $scratch include] include {include
.include no_such_models.lib
r1 a 0 1k
.control
op
.endc
.end
}
} -returnCodes error -match glob -result {*include.log*}

test run-2.2 {undefined parameter fails} -body {
    spice::run [file join $scratch parameter] parameter {parameter
r1 a 0 {rnone}
v1 a 0 1
.control
op
.endc
.end
}
} -returnCodes error -match glob -result {*parameter.log*}

test run-2.3 {missing vector in an expression fails} -body {
    spice::run [file join $scratch vector] vector {vector
r1 a 0 1k
v1 a 0 1
.control
op
let x = v(nowhere)
.endc
.end
}
} -returnCodes error -match glob -result {*vector.log*}

# ngspice only warns when print is given a missing vector
test run-2.4 {missing vector in print or wrdata fails} -body {
    list [catch {spice::run [file join $scratch print] print {print
r1 a 0 1k
v1 a 0 1
.control
op
print v(nowhere)
.endc
.end
}} message] [string match {*print.log*not available*} $message] \
    [catch {spice::run [file join $scratch wrdata] wrdata {wrdata
r1 a 0 1k
v1 a 0 1
.control
op
wrdata out.dat v(nowhere)
.endc
.end
}} message] [string match {*wrdata.log*no such vector*} $message]
} -result {1 1 1 1}

test run-2.5 {failed measure fails} -body {
    spice::run [file join $scratch measure] measure {measure
v1 a 0 pulse(0 1 0 1n 1n 5n 10n)
r1 a 0 1k
.control
tran 0.1n 20n
meas tran tx when v(a)=5
.endc
.end
}
} -returnCodes error -match glob -result {*measure.log*Error*}

test run-2.6 {unknown model fails} -body {
    spice::run [file join $scratch model] model {model
xm1 d g 0 0 nokit_nmos w=1u l=1u
vd d 0 1
vg g 0 1
.control
op
.endc
.end
}
} -returnCodes error -match glob -result {*model.log*}

test run-2.7 {missing ngspice fails} -setup {
    set saved $spice::program
    set spice::program [file join $scratch no_such_dir ngspice]
} -body {
    spice::run [file join $scratch missing] divider $divider
} -cleanup {
    set spice::program $saved
} -returnCodes error -match glob -result {*not found*}

test run-2.8 {non-zero exit fails} -setup {
    set saved $spice::program
    set spice::program false
} -body {
    spice::run [file join $scratch exit] divider $divider
} -cleanup {
    set spice::program $saved
} -returnCodes error -match glob -result {*failed on deck divider*divider.log*}

test run-2.11 {an operating point from the transient fallback fails} -setup {
    set saved $spice::program
    set spice::program [file join $scratch fallback.sh]
    set handle [open $spice::program w]
    puts $handle "#!/bin/sh\necho 'Note: Transient op started'\necho 'ratio = 0.75'"
    close $handle
    file attributes $spice::program -permissions 0755
} -body {
    spice::run [file join $scratch fallback] divider $divider
} -cleanup {
    set spice::program $saved
} -returnCodes error -match glob -result {*divider.log line 1*Transient op started*}

test run-2.12 {a nodeset that KLU drops fails the run} -setup {
    set saved $spice::program
    set spice::program [file join $scratch klu.sh]
    set handle [open $spice::program w]
    puts $handle "#!/bin/sh\necho 'ratio = 0.75'\necho \"Warning: The needed element doesn't exist in the matrix, but KLU mode cannot create a new element. Please specify an existing element for .nodeset\""
    close $handle
    file attributes $spice::program -permissions 0755
} -body {
    spice::run [file join $scratch klu] divider $divider
} -cleanup {
    set spice::program $saved
} -returnCodes error -match glob -result {*divider.log line 2*KLU mode cannot create*}

test run_together-1.1 {two decks at once, logs in their order} -body {
    set halves [string map {3k 1k} $divider]
    lassign [spice::run_together [file join $scratch together] {quarter half} \
        [list $divider $halves]] first second
    list [dict get [spice::values $first] ratio] [dict get [spice::values $second] ratio] \
        [lsort [glob -tails -directory [file join $scratch together] *.log]]
} -result {0.75 0.5 {half.log quarter.log}}

test run_together-2.1 {a failing deck among good ones fails and names its log} -body {
    spice::run_together [file join $scratch together2] {good broken} [list $divider {broken
r1 a 0 1k
v1 a 0 1
.control
op
let x = v(nowhere)
.endc
.end
}]
} -returnCodes error -match glob -result {*broken.log*}

test run_together-2.2 {names and decks of unequal count fail} -body {
    spice::run_together [file join $scratch together3] {one two} [list $divider]
} -returnCodes error -match glob -result {*2 names for 1 decks*}

test run-2.9 {empty deck fails} -body {
    spice::run [file join $scratch empty] empty "  \n"
} -returnCodes error -match glob -result {*deck empty is empty*}

test run-2.10 {the working directory is restored after a failure} -body {
    set before [pwd]
    catch {spice::run [file join $scratch restore] vector {vector
.control
print v(nowhere)
.endc
.end
}}
    expr {[pwd] eq $before}
} -result 1

# ============================================================================
# sessions
# ============================================================================

set network {network
* ============================================================================
* network
* Resistive divider with an AC source, for sessions
* ============================================================================
v1 in 0 dc 2 ac 1
r1 in out 1k
r2 out 0 3k
c1 out 0 1n
.end
}

test session-1.1 {steps with a changed source give each its own figures} -body {
    set session [spice::open_session [file join $scratch session] network $network]
    set first [spice::session_step session {op {let ratio = v(out) / v(in)} {echo "ratio = $&ratio"}}]
    set second [spice::session_step session {{alter v1 dc = 4} op {echo "vout = $&v(out)"}}]
    spice::close_session $session
    list [dict get [spice::values $first] ratio] [dict get [spice::values $second] vout] \
        [dict get $session steps]
} -result {0.75 3 3}

test session-1.2 {an AC step writes its table in the deck's folder} -body {
    set folder [file join $scratch sessionac]
    set session [spice::open_session $folder network $network]
    spice::session_step session {{ac dec 10 1k 1meg} {let mag = mag(v(out))} {wrdata sweep.txt mag}}
    spice::close_session $session
    set handle [open [file join $folder sweep.txt]]
    set first [lindex [split [read $handle] \n] 0]
    close $handle
    format %.4f [lindex $first 1]
} -result 0.7500

test session-1.3 {the log holds every step's output} -body {
    set folder [file join $scratch sessionlog]
    set session [spice::open_session $folder network.cir $network]
    spice::session_step session {{echo "first = 1"}}
    spice::session_step session {{echo "second = 2"}}
    spice::close_session $session
    set handle [open [file join $folder network.log]]
    set text [read $handle]
    close $handle
    spice::values $text
} -result {first 1 second 2}

test session-1.4 {closing waits for ngspice to end} -body {
    set session [spice::open_session [file join $scratch sessionclose] network $network]
    set ids [pid [dict get $session channel]]
    spice::close_session $session
    set alive {}
    foreach id $ids {
        if {[file exists /proc/$id]} {
            lappend alive $id
        }
    }
    set alive
} -result {}

test session-2.1 {a missing vector fails the step and names the log} -body {
    set session [spice::open_session [file join $scratch sessionbad] network $network]
    try {
        spice::session_step session {op {print v(nonode)}}
    } finally {
        spice::close_session $session
    }
} -returnCodes error -match glob -result {*failed at step 2*network.log*}

test session-2.2 {a deck that does not parse fails when the session opens} -body {
    spice::open_session [file join $scratch sessionparse] broken \
        "broken\nr1 in out 1k\nq1 out in 0 nomodel\n.end\n"
} -returnCodes error -match glob -result {*broken failed at step 1*}

test session-2.3 {an ngspice that ends before the marker fails} -setup {
    set saved $spice::program
    set spice::program [file join $scratch quits.sh]
    set handle [open $spice::program w]
    puts $handle "#!/bin/sh\necho 'ratio = 0.75'"
    close $handle
    file attributes $spice::program -permissions 0755
} -body {
    spice::open_session [file join $scratch sessionquit] network $network
} -cleanup {
    set spice::program $saved
} -returnCodes error -match glob -result {*ended before step 1 was done*}

test session-2.4 {a missing program fails} -setup {
    set saved $spice::program
    set spice::program no-such-ngspice
} -body {
    spice::open_session [file join $scratch sessionnone] network $network
} -cleanup {
    set spice::program $saved
} -returnCodes error -match glob -result {*no-such-ngspice not found*}

# ============================================================================
# values
# ============================================================================

test values-1.1 {echo, print and meas lines} -body {
    spice::values {Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
gain_db = -0.25
v(out) = 1.500000e+00
vmean               =   1.50000e+00 from=  1.00000e-06 to=  9.00000e-06
Total analysis time (seconds) = 0.01
}
} -result {gain_db -0.25 v(out) 1.500000e+00 vmean 1.50000e+00}

test values-1.2 {the last value of a name wins} -body {
    dict get [spice::values "fc = 1e6\nnote: first search done\nfc = 2.5e7\n"] fc
} -result 2.5e7

test values-2.1 {nan fails} -body {
    spice::values "fc = nan\n"
} -returnCodes error -match glob -result {*fc = "nan" is not a number*}

test values-2.2 {text in place of a number fails} -body {
    spice::values "fc = failed\n"
} -returnCodes error -match glob -result {*not a number*}

test values-2.3 {complex print fails} -body {
    spice::values "v(out) = 9.9e-01,-9.9e-03\n"
} -returnCodes error -match glob -result {*not a number*}

file delete -force $scratch
cleanupTests
