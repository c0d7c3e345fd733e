# ============================================================================
# spice.tcl
# Batch ngspice runs and their printed figures
# ============================================================================

namespace eval spice {
    namespace export run values

    variable program ngspice

    # Log lines that void a run. print only warns about a vector
    # that does not exist, so that warning is an error here. An operating
    # point found by the transient fallback can hold a latched filter.
    variable errorPatterns {
        {Transient op started}
        {Error}
        {error:}
        {(?i)timestep too small}
        {simulation\(s\) aborted}
        {no such vector}
        {is not available or has zero length}
        {Unable to open}
        {Undefined parameter}
        {could not find a valid modelname}
    }
}

# ============================================================================
# Run
# ============================================================================

# A deck name without an extension gets .cir. The log goes beside the deck
# as NAME.log and is never copied to stdout, because the caller's stdout
# carries figures only.
proc spice::run {folder name text} {
    return [lindex [run_together $folder [list $name] [list $text]] 0]
}

# Runs several decks of one folder at once, one ngspice each, and returns
# their logs in order. Each run fails as spice::run would, after all have
# ended.
proc spice::run_together {folder names texts} {
    variable program

    if {[llength $names] == 0 || [llength $names] != [llength $texts]} {
        error "spice::run_together: [llength $names] names for [llength $texts] decks"
    }
    set executable [auto_execok $program]
    if {$executable eq ""} {
        error "spice::run: $program not found, deck [lindex $names 0] was not run"
    }
    file mkdir $folder
    set runs {}
    foreach name $names text $texts {
        lappend runs [prepare $folder $name $text]
    }

    # One thread a run. The folder's .spiceinit or SPICE_USERINIT_DIR gives
    # the models.
    set saved [pwd]
    set hadThreads [info exists ::env(OMP_NUM_THREADS)]
    if {$hadThreads} {
        set threads $::env(OMP_NUM_THREADS)
    }
    set ::env(OMP_NUM_THREADS) 1
    set channels {}
    try {
        cd $folder
        foreach run $runs {
            lassign $run deck log
            lappend channels [open "|[list {*}$executable -b $deck] >& [list $log]" w]
        }
    } finally {
        cd $saved
        if {$hadThreads} {
            set ::env(OMP_NUM_THREADS) $threads
        } else {
            unset ::env(OMP_NUM_THREADS)
        }
    }

    set results {}
    foreach channel $channels {
        set status [catch {close $channel} message]
        lappend results [list $status $message]
    }
    set logs {}
    foreach name $names run $runs result $results {
        lassign $run deck log
        lassign $result status message
        lappend logs [check $name [file join $folder $log] $status $message]
    }
    return $logs
}

# Writes the deck and clears its old log; returns the deck's and log's names
proc spice::prepare {folder name text} {
    if {[string trim $text] eq ""} {
        error "spice::run: deck $name is empty"
    }
    if {[file extension $name] eq ""} {
        set deck "$name.cir"
    } else {
        set deck $name
    }
    set log "[file rootname $deck].log"
    set channel [open [file join $folder $deck] w]
    puts -nonewline $channel $text
    close $channel
    file delete -force [file join $folder $log]
    return [list $deck $log]
}

# The log of an ended run, or an error where the run failed
proc spice::check {name logPath status message} {
    variable errorPatterns

    if {![file isfile $logPath]} {
        error "spice::run: deck $name left no log $logPath ($message)"
    }
    set channel [open $logPath r]
    set logText [read $channel]
    close $channel

    if {$status} {
        error "spice::run: ngspice failed on deck $name, see $logPath"
    }
    set lineNumber 0
    foreach line [split $logText \n] {
        incr lineNumber
        foreach pattern $errorPatterns {
            if {[regexp -- $pattern $line]} {
                error "spice::run: deck $name failed, see $logPath line $lineNumber:\
                    [string trim $line]"
            }
        }
    }
    return $logText
}

# ============================================================================
# Figures
# ============================================================================

# Lines of the form "name = number", as echo, print and meas write them
# (meas adds targ= and trig= after the number). The last value of a name wins.
proc spice::values {text} {
    set result [dict create]
    foreach line [split $text \n] {
        if {![regexp {^\s*([^\s=]+)\s*=\s*(\S+)} $line -> name value]} {
            continue
        }
        if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]
                || abs(double($value)) == Inf} {
            error "spice::values: $name = \"$value\" is not a number"
        }
        dict set result $name $value
    }
    return $result
}
