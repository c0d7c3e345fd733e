# ----------------------------------------------------------------------------
# runtimes.tcl
# Bench run times from signoff's run folders
# ----------------------------------------------------------------------------

namespace eval runtimes {}

# Wall time of one run folder: its last file written less its first. A run
# writes its deck first and its log last, so this is the time of the run.
proc runtimes::span {folder} {
    set times {}
    foreach path [glob -nocomplain -type f -directory $folder *] {
        lappend times [file mtime $path]
    }
    if {[llength $times] < 2} {
        error "runtimes::span: $folder holds fewer than 2 files"
    }
    set times [lsort -integer $times]
    return [expr {[lindex $times end] - [lindex $times 0]}]
}

# Runs, longest run and sum of runs of each bench under SPEC, the spec
# folder of a signoff run (build/signoff/NAME/spec), as a dictionary of
# bench and {runs longest sum}
proc runtimes::benches {spec} {
    if {![file isdirectory $spec]} {
        error "runtimes::benches: no folder $spec"
    }
    set result [dict create]
    foreach bench [lsort [glob -nocomplain -type d -directory $spec *]] {
        set spans {}
        foreach run [glob -nocomplain -type d -directory $bench *] {
            lappend spans [span $run]
        }
        if {[llength $spans] == 0} {
            error "runtimes::benches: bench folder $bench holds no run"
        }
        dict set result [file tail $bench] [list [llength $spans] \
            [tcl::mathfunc::max {*}$spans] [tcl::mathop::+ {*}$spans]]
    }
    if {[dict size $result] == 0} {
        error "runtimes::benches: $spec holds no bench"
    }
    return $result
}

if {[info script] eq $::argv0} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh tools/runtimes.tcl SPECFOLDER"
        exit 2
    }
    set total 0
    puts [format "%-10s %5s %9s %9s" bench runs longest sum]
    dict for {bench entry} [runtimes::benches [lindex $argv 0]] {
        lassign $entry runs longest sum
        puts [format "%-10s %5d %8d s %8d s" $bench $runs $longest $sum]
        incr total $sum
    }
    puts [format "%-10s %5s %9s %8d s" total "" "" $total]
}
