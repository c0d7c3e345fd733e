# ============================================================================
# runtimes.test
# Tests of the bench run times read from run folders
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools runtimes.tcl]

set scratch [file join [temporaryDirectory] runtimes_[pid]]
file delete -force $scratch

# A run folder whose files were written at the given seconds
proc run {path args} {
    file mkdir $path
    set index 0
    foreach second $args {
        set file [file join $path file$index]
        close [open $file w]
        file mtime $file [expr {1800000000 + $second}]
        incr index
    }
}

run [file join $scratch spec ac tt_temp_27]     0 4 40
run [file join $scratch spec ac tt_temp_125]    0 90
run [file join $scratch spec ac tt_temp_-40]    10 25
run [file join $scratch spec stab tt_temp_27]   100 5 130
run [file join $scratch short x]                7

test span-1.1 {last file less first, whatever the order of writing} -body {
    list [runtimes::span [file join $scratch spec ac tt_temp_27]] \
         [runtimes::span [file join $scratch spec stab tt_temp_27]]
} -result {40 125}

test benches-1.1 {runs, longest and sum of each bench} -body {
    runtimes::benches [file join $scratch spec]
} -result {ac {3 90 145} stab {1 125 125}}

test benches-1.2 {the longest run first and last} -body {
    run [file join $scratch first ac a] 0 200
    run [file join $scratch first ac b] 0 20
    run [file join $scratch last ac a] 0 20
    run [file join $scratch last ac b] 0 200
    list [runtimes::benches [file join $scratch first]] \
         [runtimes::benches [file join $scratch last]]
} -result {{ac {2 200 220}} {ac {2 200 220}}}

test span-2.1 {a folder of one file fails} -body {
    runtimes::span [file join $scratch short x]
} -returnCodes error -match glob -result {*fewer than 2 files*}

test benches-2.1 {a missing folder fails} -body {
    runtimes::benches [file join $scratch nothing]
} -returnCodes error -match glob -result {*no folder*}

test benches-2.2 {a bench with no run fails} -body {
    file mkdir [file join $scratch empty ac]
    runtimes::benches [file join $scratch empty]
} -returnCodes error -match glob -result {*holds no run*}

test benches-2.3 {a folder with no bench fails} -body {
    file mkdir [file join $scratch none]
    runtimes::benches [file join $scratch none]
} -returnCodes error -match glob -result {*holds no bench*}

file delete -force $scratch
cleanupTests
