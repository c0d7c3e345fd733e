# ============================================================================
# measure.test
# Known-answer tests of the measurement procs
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root tcl measure.tcl]
source [file join $root tcl spice.tcl]

# Known misses run only on request (-constraints knownMiss)
testConstraint knownMiss [expr {"knownMiss" in [configure -constraints]}]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    rangmc-measure-[pid]]
file mkdir $scratch

# ============================================================================
# Helpers
# ============================================================================

# -result is {expected tolerance}
proc matchAbsolute {expected actual} {
    lassign $expected value tolerance
    expr {[string is double -strict $actual] && abs($actual - $value) <= $tolerance}
}
proc matchRelative {expected actual} {
    lassign $expected value tolerance
    expr {[string is double -strict $actual] && abs($actual - $value) <= $tolerance * abs($value)}
}
customMatch absolute matchAbsolute
customMatch relative matchRelative

set pi [expr {acos(-1.0)}]

proc logSweep {start stop perDecade} {
    set result {}
    set steps [expr {int(round(log10($stop / $start) * $perDecade))}]
    for {set k 0} {$k <= $steps} {incr k} {
        lappend result [expr {$start * 10.0 ** (double($k) / $perDecade)}]
    }
    return $result
}

# Gain in dB of a named closed-form response at f
proc lowpassDb {fp f} {
    expr {-10.0 * log10(1.0 + ($f / $fp) ** 2)}
}
proc chebyshevDb {fp f} {
    set epsilon2 [expr {10.0 ** 0.05 - 1.0}]
    set x [expr {$f / $fp}]
    set t3 [expr {4.0 * $x ** 3 - 3.0 * $x}]
    expr {-10.0 * log10(1.0 + $epsilon2 * $t3 * $t3)}
}
# Low-pass at fp behind a high-pass at fh, with a flat gain offset
proc shelfDb {fp fh offset f} {
    expr {$offset + [lowpassDb $fp $f] + 10.0 * log10(($f / $fh) ** 2 / (1.0 + ($f / $fh) ** 2))}
}

proc table {command freqs} {
    set result {}
    foreach f $freqs {
        lappend result [{*}$command $f]
    }
    return $result
}

# Exact fixed point of the cutoff definition, by bisection on the closed form
proc exactCutoff {command lo hi} {
    for {set k 0} {$k < 200} {incr k} {
        set middle [expr {0.5 * ($lo + $hi)}]
        set excess [expr {[{*}$command $middle] - [{*}$command [expr {$middle / 100.0}]] + 3.0}]
        if {$excess > 0} {
            set lo $middle
        } else {
            set hi $middle
        }
    }
    return [expr {0.5 * ($lo + $hi)}]
}

# Time points with a fixed-seed jitter, as a simulator would place them
proc jitteredTimes {stop step} {
    set seed 12345
    set result {0.0}
    set t 0.0
    while {$t < $stop} {
        set seed [expr {(1103515245 * $seed + 12345) % 2147483648}]
        set t [expr {min($stop, $t + $step * (0.5 + double($seed) / 2147483648))}]
        lappend result $t
    }
    return $result
}

proc writeFile {name text} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# ============================================================================
# read_table
# ============================================================================

set acTable [measure::read_table [file join $cases rc_lowpass_ac.dat]]

test read_table-1.1 {ngspice complex AC table gives real and imaginary columns} -body {
    list [dict keys $acTable] [llength [dict get $acTable frequency]] \
        [lindex [dict get $acTable frequency] 0]
} -result {{frequency re(v(out)) im(v(out))} 251 1.00000000e+03}

test read_table-1.2 {ngspice transient table} -body {
    set tran [measure::read_table [file join $cases rc_lowpass_tran.dat]]
    list [dict keys $tran] [llength [dict get $tran time]] [lindex [dict get $tran time] end]
} -result {{time v(in) v(out)} 201 2.00000000e-06}

# Pole at 1/(2 pi 1k 159.1549p). The cutoff sits 3 dB below the gain at fc/100.
test read_table-1.3 {cutoff of the ngspice RC table} -body {
    set gains {}
    foreach re [dict get $acTable re(v(out))] im [dict get $acTable im(v(out))] {
        lappend gains [expr {20.0 * log10(hypot($re, $im))}]
    }
    measure::cutoff [dict get $acTable frequency] $gains
} -match relative -result [list [expr {sqrt((10.0 ** 0.3 - 1.0) / (1.0 - 10.0 ** 0.3 * 1e-4)) \
    / (2.0 * $pi * 1e3 * 159.1549e-12)}] 5e-4]

test drop_repeats-1.1 {a repeated abscissa keeps its first row} -body {
    measure::drop_repeats {time {0 1 1 2 3 3} v {5 6 7 8 9 10}}
} -result {time {0 1 2 3} v {5 6 8 9}}

test drop_repeats-1.2 {an abscissa that goes back fails} -body {
    measure::drop_repeats {time {0 2 1} v {5 6 7}}
} -returnCodes error -match glob -result {*goes back at 1*}

test drop_repeats-1.3 {a short column fails} -body {
    measure::drop_repeats {time {0 1 2} v {5 6}}
} -returnCodes error -match glob -result {*not as long*}

test drop_repeats-1.4 {a table of ngspice's transient file without repeats is unchanged} -body {
    expr {[measure::drop_repeats $tran] eq $tran}
} -result 1

test read_table-1.4 {blank lines after the header are skipped} -body {
    set path [writeFile blank.dat " time v(a)\n 0 1\n\n 1 2\n\n"]
    measure::read_table $path
} -result {time {0 1} v(a) {1 2}}

test read_table-1.5 {tone of the ngspice source, a 1 MHz sine} -body {
    set tran [measure::read_table [file join $cases rc_lowpass_tran.dat]]
    set result [measure::tone [dict get $tran time] [dict get $tran v(in)] 1e6 0 2e-6]
    list [expr {abs([dict get $result amplitude] - 1.0) < 1e-3}] \
         [expr {abs([dict get $result phase] + 90.0) < 0.2}]
} -result {1 1}

test read_table-2.1 {missing file fails} -body {
    measure::read_table [file join $scratch no_such_file.dat]
} -returnCodes error -match glob -result {*no such file*}

test read_table-2.2 {empty file fails} -body {
    measure::read_table [writeFile empty.dat ""]
} -returnCodes error -match glob -result {*is empty*}

test read_table-2.3 {header with no names fails} -body {
    measure::read_table [writeFile noheader.dat "   \n 0 1\n 1 2\n"]
} -returnCodes error -match glob -result {*header with no names*}

test read_table-2.4 {numbers in place of a header fail} -body {
    measure::read_table [writeFile numbers.dat " 0 1\n 1 2\n"]
} -returnCodes error -match glob -result {*number*header*}

test read_table-2.5 {row with too few fields fails} -body {
    measure::read_table [writeFile short.dat " time v(a) v(b)\n 0 1 2\n 1 2\n"]
} -returnCodes error -match glob -result {*row 3 has 2 fields*}

test read_table-2.6 {row with too many fields fails} -body {
    measure::read_table [writeFile long.dat " time v(a)\n 0 1\n 1 2 3\n"]
} -returnCodes error -match glob -result {*row 3 has 3 fields*}

test read_table-2.7 {nan fails} -body {
    measure::read_table [writeFile nan.dat " time v(a)\n 0 1\n 1 nan\n"]
} -returnCodes error -match glob -result {*"nan"*not a number*}

test read_table-2.8 {inf fails} -body {
    measure::read_table [writeFile inf.dat " time v(a)\n 0 -inf\n 1 2\n"]
} -returnCodes error -match glob -result {*"-inf"*not a number*}

test read_table-2.9 {garbled field fails} -body {
    measure::read_table [writeFile garbled.dat " time v(a)\n 0 1.0e-3x\n 1 2\n"]
} -returnCodes error -match glob -result {*"1.0e-3x"*not a number*}

test read_table-2.10 {header without data fails} -body {
    measure::read_table [writeFile headeronly.dat " time v(a)\n"]
} -returnCodes error -match glob -result {*no data*}

test read_table-2.11 {a name repeated apart fails} -body {
    measure::read_table [writeFile repeated.dat " time v(a) v(b) v(a)\n 0 1 2 3\n"]
} -returnCodes error -match glob -result {*repeats the column name v(a)*}

test read_table-2.12 {ngspice table cut in the middle of a row fails} -body {
    set channel [open [file join $cases rc_lowpass_ac.dat] r]
    set text [read $channel]
    close $channel
    measure::read_table [writeFile truncated.dat [string range $text 0 end-20]]
} -returnCodes error -match glob -result {*row 252 has 2 fields*}

# ============================================================================
# interp, interp_log and crossings
# ============================================================================

test interp-1.1 {straight line} -body {
    measure::interp {0 1 2 4} {1 4 7 13} 2.5
} -match absolute -result {8.5 1e-12}

test interp-1.2 {end points} -body {
    list [measure::interp {0 1 2} {5 6 9} 0] [measure::interp {0 1 2} {5 6 9} 2]
} -result {5.0 9.0}

test interp-1.3 {linear in log10 x} -body {
    measure::interp_log {1e3 1e4 1e5} {60 80 100} 3.7e4
} -match absolute -result [list [expr {20.0 * log10(3.7e4)}] 1e-9]

test interp-2.1 {outside the data fails} -body {
    measure::interp {0 1 2} {0 1 2} 2.5
} -returnCodes error -match glob -result {*outside*}

test interp-2.2 {unequal lengths fail} -body {
    measure::interp {0 1 2} {0 1} 0.5
} -returnCodes error -match glob -result {*unequal length*}

test interp-2.3 {one point fails} -body {
    measure::interp {0} {0} 0
} -returnCodes error -match glob -result {*fewer than 2 points*}

test interp-2.4 {non-monotonic abscissa fails} -body {
    measure::interp {0 2 1 3} {0 1 2 3} 0.5
} -returnCodes error -match glob -result {*not strictly increasing*}

test interp-2.5 {non-number fails} -body {
    measure::interp {0 1 2} {0 abc 2} 0.5
} -returnCodes error -match glob -result {*"abc"*not a number*}

test interp-2.6 {log variant refuses zero frequency} -body {
    measure::interp_log {0 1 2} {0 1 2} 1
} -returnCodes error -match glob -result {*must be positive*}

set sineTimes {}
set sineValues {}
for {set k 0} {$k <= 3000} {incr k} {
    set t [expr {$k / 1000.0}]
    lappend sineTimes $t
    lappend sineValues [expr {sin(2.0 * $pi * $t)}]
}

# sin(2 pi t) = 0.5 rises at 1/12 + k and falls at 5/12 + k
test crossings-1.1 {rising crossings of a sine} -body {
    set found [measure::crossings $sineTimes $sineValues 0.5 rise]
    set worst 0.0
    foreach t $found k {0 1 2} {
        set worst [expr {max($worst, abs($t - (1.0 / 12 + $k)))}]
    }
    list [llength $found] [expr {$worst < 1e-6}]
} -result {3 1}

test crossings-1.2 {falling crossings of a sine} -body {
    set found [measure::crossings $sineTimes $sineValues 0.5 fall]
    set worst 0.0
    foreach t $found k {0 1 2} {
        set worst [expr {max($worst, abs($t - (5.0 / 12 + $k)))}]
    }
    list [llength $found] [expr {$worst < 1e-6}]
} -result {3 1}

test crossings-1.3 {a point on the level counts once} -body {
    list [measure::crossings {0 1 2 3 4} {0 1 2 1 0} 1 rise] \
         [measure::crossings {0 1 2 3 4} {0 1 2 1 0} 1 fall]
} -result {1.0 3.0}

test crossings-2.1 {unknown direction fails} -body {
    measure::crossings {0 1} {0 1} 0.5 both
} -returnCodes error -match glob -result {*rise or fall*}

# ============================================================================
# gain_db_at, cutoff, ripple and attenuation
# ============================================================================

set fine [logSweep 1e3 1e9 200]
set lowpass [table {lowpassDb 1e6} $fine]
set chebyshev [table {chebyshevDb 20e6} $fine]
set shelf [table {shelfDb 1e6 1e3 6.0} $fine]

test gain_db_at-1.1 {first-order pole} -body {
    measure::gain_db_at $fine $lowpass 1e6
} -match absolute -result [list [expr {-10.0 * log10(2.0)}] 1e-3]

test gain_db_at-1.2 {between points} -body {
    measure::gain_db_at $fine $chebyshev 47.3e6
} -match absolute -result [list [chebyshevDb 20e6 47.3e6] 0.02]

test gain_db_at-1.3 {linear in log f between decade points} -body {
    measure::gain_db_at {1e3 1e4 1e5} {0 -20 -40} 3.7e4
} -match absolute -result [list [expr {-20.0 - 20.0 * log10(3.7)}] 1e-9]

test gain_db_at-2.1 {outside the sweep fails} -body {
    measure::gain_db_at $fine $lowpass 2e9
} -returnCodes error -match glob -result {*outside the sweep*}

test cutoff-1.1 {first-order low-pass} -body {
    measure::cutoff $fine $lowpass
} -match relative -result [list [exactCutoff {lowpassDb 1e6} 0.5e6 2e6] 2e-4]

test cutoff-1.2 {third-order 0.5 dB Chebyshev} -body {
    measure::cutoff $fine $chebyshev
} -match relative -result [list [exactCutoff {chebyshevDb 20e6} 20e6 30e6] 2e-4]

test cutoff-1.3 {reference follows fc/100 up a low-frequency slope} -body {
    measure::cutoff $fine $shelf
} -match relative -result [list [exactCutoff {shelfDb 1e6 1e3 6.0} 0.5e6 2e6] 2e-4]

test cutoff-1.4 {Chebyshev cutoff lies 1.1669 times the ripple edge} -body {
    expr {[measure::cutoff $fine $chebyshev] / 20e6}
} -match absolute -result {1.1669 0.0005}

test cutoff-2.1 {fc/100 below the first point fails} -body {
    set short [logSweep 2e4 1e9 200]
    measure::cutoff $short [table {lowpassDb 1e6} $short]
} -returnCodes error -match glob -result {*below the sweep's first point*}

test cutoff-2.2 {no crossing fails} -body {
    measure::cutoff {1e3 1e4 1e5 1e6} {0 -0.5 -1 -2}
} -returnCodes error -match glob -result {*never falls 3 dB*}

test cutoff-2.3 {non-monotonic frequency fails} -body {
    measure::cutoff {1e3 1e5 1e4 1e6} {0 -1 -2 -5}
} -returnCodes error -match glob -result {*not strictly increasing*}

test cutoff-2.4 {unequal lengths fail} -body {
    measure::cutoff {1e3 1e4 1e5} {0 -1}
} -returnCodes error -match glob -result {*unequal length*}

set fcChebyshev [measure::cutoff $fine $chebyshev]

test ripple-1.1 {0.5 dB Chebyshev} -body {
    measure::ripple $fine $chebyshev $fcChebyshev
} -match absolute -result {0.5 2e-3}

# A gain linear in log f has its extremes at the interpolated band edges
test ripple-1.2 {band edges are interpolated} -body {
    set coarse [logSweep 1e3 1e9 10]
    set gains {}
    foreach f $coarse {
        lappend gains [expr {-0.5 * log10($f)}]
    }
    measure::ripple $coarse $gains 3.3e6
} -match absolute -result [list [expr {0.5 * log10(100.0 / 1.1675)}] 1e-9]

# The band of fc = 1.1675 MHz runs from 11.675 kHz to 1 MHz, and the
# quadratics below are 0 dB at one end and -0.8 dB at the other.
test ripple-1.3 {falling gain, largest first} -body {
    set gains {}
    foreach f $fine {
        set x [expr {log10($f / 1.1675e4) / log10(1e6 / 1.1675e4)}]
        lappend gains [expr {-0.8 * $x * $x}]
    }
    measure::ripple $fine $gains 1.1675e6
} -match absolute -result {0.8 1e-5}

test ripple-1.4 {rising gain, smallest first} -body {
    set gains {}
    foreach f $fine {
        set x [expr {log10($f / 1.1675e4) / log10(1e6 / 1.1675e4)}]
        lappend gains [expr {-0.8 * (1.0 - $x) ** 2}]
    }
    measure::ripple $fine $gains 1.1675e6
} -match absolute -result {0.8 1e-5}

test ripple-2.1 {band outside the sweep fails} -body {
    measure::ripple $fine $chebyshev 5e4
} -returnCodes error -match glob -result {*outside the sweep*}

test attenuation-1.1 {Chebyshev at six times the cutoff} -body {
    measure::attenuation $fine $chebyshev $fcChebyshev 6
} -match absolute -result [list [expr {[chebyshevDb 20e6 [expr {$fcChebyshev / 100.0}]] \
    - [chebyshevDb 20e6 [expr {6.0 * $fcChebyshev}]]}] 0.01]

test attenuation-1.2 {first-order at ten times the pole} -body {
    measure::attenuation $fine $lowpass 1e6 10
} -match absolute -result [list [expr {[lowpassDb 1e6 1e4] - [lowpassDb 1e6 1e7]}] 1e-3]

test attenuation-2.1 {stop band outside the sweep fails} -body {
    measure::attenuation $fine $chebyshev 300e6 6
} -returnCodes error -match glob -result {*outside the sweep*}

# ============================================================================
# tone and im3_dbc
# ============================================================================

# Two tones, both third-order products and an offset, on jittered time points
set toneTimes [jitteredTimes 3e-6 1e-9]
set toneValues {}
foreach t $toneTimes {
    lappend toneValues [expr {0.5 \
        + 0.30 * cos(2.0 * $pi * 9e6 * $t + 0.4) \
        + 0.20 * cos(2.0 * $pi * 10e6 * $t - 1.1) \
        + 1.0e-3 * cos(2.0 * $pi * 8e6 * $t + 0.7) \
        + 3.0e-4 * cos(2.0 * $pi * 11e6 * $t)}]
}

test tone-1.1 {amplitude of the 9 MHz tone} -body {
    dict get [measure::tone $toneTimes $toneValues 9e6 1e-6 3e-6] amplitude
} -match relative -result {0.30 1e-3}

test tone-1.2 {amplitude of the 10 MHz tone} -body {
    dict get [measure::tone $toneTimes $toneValues 10e6 1e-6 3e-6] amplitude
} -match relative -result {0.20 1e-3}

test tone-1.3 {amplitude of the 8 MHz product} -body {
    dict get [measure::tone $toneTimes $toneValues 8e6 1e-6 3e-6] amplitude
} -match relative -result {1.0e-3 1e-2}

test tone-1.4 {amplitude of the 11 MHz product} -body {
    dict get [measure::tone $toneTimes $toneValues 11e6 1e-6 3e-6] amplitude
} -match relative -result {3.0e-4 3e-2}

test tone-1.5 {phases against simulation time} -body {
    set first [dict get [measure::tone $toneTimes $toneValues 9e6 1e-6 3e-6] phase]
    set second [dict get [measure::tone $toneTimes $toneValues 10e6 1e-6 3e-6] phase]
    list [expr {abs($first - 0.4 * 180.0 / $pi) < 0.1}] \
         [expr {abs($second + 1.1 * 180.0 / $pi) < 0.1}]
} -result {1 1}

test tone-1.6 {a sine lags a cosine by 90 degrees} -body {
    set values {}
    foreach t $toneTimes {
        lappend values [expr {sin(2.0 * $pi * 5e6 * $t)}]
    }
    dict get [measure::tone $toneTimes $values 5e6 0 2e-6] phase
} -match absolute -result {-90.0 0.1}

test tone-2.1 {fewer than 2 periods fails} -body {
    measure::tone $toneTimes $toneValues 1e6 1e-6 2e-6
} -returnCodes error -match glob -result {*fewer than 2*}

test tone-2.2 {window outside the data fails} -body {
    measure::tone $toneTimes $toneValues 9e6 2e-6 4e-6
} -returnCodes error -match glob -result {*outside the data*}

test tone-2.3 {window of partial periods fails} -body {
    measure::tone $toneTimes $toneValues 9e6 1e-6 2.05e-6
} -returnCodes error -match glob -result {*not a whole number*}

test tone-2.4 {reversed window fails} -body {
    measure::tone $toneTimes $toneValues 9e6 2e-6 1e-6
} -returnCodes error -match glob -result {*not after its start*}

test im3_dbc-1.1 {larger product over smaller tone} -body {
    measure::im3_dbc {0.30 0.20 1.0e-3 3.0e-4}
} -match absolute -result [list [expr {20.0 * log10(1.0e-3 / 0.20)}] 1e-9]

test im3_dbc-1.2 {same with tones and products in the other order} -body {
    measure::im3_dbc {0.20 0.30 3.0e-4 1.0e-3}
} -match absolute -result [list [expr {20.0 * log10(1.0e-3 / 0.20)}] 1e-9]

test im3_dbc-1.3 {from measured tones} -body {
    set amplitudes {}
    foreach f {9e6 10e6 8e6 11e6} {
        lappend amplitudes [dict get [measure::tone $toneTimes $toneValues $f 1e-6 3e-6] amplitude]
    }
    measure::im3_dbc $amplitudes
} -match absolute -result [list [expr {20.0 * log10(1.0e-3 / 0.20)}] 0.1]

test im3_dbc-2.1 {three amplitudes fail} -body {
    measure::im3_dbc {0.3 0.2 1e-3}
} -returnCodes error -match glob -result {*expected 4 amplitudes*}

test im3_dbc-2.2 {zero tone fails} -body {
    measure::im3_dbc {0.3 0 1e-3 1e-4}
} -returnCodes error -match glob -result {*must be positive*}

# ============================================================================
# edge_frequency and peak_swing
# ============================================================================

# 12.5 MHz pulse train: 7 ns delay, 2 ns edges, 22 ns high. Rising edges
# cross 0.5 at 8 ns + k 80 ns, falling ones at 32 ns + k 80 ns.
proc pulse {t} {
    set phase [expr {fmod($t - 7e-9, 80e-9)}]
    if {$t < 7e-9} {
        return 0.0
    }
    if {$phase < 2e-9} {
        return [expr {$phase / 2e-9}]
    }
    if {$phase < 24e-9} {
        return 1.0
    }
    if {$phase < 26e-9} {
        return [expr {1.0 - ($phase - 24e-9) / 2e-9}]
    }
    return 0.0
}
set pulseTimes [jitteredTimes 3.5e-6 0.4e-9]
set pulseValues {}
foreach t $pulseTimes {
    lappend pulseValues [pulse $t]
}

test edge_frequency-1.1 {count and frequency} -body {
    set result [measure::edge_frequency $pulseTimes $pulseValues 0.5 2e-6 3e-6]
    list [dict get $result count] [format %.6g [dict get $result frequency]]
} -result {13 1.25e+07}

test edge_frequency-1.2 {first and last are rising edges} -body {
    set result [measure::edge_frequency $pulseTimes $pulseValues 0.5 2e-6 3e-6]
    list [expr {abs([dict get $result first] - 2008e-9) < 1e-12}] \
         [expr {abs([dict get $result last] - 2968e-9) < 1e-12}]
} -result {1 1}

test edge_frequency-1.3 {a slower train in the same window} -body {
    set values {}
    foreach t $pulseTimes {
        lappend values [expr {cos(2.0 * $pi * 3.3e6 * $t) > 0 ? 1.0 : 0.0}]
    }
    dict get [measure::edge_frequency $pulseTimes $values 0.5 2e-6 3e-6] frequency
} -match relative -result {3.3e6 2e-3}

test edge_frequency-2.1 {one edge fails} -body {
    measure::edge_frequency $pulseTimes $pulseValues 0.5 2e-6 2.05e-6
} -returnCodes error -match glob -result {*1 rising edges*fewer than 2*}

test edge_frequency-2.2 {flat signal fails} -body {
    measure::edge_frequency {0 1e-6 2e-6 3e-6} {0 0 0 0} 0.5 0 3e-6
} -returnCodes error -match glob -result {*0 rising edges*}

test edge_frequency-2.3 {window past the data fails} -body {
    measure::edge_frequency $pulseTimes $pulseValues 0.5 3e-6 4e-6
} -returnCodes error -match glob -result {*outside the data*}

set swingTimes [jitteredTimes 2e-6 1e-9]
test peak_swing-1.1 {positive peak larger} -body {
    set values {}
    foreach t $swingTimes {
        lappend values [expr {0.3 + 0.4 * sin(2.0 * $pi * 5e6 * $t)}]
    }
    measure::peak_swing $swingTimes $values 0.5e-6 1.5e-6
} -match absolute -result {0.7 1e-4}

test peak_swing-1.2 {negative peak larger} -body {
    set values {}
    foreach t $swingTimes {
        lappend values [expr {-0.3 + 0.4 * sin(2.0 * $pi * 5e6 * $t)}]
    }
    measure::peak_swing $swingTimes $values 0.5e-6 1.5e-6
} -match absolute -result {0.7 1e-4}

test peak_swing-1.3 {window end is interpolated} -body {
    measure::peak_swing {0 0.5e-6 1e-6 1.5e-6 2e-6} {0 -0.5 -1 -1.5 -2} 0.2e-6 1.25e-6
} -match absolute -result {1.25 1e-12}

test peak_swing-2.1 {window outside the data fails} -body {
    measure::peak_swing {0 1e-6} {0 1} 0 2e-6
} -returnCodes error -match glob -result {*outside the data*}

# ============================================================================
# tian_loop_gain and phase_margin
# ============================================================================

# T(s) = gm / ((1/R1 + s C1)(1 + s R2 C2) + s C2) of the loops in tests/cases
proc loopExact {f} {
    set gm 10e-3
    set r1 10e3
    set c1 1e-12
    set r2 1e3
    set c2 2e-12
    set w [expr {2.0 * acos(-1.0) * $f}]
    set real [expr {1.0 / $r1 - $w * $c1 * $w * $r2 * $c2}]
    set imaginary [expr {$w * $r2 * $c2 / $r1 + $w * $c1 + $w * $c2}]
    set size [expr {$real * $real + $imaginary * $imaginary}]
    list [expr {$gm * $real / $size}] [expr {-$gm * $imaginary / $size}]
}

proc loopExactMargin {} {
    set lo 1e6
    set hi 1e10
    for {set k 0} {$k < 200} {incr k} {
        set middle [expr {sqrt($lo * $hi)}]
        lassign [loopExact $middle] re im
        if {hypot($re, $im) > 1.0} {
            set lo $middle
        } else {
            set hi $middle
        }
    }
    lassign [loopExact $lo] re im
    list [expr {180.0 + atan2($im, $re) * 180.0 / acos(-1.0)}] $lo
}

# Runs a loop deck from tests/cases and returns {freqs T_re T_im v(ret)}
proc runLoop {name} {
    set channel [open [file join $::cases $name.cir] r]
    set text [read $channel]
    close $channel
    set folder [file join $::scratch $name]
    spice::run $folder $name $text
    set voltage [measure::read_table [file join $folder ${name}_voltage.dat]]
    set current [measure::read_table [file join $folder ${name}_current.dat]]
    lassign [measure::tian_loop_gain \
        [dict get $voltage re(v(ret))] [dict get $voltage im(v(ret))] \
        [dict get $current re(i(vprobe))] [dict get $current im(i(vprobe))]] loopRe loopIm
    list [dict get $voltage frequency] $loopRe $loopIm \
        [dict get $voltage re(v(ret))] [dict get $voltage im(v(ret))]
}

proc worstLoopError {name} {
    lassign [runLoop $name] freqs loopRe loopIm
    set worst 0.0
    foreach f $freqs re $loopRe im $loopIm {
        if {$f in {1e+06 1e+07 1e+08 1e+09 1e+10}
                || [format %.6g $f] in {1e+06 1e+07 1e+08 1e+09 1e+10}} {
            lassign [loopExact $f] exactRe exactIm
            set worst [expr {max($worst, hypot($re - $exactRe, $im - $exactIm) / hypot($exactRe, $exactIm))}]
        }
    }
    return $worst
}

test tian_loop_gain-1.1 {probe in the series resistor against the closed form} -body {
    expr {[worstLoopError loop_series] < 1e-5}
} -result 1

test tian_loop_gain-1.2 {probe at the transconductor output against the closed form} -body {
    expr {[worstLoopError loop_output] < 1e-5}
} -result 1

# Voltage injection alone gives -v(ret)/v(fwd) with v(fwd) = v(ret) + 1, and
# a margin near 65 degrees where the loop has 39.3.
test tian_loop_gain-1.3 {voltage injection alone would be wrong here} -body {
    lassign [runLoop loop_series] freqs loopRe loopIm voltageRe voltageIm
    set plainRe {}
    set plainIm {}
    foreach vr $voltageRe vi $voltageIm {
        set dr [expr {$vr + 1.0}]
        set size [expr {$dr * $dr + $vi * $vi}]
        lappend plainRe [expr {-($vr * $dr + $vi * $vi) / $size}]
        lappend plainIm [expr {-($vi * $dr - $vr * $vi) / $size}]
    }
    set plain [dict get [measure::phase_margin $freqs $plainRe $plainIm] margin]
    lassign [loopExactMargin] margin
    expr {abs($plain - $margin) > 10.0}
} -result 1

test tian_loop_gain-1.4 {phase margin of the simulated loop} -body {
    lassign [runLoop loop_output] freqs loopRe loopIm
    set result [measure::phase_margin $freqs $loopRe $loopIm]
    lassign [loopExactMargin] margin crossover
    list [expr {abs([dict get $result margin] - $margin) < 0.05}] \
         [expr {abs([dict get $result frequency] / $crossover - 1.0) < 1e-3}]
} -result {1 1}

test tian_loop_gain-1.5 {probe turned round is refused by phase_margin} -body {
    set channel [open [file join $cases loop_series.cir] r]
    set text [read $channel]
    close $channel
    set text [string map {"r2a  a   ret" "r2a  a   fwd" "r2b  fwd b" "r2b  ret b"} $text]
    set folder [file join $scratch turned]
    spice::run $folder loop_series $text
    set voltage [measure::read_table [file join $folder loop_series_voltage.dat]]
    set current [measure::read_table [file join $folder loop_series_current.dat]]
    lassign [measure::tian_loop_gain \
        [dict get $voltage re(v(ret))] [dict get $voltage im(v(ret))] \
        [dict get $current re(i(vprobe))] [dict get $current im(i(vprobe))]] loopRe loopIm
    measure::phase_margin [dict get $voltage frequency] $loopRe $loopIm
} -returnCodes error -match glob -result {*phase_margin*}

test tian_loop_gain-2.1 {unequal lengths fail} -body {
    measure::tian_loop_gain {1 2} {0 0} {1} {0 0}
} -returnCodes error -match glob -result {*unequal length*}

test tian_loop_gain-2.2 {non-number fails} -body {
    measure::tian_loop_gain {1 nan} {0 0} {1 1} {0 0}
} -returnCodes error -match glob -result {*not a number*}

# T = A0 / (1 + j f/f1)(1 + j f/f2)
proc twoPole {a0 f1 f2 freqs} {
    set loopRe {}
    set loopIm {}
    foreach f $freqs {
        set real [expr {1.0 - ($f / $f1) * ($f / $f2)}]
        set imaginary [expr {$f / $f1 + $f / $f2}]
        set size [expr {$real * $real + $imaginary * $imaginary}]
        lappend loopRe [expr {$a0 * $real / $size}]
        lappend loopIm [expr {-$a0 * $imaginary / $size}]
    }
    list $loopRe $loopIm
}

# Crossover of the two-pole loop from |T|^2 = 1, a quadratic in f^2
proc twoPoleMargin {a0 f1 f2} {
    set a [expr {1.0 / ($f1 * $f1 * $f2 * $f2)}]
    set b [expr {1.0 / ($f1 * $f1) + 1.0 / ($f2 * $f2)}]
    set c [expr {1.0 - $a0 * $a0}]
    set crossover [expr {sqrt((-$b + sqrt($b * $b - 4.0 * $a * $c)) / (2.0 * $a))}]
    set margin [expr {180.0 - (atan($crossover / $f1) + atan($crossover / $f2)) * 180.0 / acos(-1.0)}]
    list $margin $crossover
}

set loopFreqs [logSweep 1 1e10 200]

test phase_margin-1.1 {two-pole loop} -body {
    lassign [twoPole 1000.0 1e3 1e6 $loopFreqs] loopRe loopIm
    set result [measure::phase_margin $loopFreqs $loopRe $loopIm]
    lassign [twoPoleMargin 1000.0 1e3 1e6] margin crossover
    list [expr {abs([dict get $result margin] - $margin) < 0.02}] \
         [expr {abs([dict get $result frequency] / $crossover - 1.0) < 1e-3}] \
         [format %.0f $margin]
} -result {1 1 52}

# Three poles at 1 MHz and A0 = 100 cross over at 4.5326 MHz with the phase
# at -232.7 degrees, which only an unwrapped phase shows.
test phase_margin-1.2 {negative margin past -180 degrees} -body {
    set loopRe {}
    set loopIm {}
    foreach f $loopFreqs {
        set angle [expr {-3.0 * atan($f / 1e6)}]
        set size [expr {100.0 / (1.0 + ($f / 1e6) ** 2) ** 1.5}]
        lappend loopRe [expr {$size * cos($angle)}]
        lappend loopIm [expr {$size * sin($angle)}]
    }
    set crossover [expr {1e6 * sqrt(100.0 ** (2.0 / 3.0) - 1.0)}]
    set margin [expr {180.0 - 3.0 * atan($crossover / 1e6) * 180.0 / $pi}]
    set result [measure::phase_margin $loopFreqs $loopRe $loopIm]
    list [expr {abs([dict get $result margin] - $margin) < 0.02}] [format %.1f $margin]
} -result {1 -52.7}

# |T| crosses 1 three times, at 1e5 (falling), 1e6 (rising) and 1e7 Hz
# (falling). Magnitude and phase are linear in log f between the listed
# points, so every margin is exact.
proc threeCrossings {phases} {
    set freqs {}
    set loopRe {}
    set loopIm {}
    set magnitudes {40 0 -10 0 10 0 -40}
    set logs {3 5 5.5 6 6.5 7 9}
    for {set k 0} {$k <= 600} {incr k} {
        set x [expr {3.0 + $k / 100.0}]
        lappend freqs [expr {10.0 ** $x}]
        set gain [measure::interp $logs $magnitudes $x]
        set phase [measure::interp $logs $phases $x]
        set size [expr {10.0 ** ($gain / 20.0)}]
        lappend loopRe [expr {$size * cos($phase * acos(-1.0) / 180.0)}]
        lappend loopIm [expr {$size * sin($phase * acos(-1.0) / 180.0)}]
    }
    list $freqs $loopRe $loopIm
}

test phase_margin-1.3 {smallest margin at the rising crossing} -body {
    lassign [threeCrossings {0 -120 -135 -150 -120 -100 -100}] freqs loopRe loopIm
    set result [measure::phase_margin $freqs $loopRe $loopIm]
    list [format %.6f [dict get $result margin]] [format %.6g [dict get $result frequency]]
} -result {30.000000 1e+06}

test phase_margin-1.4 {smallest margin at the first crossing} -body {
    lassign [threeCrossings {0 -150 -135 -120 -110 -100 -100}] freqs loopRe loopIm
    set result [measure::phase_margin $freqs $loopRe $loopIm]
    list [format %.6f [dict get $result margin]] [format %.6g [dict get $result frequency]]
} -result {30.000000 100000}

test phase_margin-1.5 {smallest margin at the last crossing} -body {
    lassign [threeCrossings {0 -100 -110 -120 -130 -170 -170}] freqs loopRe loopIm
    set result [measure::phase_margin $freqs $loopRe $loopIm]
    list [format %.6f [dict get $result margin]] [format %.6g [dict get $result frequency]]
} -result {10.000000 1e+07}

# A loop opened round one right-half-plane pole: |T| falls from 40 dB to
# -40 dB while arg T climbs to +260 degrees at the 1 MHz crossover, so T
# has turned once round -1, counter-clockwise, and passes it 80 degrees
# clear. Magnitude and phase are linear in log f between the points.
proc climbingLoop {} {
    set freqs {}
    set loopRe {}
    set loopIm {}
    for {set k 0} {$k <= 600} {incr k} {
        set x [expr {3.0 + $k / 100.0}]
        lappend freqs [expr {10.0 ** $x}]
        set gain [measure::interp {3 6 9} {40 0 -40} $x]
        set phase [measure::interp {3 6 9} {0 260 180} $x]
        set size [expr {10.0 ** ($gain / 20.0)}]
        lappend loopRe [expr {$size * cos($phase * acos(-1.0) / 180.0)}]
        lappend loopIm [expr {$size * sin($phase * acos(-1.0) / 180.0)}]
    }
    list $freqs $loopRe $loopIm
}

test phase_margin-1.6 {one right-half-plane pole counts from +180 degrees} -body {
    lassign [climbingLoop] freqs loopRe loopIm
    set result [measure::phase_margin $freqs $loopRe $loopIm 1]
    list [format %.3f [dict get $result margin]] [format %.4g [dict get $result frequency]]
} -result {80.000 1e+06}

test phase_margin-1.7 {a right-half-plane pole left uncounted fails} -body {
    lassign [climbingLoop] freqs loopRe loopIm
    measure::phase_margin $freqs $loopRe $loopIm
} -returnCodes error -match glob -result {*more right-half-plane poles than 0*}

test phase_margin-1.9 {a pole counted that the loop does not have gives a negative margin} -body {
    lassign [twoPole 1000.0 1e3 1e6 $loopFreqs] loopRe loopIm
    lassign [twoPoleMargin 1000.0 1e3 1e6] margin
    set result [measure::phase_margin $loopFreqs $loopRe $loopIm 1]
    expr {abs([dict get $result margin] - ($margin - 360.0)) < 0.02}
} -result 1

test phase_margin-1.8 {a count that is not a whole number fails} -body {
    lassign [twoPole 1000.0 1e3 1e6 $loopFreqs] loopRe loopIm
    measure::phase_margin $loopFreqs $loopRe $loopIm one
} -returnCodes error -match glob -result {*count of unstable poles*}

test phase_margin-2.1 {|T| below 1 at the lowest frequency fails} -body {
    lassign [twoPole 0.5 1e3 1e6 $loopFreqs] loopRe loopIm
    measure::phase_margin $loopFreqs $loopRe $loopIm
} -returnCodes error -match glob -result {*below 1 at the lowest frequency*}

test phase_margin-2.2 {no crossover fails} -body {
    lassign [twoPole 1e12 1e3 1e6 [logSweep 1 1e6 50]] loopRe loopIm
    measure::phase_margin [logSweep 1 1e6 50] $loopRe $loopIm
} -returnCodes error -match glob -result {*never crosses 1*}

test phase_margin-2.3 {positive feedback fails} -body {
    lassign [twoPole -1000.0 1e3 1e6 $loopFreqs] loopRe loopIm
    measure::phase_margin $loopFreqs $loopRe $loopIm
} -returnCodes error -match glob -result {*not a negative-feedback loop gain*}

test phase_margin-2.4 {unequal lengths fail} -body {
    measure::phase_margin {1 10 100} {100 10} {0 0 0}
} -returnCodes error -match glob -result {*unequal length*}

# ============================================================================
# spread
# ============================================================================

test spread-1.1 {mean and sample sigma of a known set} -body {
    set result [measure::spread {2 4 4 4 5 5 7 9}]
    list [dict get $result mean] [format %.6f [dict get $result sigma]]
} -result {5.0 2.138090}

test spread-1.2 {the order of the values does not matter} -body {
    expr {[measure::spread {0.9 0.8}] eq [measure::spread {0.8 0.9}]}
} -result 1

test spread-2.1 {one value fails} -body {
    measure::spread {0.89}
} -returnCodes error -match glob -result {*fewer than 2*}

test spread-2.2 {a garbled value fails} -body {
    measure::spread {0.89 nan 0.88}
} -returnCodes error -match glob -result {*not a number*}

# ============================================================================
# noise_rms
# ============================================================================

# Density d0 / sqrt(1 + (f/fp)^2) integrates to d0^2 fp (atan(f2/fp) - atan(f1/fp))
proc noiseExact {d0 fp f1 f2} {
    expr {sqrt($d0 * $d0 * $fp * (atan($f2 / $fp) - atan($f1 / $fp)))}
}
set noiseFreqs [logSweep 1e3 1e9 100]
set noiseDensity {}
foreach f $noiseFreqs {
    lappend noiseDensity [expr {20e-9 / sqrt(1.0 + ($f / 30e6) ** 2)}]
}

test noise_rms-1.1 {first-order density from 10 kHz to 90 MHz} -body {
    measure::noise_rms $noiseFreqs $noiseDensity 1e4 90e6
} -match relative -result [list [noiseExact 20e-9 30e6 1e4 90e6] 1e-3]

test noise_rms-1.2 {whole sweep by default} -body {
    measure::noise_rms $noiseFreqs $noiseDensity
} -match relative -result [list [noiseExact 20e-9 30e6 1e3 1e9] 1e-3]

test noise_rms-1.3 {white density over a band off the grid} -body {
    measure::noise_rms {1e3 1e4 1e5 1e6} {3e-9 3e-9 3e-9 3e-9} 2.5e3 7.5e5
} -match relative -result [list [expr {3e-9 * sqrt(7.5e5 - 2.5e3)}] 1e-12]

test noise_rms-2.1 {negative density fails} -body {
    measure::noise_rms {1e3 1e4} {1e-9 -1e-9}
} -returnCodes error -match glob -result {*negative density*}

test noise_rms-2.2 {band past the sweep fails} -body {
    measure::noise_rms $noiseFreqs $noiseDensity 1e4 2e9
} -returnCodes error -match glob -result {*outside the data*}

# ============================================================================
# band_cutoff
# ============================================================================

# A sweep from target/200 to 2 target, as the setting search makes it
proc bandSweep {target} {
    logSweep [expr {$target / 200.0}] [expr {2.0 * $target}] 100
}

test band_cutoff-1.1 {cutoff inside the band is the fixed point} -body {
    set band [bandSweep 20e6]
    measure::band_cutoff $band [table {chebyshevDb 15e6} $band]
} -match relative -result [list [exactCutoff {chebyshevDb 15e6} 15e6 25e6] 3e-4]

test band_cutoff-1.2 {cutoff past the band is above} -body {
    set band [bandSweep 20e6]
    measure::band_cutoff $band [table {chebyshevDb 40e6} $band]
} -result above

test band_cutoff-1.3 {cutoff under half the target is below} -body {
    set band [bandSweep 20e6]
    measure::band_cutoff $band [table {chebyshevDb 7e6} $band]
} -result below

test band_cutoff-2.1 {garbled gain fails} -body {
    measure::band_cutoff {1e5 1e6 1e7} {0 -1 x}
} -returnCodes error -match glob -result {*not a number*}

# ============================================================================
# find_setting
# ============================================================================

# Cutoff in MHz against a tuning voltage, rising from 5 MHz at 0 V to about
# 49 MHz at 3.3 V and curved in log
proc smoothCutoff {x} {
    expr {5.0 * exp(0.5 * $x + 0.06 * $x * $x)}
}
proc smoothRoot {target} {
    expr {(-0.5 + sqrt(0.25 + 0.24 * log($target / 5.0))) / 0.12}
}
proc fallingCutoff {x} {
    expr {60.0 * exp(-0.7 * $x)}
}
# Jumps from 13.6 MHz to 16.4 MHz at 1.234 V
proc steppedCutoff {x} {
    expr {$x < 1.234 ? 13.0 * exp(0.04 * ($x - 0.1)) : 16.4 * exp(0.04 * ($x - 1.234))}
}
proc humpCutoff {x} {
    expr {12.0 + 6.0 * sin(1.4 * $x)}
}
# Rises to a plateau of 43 MHz, from about 2.65 V up, with noise of 1e-7
proc plateauCutoff {x} {
    set rising [expr {4.5 + 39.57 / (1.0 + exp(-($x - 2.05) / 0.18))}]
    expr {min($rising, 43.0) * (1.0 + 1e-7 * sin(1e4 * $x))}
}
proc cube {x} {
    expr {$x * $x * $x}
}
proc broken {x} {
    error "no convergence"
}

# The value as a sweep from target/2 to 2 target gives it: below or above
# outside the band. Every call is counted.
set calls 0
proc banded {function target x} {
    incr ::calls
    set value [$function $x]
    if {$value < 0.5 * $target} {
        return below
    }
    if {$value > 2.0 * $target} {
        return above
    }
    return $value
}
proc narrow {function target x} {
    incr ::calls
    set value [$function $x]
    if {abs($value / $target - 1.0) > 0.02} {
        return [expr {$value < $target ? "below" : "above"}]
    }
    return $value
}
proc sideOnly {function target x} {
    incr ::calls
    expr {[$function $x] < $target ? "below" : "above"}
}
proc settingMiss {function target x} {
    expr {abs([$function $x] / $target - 1.0)}
}
set hint [expr {log(9.0) / 3.3}]

test find_setting-1.1 {smooth cutoff within tolerance in few calls} -body {
    set ::calls 0
    set x [measure::find_setting {banded smoothCutoff 15} 0.0 3.3 15 12 $hint]
    list [expr {[settingMiss smoothCutoff 15 $x] <= 5e-4}] [expr {abs($x - [smoothRoot 15]) < 2e-3}] \
        [expr {$::calls <= 5}]
} -result {1 1 1}

test find_setting-1.2 {every target of the range in at most five calls} -body {
    set worst 0
    foreach target {6 8 11 15 20 25 30 38 45} {
        set ::calls 0
        set x [measure::find_setting [list banded smoothCutoff $target] 0.0 3.3 $target 12 $hint]
        if {[settingMiss smoothCutoff $target $x] > 5e-4} {
            error "$target missed at $x"
        }
        set worst [expr {max($worst, $::calls)}]
    }
    expr {$worst <= 5}
} -result 1

test find_setting-1.3 {falling cutoff, with the slope guessed wrong} -body {
    set ::calls 0
    set x [measure::find_setting {banded fallingCutoff 20} 0.0 3.3 20 12 $hint]
    list [expr {abs($x - log(3.0) / 0.7) < 2e-3}] [expr {$::calls <= 6}]
} -result {1 1}

test find_setting-1.4 {bisection on sides until the value lies in a narrow band} -body {
    set ::calls 0
    set x [measure::find_setting {narrow smoothCutoff 15} 0.0 3.3 15 20 $hint]
    list [expr {[settingMiss smoothCutoff 15 $x] <= 5e-4}] [expr {$::calls <= 10}]
} -result {1 1}

test find_setting-1.5 {earlier values seed the next search and gain its own} -body {
    set points [dict create]
    measure::find_setting {banded smoothCutoff 15} 0.0 3.3 15 12 $hint points
    set before [dict size $points]
    set ::calls 0
    set x [measure::find_setting {banded smoothCutoff 30} 0.0 3.3 30 12 $hint points]
    list [expr {[settingMiss smoothCutoff 30 $x] <= 5e-4}] [expr {$::calls <= 4}] \
        [expr {[dict size $points] > $before}] [dict exists $points $x]
} -result {1 1 1 1}

test find_setting-1.6 {plateau at the top of the range} -body {
    set ::calls 0
    set x [measure::find_setting {banded plateauCutoff 30} 0.0 3.3 30 12 $hint]
    set found [list [expr {[settingMiss plateauCutoff 30 $x] <= 5e-4}] [expr {$::calls <= 8}]]
    foreach target {43.5 50} {
        lappend found [measure::find_setting [list banded plateauCutoff $target] 0.0 3.3 $target 12 $hint]
    }
    set found
} -result {1 1 {} {}}

test find_setting-1.7 {target above the range gives no value} -body {
    set ::calls 0
    list [measure::find_setting {banded smoothCutoff 60} 0.0 3.3 60 12 $hint] [expr {$::calls <= 4}]
} -result {{} 1}

test find_setting-1.8 {target below the range gives no value} -body {
    set ::calls 0
    list [measure::find_setting {banded smoothCutoff 4} 0.0 3.3 4 12 $hint] [expr {$::calls <= 4}]
} -result {{} 1}

test find_setting-1.9 {falling cutoff out of range gives no value} -body {
    list [measure::find_setting {banded fallingCutoff 70} 0.0 3.3 70 12 $hint] \
        [measure::find_setting {sideOnly fallingCutoff 5} 0.0 3.3 5 12 $hint]
} -result {{} {}}

test find_setting-1.10 {nearest of two values within tolerance, in both orders} -body {
    set ::calls 0
    set first {1.0 15.006 2.0 14.999}
    set second {1.0 14.999 2.0 15.006}
    list [measure::find_setting {banded smoothCutoff 15} 0.0 3.3 15 12 $hint first] \
        [measure::find_setting {banded smoothCutoff 15} 0.0 3.3 15 12 $hint second] $::calls
} -result {2.0 1.0 0}

test find_setting-1.11 {command prefix gets the argument appended} -body {
    measure::find_setting {::tcl::mathop::* 2.0} 0.0 4.0 5.0 12 1.0
} -match absolute -result {2.5 2e-3}

test find_setting-2.1 {step over the target fails, not the nearest point} -body {
    measure::find_setting {banded steppedCutoff 15} 0.0 3.3 15 100 $hint
} -returnCodes error -match glob -result {*steps over 15 between 1.23399*and 1.23400*}

test find_setting-2.2 {step with a small count fails on the count} -body {
    measure::find_setting {banded steppedCutoff 15} 0.0 3.3 15 8 $hint
} -returnCodes error -match glob -result {*no value within 0.05 percent of 15 after 8 calls (*, 13.6* at 1.2*, 16.4* at 1.2*}

test find_setting-2.3 {count spent fails} -body {
    measure::find_setting {banded smoothCutoff 15} 0.0 3.3 15 2 $hint
} -returnCodes error -match glob -result {*after 2 calls*}

# The hump has two roots of 15. A root that is returned must be one of them.
test find_setting-2.4 {non-monotonic cutoff fails or gives a true root} -body {
    set results {}
    foreach start {0.0 0.4 0.8} {
        set code [catch {measure::find_setting {banded humpCutoff 15} $start 3.3 15 20 $hint} x]
        if {$code == 0} {
            lappend results [expr {$x ne "" && [settingMiss humpCutoff 15 $x] <= 5e-4}]
        } else {
            lappend results [string match {*not monotonic*} $x]
        }
    }
    set results
} -result {1 1 1}

test find_setting-2.5 {values out of order fail} -body {
    set ::calls 0
    set points {0.5 20.0 1.0 10.0 1.5 25.0}
    list [catch {measure::find_setting {banded smoothCutoff 30} 0.0 3.3 30 12 $hint points} message] \
        $::calls $message
} -match glob -result {1 0 {*not monotonic*0.5 -0.405*, 1.0 -1.09*, 1.5 -0.18*}}

test find_setting-2.6 {order of sides and logs} -body {
    list [measure::check_order {0 1 2} {-1 -1 1} {{} -0.1 {}}] \
        [measure::check_order {0 1 2} {1 -1 -1} {{} {} -0.3}] \
        [measure::check_order {0 1} {-1 -1} {-0.3 -0.1}] \
        [measure::check_order {0 1} {1 1} {{} {}}]
} -result {1 -1 1 {}}

test find_setting-2.7 {sides that change twice fail} -body {
    measure::check_order {0 1 2} {-1 1 -1} {{} {} {}}
} -returnCodes error -match glob -result {*not monotonic*0 below, 1 above, 2 below*}

test find_setting-2.8 {logs against the sides fail} -body {
    measure::check_order {0 1 2} {-1 -1 1} {-0.1 -0.3 {}}
} -returnCodes error -match glob -result {*not monotonic*}

test find_setting-2.9 {logs that stand still within the noise pass} -body {
    list [measure::check_order {0 1 2} {-1 -1 -1} {-0.1 -0.1 -0.1}] \
        [measure::check_order {0 1 2} {-1 1 1} {{} 0.2 0.199995}] \
        [measure::check_order {0 1 2} {-1 1 1} {{} 0.2 0.20001}]
} -result {{} 1 1}

test find_setting-2.10 {a fall past the noise fails} -body {
    measure::check_order {0 1 2} {-1 1 1} {{} 0.2 0.1999}
} -returnCodes error -match glob -result {*not monotonic*}

test find_setting-2.11 {sides alone never give a value, so the search fails} -body {
    measure::find_setting {sideOnly smoothCutoff 15} 0.0 3.3 15 100 $hint
} -returnCodes error -match glob -result {*steps over 15*}

test find_setting-3.1 {error in the command fails} -body {
    measure::find_setting broken 0.0 1.0 0.5 10 1.0
} -returnCodes error -match glob -result {*command failed at 0.5*no convergence*}

test find_setting-3.2 {garbled values fail} -body {
    set messages {}
    foreach value {NaN abc {} -3.0 0 {1 2} inf} {
        proc returns {x} [list return $value]
        catch {measure::find_setting returns 0.0 1.0 0.5 10 1.0} message
        lappend messages [string match {*neither a positive number*} $message]
    }
    set messages
} -result {1 1 1 1 1 1 1}

test find_setting-3.3 {garbled arguments fail} -body {
    set messages {}
    foreach call {
        {measure::find_setting cube 1.0 1.0 0.5 10 1.0}
        {measure::find_setting cube 0.0 1.0 0.5 0 1.0}
        {measure::find_setting cube 0.0 1.0 0.5 10 0.0}
        {measure::find_setting cube 0.0 1.0 -0.5 10 1.0}
        {measure::find_setting cube 0.0 x 0.5 10 1.0}
    } {
        lappend messages [catch $call]
    }
    set points {1.0}
    lappend messages [catch {measure::find_setting cube 0.0 1.0 0.5 10 1.0 points}]
    set points {1.0 abc}
    lappend messages [catch {measure::find_setting cube 0.0 1.0 0.5 10 1.0 points}]
} -result {1 1 1 1 1 1 1}

# ============================================================================
# Garbled and missing lists
# ============================================================================

set garbledCalls {
    cutoff         {measure::cutoff {1e3 1e4 x} {0 -1 -5}}
    ripple         {measure::ripple {1e3 1e4 1e5} {0 nan -5} 5e4}
    attenuation    {measure::attenuation {1e3 1e4 1e5} {0 -1 inf} 100 6}
    gain_db_at     {measure::gain_db_at {1e3 1e4 1e5} {0 -1 --5} 2e4}
    tone           {measure::tone {0 1e-6 2e-6} {0 1,5 0} 2e6 0 2e-6}
    edge_frequency {measure::edge_frequency {0 1e-6 2e-6} {0 1 0x1} 0.5 0 2e-6}
    peak_swing     {measure::peak_swing {0 1e-6 2e-6} {0 {} 1} 0 2e-6}
    phase_margin   {measure::phase_margin {1 10 100} {100 10 0.1} {0 -1 nan}}
    noise_rms      {measure::noise_rms {1e3 1e4 1e5} {1e-9 1e-9 -nan}}
    crossings      {measure::crossings {0 1 2} {0 1 abc} 0.5 rise}
}
foreach {name call} $garbledCalls {
    test $name-3.1 "$name refuses a value that is not a number" -body $call \
        -returnCodes error -match glob -result {*not a number*}
}

set emptyCalls {
    cutoff         {measure::cutoff {} {}}
    ripple         {measure::ripple {} {} 5e4}
    attenuation    {measure::attenuation {} {} 100 6}
    gain_db_at     {measure::gain_db_at {} {} 2e4}
    tone           {measure::tone {} {} 2e6 0 2e-6}
    edge_frequency {measure::edge_frequency {} {} 0.5 0 2e-6}
    peak_swing     {measure::peak_swing {} {} 0 2e-6}
    phase_margin   {measure::phase_margin {} {} {}}
    noise_rms      {measure::noise_rms {} {}}
    crossings      {measure::crossings {} {} 0.5 rise}
}
foreach {name call} $emptyCalls {
    test $name-3.2 "$name refuses empty lists" -body $call \
        -returnCodes error -match glob -result {*fewer than 2 points*}
}

file delete -force $scratch
cleanupTests
