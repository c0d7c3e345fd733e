# ----------------------------------------------------------------------------
# bench.tcl
# Decks and searches shared by the command benches
# ----------------------------------------------------------------------------

namespace eval bench {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable runs 0
    variable nodeset ""
    variable session ""
    variable cutoffs [dict create]
}

source [file join $bench::root tcl measure.tcl]
source [file join $bench::root tcl spice.tcl]

# ----------------------------------------------------------------------------
# Run environment
# ----------------------------------------------------------------------------

# Values that signoff hands a command bench, such as DIR, HEADER, NETLIST, VDD
proc bench::told {name} {
    set key SIGNOFF_$name
    if {![info exists ::env($key)] || $::env($key) eq ""} {
        return -code error "$key is not set: run this bench through signoff"
    }
    return $::env($key)
}

proc bench::vdd {} {
    set value [told VDD]
    if {![string is double -strict $value] || $value <= 0} {
        return -code error "SIGNOFF_VDD is not a supply voltage: $value"
    }
    return $value
}

# Figures go to stdout as "name = value"; notes carry no equals sign.
proc bench::figure {name value} {
    puts [format "%s = %.6g" $name $value]
    flush stdout
}

proc bench::note {text} {
    puts "note: [string map {= {is}} $text]"
    flush stdout
}

# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

# A deck around the whole filter: the corner's header, the cells, the harness
proc bench::deck {title body {harness ""}} {
    variable root
    variable nodeset
    if {$harness eq ""} {
        set harness [file join $root benches harness.spice]
    }
    set lines [list "* $title" ".include [told HEADER]" ".include [told NETLIST]" ".include $harness"]
    if {$nodeset ne ""} {
        lappend lines ".include $nodeset"
    }
    return [join [concat $lines [list $body ".end" ""]] \n]
}

# Newton alone rarely finds the filter's operating point from zero, and
# ngspice's transient fallback can leave it latched. The supply is therefore
# ramped from 0 V once, and the node voltages at the end of the ramp become
# the nodesets of every later deck. The ramp's step is at most 5 ns: at
# 10 ns it stopped with "timestep too small" at ff, 3.6 V, -40 C with res
# and cap wcs, every node voltage NaN after the kit's rppd model had warned
# of its vmax, while 5 ns, 2 ns and a 2 us ramp passed with no such warning
# (rangmc start-up and latch release, section 5).
proc bench::anchor {{vtune ""}} {
    variable nodeset
    if {$vtune eq ""} {
        set vtune [expr {[vdd] / 2}]
    }
    set body [string map [list @VTUNE@ $vtune] {
.param vtune_set=@VTUNE@
vvdd    VDD  0 dc {vdd} pwl(0 0 1u {vdd})
vtest   TEST 0 dc 0
vinp    srcp cm dc 0
vinn    srcn cm dc 0

.control
tran 2n 3u 0 5n uic
wrnodev @RUN@.ic
.endc
}]
    lassign [simulate anchor "rangmc supply ramp at VTUNE = $vtune V" $body] name
    set handle [open [file join [told DIR] $name.ic]]
    set text [read $handle]
    close $handle
    set count [regsub -all -line {^\.ic } $text {.nodeset } text]
    if {$count < 10} {
        return -code error "$name.ic holds $count node voltages"
    }
    # KLU (bench::klu) refuses a nodeset on a node that has no entry of its
    # own in the matrix, and spice::run then fails the run. Three such nodes
    # were seen, and none needs a nodeset: the harness's cm and tuneset,
    # which only ideal sources touch, and rmid, the midpoint of gmbuf's (and
    # gm's) resistor pair, which only the two resistors touch.
    regsub -all -line {^\.nodeset v\((cm|tuneset|[^)]*\.rmid)\) = .*\n} $text {} text
    # ngspice clears each nodeset's row against every node at each Newton
    # step of the operating point, which cost 1.5 ms a nodeset and op at tt,
    # most of the op's time. The kit resistors' thermal nodes (dt, held at
    # 0 V with self-heating off) and the MIM capacitors' inner nodes (.1,
    # at their plate) were 440 of the 1026 nodesets; without them the op
    # took the same 21 steps to the same node voltages in 43 percent less
    # time (stab deck at tt, 27 C).
    regsub -all -line {^\.nodeset v\([^)]*\.(dt|1)\) = .*\n} $text {} text
    set nodeset [file join [told DIR] $name.nodeset]
    set handle [open $nodeset w]
    puts -nonewline $handle $text
    close $handle
}

# Runs one deck in the bench's own folder; @RUN@ in the body names its files.
# Returns the run's name and its log.
proc bench::simulate {stem title body {harness ""}} {
    variable runs
    incr runs
    set name [format "%s_%02d" $stem $runs]
    set log [spice::run [told DIR] $name [deck $title [string map [list @RUN@ $name] $body] $harness]]
    return [list $name $log]
}

# Runs several decks of one stem at once, each given as {title body}, and
# returns their run names in order
proc bench::simulate_together {stem decks {harness ""}} {
    variable runs
    set names {}
    set texts {}
    foreach entry $decks {
        lassign $entry title body
        incr runs
        set name [format "%s_%02d" $stem $runs]
        lappend names $name
        lappend texts [deck $title [string map [list @RUN@ $name] $body] $harness]
    }
    spice::run_together [told DIR] $names $texts
    return $names
}

proc bench::table {name} {
    return [measure::drop_repeats [measure::read_table [file join [told DIR] $name.txt]]]
}

# ----------------------------------------------------------------------------
# AC response
# ----------------------------------------------------------------------------

# The AC, stab and test-mode decks solve with KLU, which gave the same loop
# gains to all nine printed digits (stab at tt, 27 C) and the same test-mode
# frequency to 0.001 percent as ngspice's default Sparse, in less time (15 to
# 20 percent less for the test-mode transient, a third less for the stab
# decks). ngspice's noise analysis refuses KLU, so the noise deck keeps
# Sparse, and so do the supply ramps from 0 V: from zero supply, KLU fell to
# steps of 0.25 ns and had not reached 0.7 us of the 3 us ramp after 300 s,
# where Sparse took 10 s.
proc bench::klu {} {
    return ".options klu"
}

# Supply, TEST low and a differential AC input of 1 V at one VTUNE
proc bench::ac_sources {vtune} {
    return [string map [list @VTUNE@ $vtune] {
.param vtune_set=@VTUNE@
vvdd    VDD  0 dc {vdd}
vtest   TEST 0 dc 0
vinp    srcp cm dc 0 ac  0.5
vinn    srcn cm dc 0 ac -0.5
}]
}

# The AC responses of a bench come from one ngspice session on the filter
# (spice::open_session), opened at the first response, which keeps only the
# outputs. Each response sets the harness's VTUNE source with alter and
# solves the operating point again from the supply ramp's nodesets, as a
# deck of its own would.
proc bench::ac_session {} {
    variable session
    variable runs
    if {$session eq ""} {
        incr runs
        set name [format "acsession_%02d" $runs]
        set session [spice::open_session [told DIR] $name \
            [deck "rangmc AC responses, VTUNE set by alter" "[klu][ac_sources 0]"]]
        spice::session_step session {{set wr_singlescale} {set wr_vecnames} {save v(outp) v(outn)}}
    }
    return $session
}

# The session ends with the bench: its ngspice is told to quit and waited
# for, so that no process outlives the bench and its CPU time is counted
# with the bench's. tclsh ends every script through the exit command.
proc bench::end_session {} {
    variable session
    if {$session ne ""} {
        spice::close_session $session
        set session ""
    }
}

rename ::exit ::bench::tcl_exit
proc ::exit {{code 0}} {
    bench::end_session
    ::bench::tcl_exit $code
}

# Differential gain in dB at one VTUNE, 10 kHz to 1 GHz unless told
proc bench::response {vtune {points 100} {start 10k} {stop 1g}} {
    variable session
    variable runs
    ac_session
    incr runs
    set name [format "ac_%02d" $runs]
    spice::session_step session [list \
        "alter @vtune\[dc\] = $vtune" \
        "ac dec $points $start $stop" \
        "let gain = db(v(OUTP) - v(OUTN))" \
        "wrdata $name.txt gain"]
    set data [table $name]
    return [dict create freq [lindex [dict values $data] 0] gain [dict get $data gain]]
}

proc bench::cutoff_at {vtune} {
    set data [response $vtune]
    return [expr {[measure::cutoff [dict get $data freq] [dict get $data gain]] / 1e6}]
}

# Cutoff in MHz at one VTUNE, or below or above where it lies outside a
# tenth to four times the target. The sweep runs from target/1000, so that
# fc/100 lies inside, to 4 target. AC points cost about 2 ms each against
# about 1 s for the operating point, which ngspice solves again for every ac
# command, so one wide sweep is the cheapest way to give the search a value
# wherever it steps.
proc bench::band_cutoff {target_mhz vtune} {
    set data [response $vtune 100 [expr {$target_mhz * 1e3}] [expr {$target_mhz * 4e6}]]
    set fc [measure::band_cutoff [dict get $data freq] [dict get $data gain]]
    if {$fc in {below above}} {
        return $fc
    }
    return [expr {$fc / 1e6}]
}

# Fails unless fc lies within 0.2 percent of the target
proc bench::check_cutoff {target_mhz fc_mhz} {
    if {abs($fc_mhz / $target_mhz - 1.0) > 0.002} {
        return -code error "the $target_mhz MHz setting gives fc = [format %.5g $fc_mhz] MHz,\
            more than 0.2 percent off"
    }
}

# VTUNE of the given cutoff, or "" where the tuning range does not reach it.
# Every cutoff found at this corner seeds the next search. The first step
# assumes that log fc rises by 1.8 per volt, as near the 15 MHz setting at tt.
# The count is 16 runs: at slow and -40 C the 30 MHz setting lies where fc
# flattens towards the top of its range (31.6 MHz), and the noise bench's
# search, which has no earlier cutoffs, spent 10 runs without reaching it.
proc bench::setting {target_mhz {count 16}} {
    return [measure::find_setting [list bench::band_cutoff $target_mhz] \
        0.0 [vdd] $target_mhz $count 1.8 ::bench::cutoffs]
}

# The settings of the given cutoffs that the tuning range reaches, as a
# dictionary of target and {vtune fc_mhz}, each VTUNE printed as vtuneNN_v.
# A setting out of reach is noted and left out.
proc bench::settings {targets} {
    variable cutoffs
    variable runs
    set found [dict create]
    foreach target $targets {
        set before $runs
        set vtune [setting $target]
        note "the $target MHz search took [expr {$runs - $before}] AC runs"
        if {$vtune eq ""} {
            note "the $target MHz setting is outside the tuning range"
            continue
        }
        set fc [dict get $cutoffs $vtune]
        check_cutoff $target $fc
        figure vtune${target}_v $vtune
        dict set found $target [list $vtune $fc]
    }
    return $found
}

# ----------------------------------------------------------------------------
# Plain decks that probe gm's devices
# ----------------------------------------------------------------------------
# The extraction renames gm's devices, so a deck's probes of them are found
# again by their nets (netlist::probes): each device by its gate and drain.

source [file join $bench::root tcl netlist.tcl]

namespace eval bench {
    variable gmDevices {
        m1p   {INP d1p}   m1n   {INN d1n}   m2p   {gp xp}     m2n   {gn xn}
        mtp   {vtp ap}    mtn   {vtp an}    mbp   {vbb d1p}   mbn   {vbb d1n}
        msp   {vbo snp}   msn   {vbo snn}   mfp   {cmc snp}   mfn   {cmc snn}
        mncp  {vcn OUTP}  mncn  {vcn OUTN}  mcap  {vcl kp}    mcan  {vcl kn}
        mc2p  {vcq OUTN}  mc2n  {vcq OUTP}  mlcp  {gp VSS}    mlcn  {gn VSS}
    }
}

# Runs the deck PATH once, with its probes of the gm instances INSTANCES
# rewritten for the netlist in use, and prints its "name = number" lines as
# figures
proc bench::probed_deck {path instances} {
    variable root
    variable gmDevices
    set handle [open [told NETLIST]]
    set cells [read $handle]
    close $handle
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle
    set title [lindex $lines 0]
    set body [join [lrange $lines 1 end] \n]
    regsub -all -line {^\.include\s+harness\.spice\s*$} $body \
        ".include [file join $root benches harness.spice]" body
    set body [netlist::probes $body $cells gm $instances $gmDevices]
    set stem [file rootname [file tail $path]]
    set log [spice::run [told DIR] $stem \
        [join [list $title ".include [told HEADER]" ".include [told NETLIST]" $body] \n]]
    set values [spice::values $log]
    if {[dict size $values] == 0} {
        return -code error "$stem printed no figure"
    }
    dict for {name value} $values {
        puts "$name = $value"
    }
    flush stdout
}

# ----------------------------------------------------------------------------
# Loop margins
# ----------------------------------------------------------------------------
# PROBES lists Tian's probes as {name loop source node unstable}: the probe's
# zero-volt source, the node that it returns to, and the right-half-plane
# poles of the opened loop. A probe's sources take their AC values from the
# parameters pv_NAME and pi_NAME, which are all zero here. SOURCES holds the
# deck's supplies and inputs.

# Phase margins of the probes opened in RUNS, a list of {sources phases}:
# each run is one deck and one ngspice, and each of its phases is
# {commands opened}, the ngspice commands that set the phase up (an alter of
# VTUNE or of a load) and the probes that it opens. The result has one
# dictionary of probe and measure::phase_margin's result for each phase, in
# order. Each injection is set in turn with alter; the netlist is read once
# for all of a run's phases, and the runs go side by side.
proc bench::loop_margins {stem probes runs harness} {
    set params {}
    set entries [dict create]
    foreach {name loop source node unstable} $probes {
        lappend params "pv_$name=0" "pi_$name=0"
        dict set entries $name [list $source $node $unstable]
    }

    set decks {}
    foreach run $runs {
        lassign $run sources phases
        set steps {}
        set saved {}
        set number 0
        foreach phase $phases {
            lassign $phase commands opened
            incr number
            lappend steps {*}$commands
            foreach probe $opened {
                if {![dict exists $entries $probe]} {
                    return -code error "bench::loop_margins: no probe $probe"
                }
                lassign [dict get $entries $probe] source node
                lappend saved "v($node)" "$source#branch"
                set current [regsub {^v\.} [regsub {vprobe_} $source iprobe_] i.]
                foreach {kind on off} [list v $source "" i $current $source] {
                    if {$off ne ""} {
                        lappend steps "alter @$off\[acmag\] = 0"
                    }
                    lappend steps "alter @$on\[acmag\] = 1" \
                        "ac dec 20 10k 10g" \
                        "let ret = v($node)" \
                        "let cur = i($source)" \
                        "let ret_re = real(ret)" \
                        "let ret_im = imag(ret)" \
                        "let cur_re = real(cur)" \
                        "let cur_im = imag(cur)" \
                        "wrdata @RUN@_${number}_${probe}_$kind.txt ret_re ret_im cur_re cur_im"
                }
                lappend steps "alter @$current\[acmag\] = 0"
            }
        }
        # Only the probed nodes and currents are kept: keeping every node of
        # every sweep took a quarter of the run's time.
        set body [klu][string map [list @PARAMS@ [join $params] @SAVED@ [join [lsort -unique $saved]] \
            @STEPS@ [join $steps \n]] {
.param @PARAMS@

.control
set wr_singlescale
set wr_vecnames
save @SAVED@
@STEPS@
.endc
}]
        set titles {}
        foreach phase $phases {
            lappend titles [join [lindex $phase 1] {, }]
        }
        lappend decks [list "loops [join $titles {; }]" $sources$body]
    }
    set names [simulate_together $stem $decks $harness]

    set results {}
    foreach run $runs name $names {
        set number 0
        foreach phase [lindex $run 1] {
            incr number
            set result [dict create]
            foreach probe [lindex $phase 1] {
                set unstable [lindex [dict get $entries $probe] 2]
                set voltage [table ${name}_${number}_${probe}_v]
                set current [table ${name}_${number}_${probe}_i]
                lassign [measure::tian_loop_gain \
                    [dict get $voltage ret_re] [dict get $voltage ret_im] \
                    [dict get $current cur_re] [dict get $current cur_im]] loop_re loop_im
                dict set result $probe [measure::phase_margin [lindex [dict values $voltage] 0] \
                    $loop_re $loop_im $unstable]
            }
            lappend results $result
        }
    }
    return $results
}
