# ============================================================================
# spice.tcl
# Batch ngspice runs and their printed figures
# ============================================================================

namespace eval spice {
    namespace export run values

    variable program ngspice

    # Log lines that void a run. print only warns about a vector
    # that does not exist, so that warning is an error here. An operating
    # point found by the transient fallback can hold a latched filter. KLU
    # only warns where it drops a nodeset that has no matrix entry.
    variable errorPatterns {
        {Transient op started}
        {KLU mode cannot create a new element}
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

    set channels {}
    in_folder $folder {
        foreach run $runs {
            lassign $run deck log
            lappend channels [open "|[list {*}$executable -b $deck] >& [list $log]" w]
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

# Runs SCRIPT in the caller's scope from FOLDER, where ngspice finds the
# folder's .spiceinit (or SPICE_USERINIT_DIR) with the models, and with one
# thread a run; the working folder and OMP_NUM_THREADS are restored after it
proc spice::in_folder {folder script} {
    set saved [pwd]
    set hadThreads [info exists ::env(OMP_NUM_THREADS)]
    if {$hadThreads} {
        set threads $::env(OMP_NUM_THREADS)
    }
    set ::env(OMP_NUM_THREADS) 1
    try {
        cd $folder
        uplevel 1 $script
    } finally {
        cd $saved
        if {$hadThreads} {
            set ::env(OMP_NUM_THREADS) $threads
        } else {
            unset ::env(OMP_NUM_THREADS)
        }
    }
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
    if {![file isfile $logPath]} {
        error "spice::run: deck $name left no log $logPath ($message)"
    }
    set channel [open $logPath r]
    set logText [read $channel]
    close $channel

    if {$status} {
        error "spice::run: ngspice failed on deck $name, see $logPath"
    }
    set found [void_line $logText]
    if {$found ne ""} {
        lassign $found lineNumber line
        error "spice::run: deck $name failed, see $logPath line $lineNumber: $line"
    }
    return $logText
}

# The first line of TEXT that voids a run, as {number line} with the line
# trimmed, or "" where there is none
proc spice::void_line {text} {
    variable errorPatterns
    set lineNumber 0
    foreach line [split $text \n] {
        incr lineNumber
        foreach pattern $errorPatterns {
            if {[regexp -- $pattern $line]} {
                return [list $lineNumber [string trim $line]]
            }
        }
    }
    return ""
}

# ============================================================================
# Sessions
# ============================================================================
# A session is one ngspice in pipe mode on one deck, which takes commands on
# its stdin: the deck is read and its devices set up once for many analyses,
# where a batch run pays about 2.7 s for that at every deck. Each step sends
# its commands and an echo of a marker, and reads ngspice's output up to the
# marker into NAME.log beside the deck. A log line that voids a run, or an
# ngspice that ends before the marker, fails the step. A session is a
# dictionary: channel, name, log path and step count.

proc spice::open_session {folder name text} {
    variable program
    set executable [auto_execok $program]
    if {$executable eq ""} {
        error "spice::open_session: $program not found, deck $name was not run"
    }
    file mkdir $folder
    lassign [prepare $folder $name $text] deck log

    in_folder $folder {
        set channel [open "|[list {*}$executable -p $deck] 2>@1" r+]
    }
    fconfigure $channel -buffering line
    set session [dict create channel $channel name $name \
        log [file join [file normalize $folder] $log] steps 0]
    session_step session {}
    return $session
}

# Sends COMMANDS, a list of ngspice commands, to the session held in the
# caller's variable SESSIONVAR, and returns the output they gave
proc spice::session_step {sessionVar commands} {
    upvar 1 $sessionVar session
    set channel [dict get $session channel]
    set name [dict get $session name]
    set logPath [dict get $session log]
    dict incr session steps
    set marker "@@end_of_step_[dict get $session steps]"

    # An ngspice that has ended makes the write fail; what it printed is
    # still read below, and the step then fails as unfinished.
    catch {
        foreach command $commands {
            puts $channel $command
        }
        puts $channel "echo $marker"
    }

    set output {}
    set ended 0
    while {[gets $channel line] >= 0} {
        if {[string trim $line] eq $marker} {
            set ended 1
            break
        }
        lappend output $line
    }
    set handle [open $logPath a]
    puts $handle [join $output \n]
    close $handle
    if {!$ended} {
        catch {close $channel}
        error "spice::session_step: ngspice of deck $name ended before step\
            [dict get $session steps] was done, see $logPath"
    }
    set text [join $output \n]
    set found [void_line $text]
    if {$found ne ""} {
        error "spice::session_step: deck $name failed at step\
            [dict get $session steps], see $logPath: [lindex $found 1]"
    }
    return $text
}

# Ends the session's ngspice and waits for it
proc spice::close_session {session} {
    set channel [dict get $session channel]
    catch {
        puts $channel quit
        flush $channel
    }
    catch {close $channel}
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
