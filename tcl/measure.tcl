# ============================================================================
# measure.tcl
# Waveform and sweep measurements for the rangmc benches
# ============================================================================

namespace eval measure {
    namespace export read_table interp interp_log crossings gain_db_at \
        cutoff ripple attenuation tone tone_residual im3_dbc edge_frequency \
        peak_swing mean tian_loop_gain phase_margin noise_rms noise_summary \
        noise_devices find_setting band_cutoff spread least largest printed_figures

    variable cutoffIterations 50
    variable cutoffTolerance  1e-6
    variable settingTolerance 5e-4
    variable settingFlat      1e-5
    variable pi               3.14159265358979323846
}

# ============================================================================
# Input checks
# ============================================================================

# A finite decimal number. Tcl's own "string is double" accepts nan and inf.
proc measure::is_number {value} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]
}

proc measure::check_numbers {caller name values} {
    foreach value $values {
        if {![is_number $value]} {
            error "$caller: $name holds \"$value\", which is not a number"
        }
        if {abs(double($value)) == Inf} {
            error "$caller: $name holds \"$value\", which is not finite"
        }
    }
}

proc measure::check_number {caller name value} {
    if {[llength $value] != 1} {
        error "$caller: $name must be one number, got \"$value\""
    }
    check_numbers $caller $name $value
}

proc measure::check_pair {caller xs ys} {
    if {[llength $xs] != [llength $ys]} {
        error "$caller: lists of unequal length ([llength $xs] and [llength $ys])"
    }
    if {[llength $xs] < 2} {
        error "$caller: fewer than 2 points"
    }
    check_numbers $caller abscissa $xs
    check_numbers $caller ordinate $ys
    set previous [lindex $xs 0]
    foreach x [lrange $xs 1 end] {
        if {$x <= $previous} {
            error "$caller: abscissa not strictly increasing at $x (after $previous)"
        }
        set previous $x
    }
}

proc measure::check_positive {caller name values} {
    foreach value $values {
        if {$value <= 0} {
            error "$caller: $name must be positive, got $value"
        }
    }
}

proc measure::log10_list {values} {
    set result {}
    foreach value $values {
        lappend result [expr {log10($value)}]
    }
    return $result
}

proc measure::check_window {caller xs t0 t1} {
    check_number $caller start $t0
    check_number $caller end $t1
    if {$t1 <= $t0} {
        error "$caller: window end $t1 is not after its start $t0"
    }
    if {$t0 < [lindex $xs 0] || $t1 > [lindex $xs end]} {
        error "$caller: window \[$t0, $t1\] runs outside the data\
            \[[lindex $xs 0], [lindex $xs end]\]"
    }
}

# ============================================================================
# Tables written by ngspice wrdata
# ============================================================================

# The text of the file at PATH; CALLER names the procedure in the error
# where there is no such file
proc measure::read_file {caller path} {
    if {![file isfile $path]} {
        error "$caller: no such file \"$path\""
    }
    set channel [open $path r]
    try {
        return [read $channel]
    } finally {
        close $channel
    }
}

# A complex vector is written as two adjacent columns of the same name. They
# are returned as re(NAME) and im(NAME).
proc measure::read_table {path} {
    set text [read_file measure::read_table $path]

    if {[string trim $text] eq ""} {
        error "measure::read_table: \"$path\" is empty"
    }
    set lines [list [lindex [split $text \n] 0]]
    foreach line [lrange [split $text \n] 1 end] {
        if {[string trim $line] ne ""} {
            lappend lines $line
        }
    }

    # Header
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[llength $header] == 0} {
        error "measure::read_table: \"$path\" has a header with no names"
    }
    foreach name $header {
        if {[is_number $name]} {
            error "measure::read_table: \"$path\" has a number ($name) in its header"
        }
    }
    set names {}
    set count [llength $header]
    for {set i 0} {$i < $count} {incr i} {
        set name [lindex $header $i]
        if {$i + 1 < $count && [lindex $header $i+1] eq $name} {
            lappend names "re($name)" "im($name)"
            incr i
        } else {
            lappend names $name
        }
    }
    foreach name $names {
        if {[llength [lsearch -all -exact $names $name]] > 1} {
            error "measure::read_table: \"$path\" repeats the column name $name"
        }
    }
    if {[llength $lines] < 2} {
        error "measure::read_table: \"$path\" has a header but no data"
    }

    # Rows
    set columns [lrepeat $count {}]
    set lineNumber 1
    foreach line [lrange $lines 1 end] {
        incr lineNumber
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $count} {
            error "measure::read_table: \"$path\" row $lineNumber has\
                [llength $fields] fields, the header names $count"
        }
        set i 0
        foreach field $fields {
            if {![is_number $field] || abs(double($field)) == Inf} {
                error "measure::read_table: \"$path\" row $lineNumber holds\
                    \"$field\", which is not a number"
            }
            lset columns $i end+1 $field
            incr i
        }
    }

    set table [dict create]
    foreach name $names column $columns {
        dict set table $name $column
    }
    return $table
}

# Rows of a table whose abscissa (its first column) repeats the row before,
# as ngspice writes at transient breakpoints when the digits run out, are
# dropped. An abscissa that goes back is an error.
proc measure::drop_repeats {table} {
    set names [dict keys $table]
    if {[llength $names] == 0} {
        error "measure::drop_repeats: empty table"
    }
    set scale [dict get $table [lindex $names 0]]
    set keep {}
    set previous ""
    set index 0
    foreach x $scale {
        if {$previous ne "" && $x < $previous} {
            error "measure::drop_repeats: abscissa goes back at $x (after $previous)"
        }
        if {$previous eq "" || $x > $previous} {
            lappend keep $index
            set previous $x
        }
        incr index
    }
    set result [dict create]
    foreach name $names {
        set column [dict get $table $name]
        if {[llength $column] != [llength $scale]} {
            error "measure::drop_repeats: column $name is not as long as the abscissa"
        }
        dict set result $name [lmap i $keep {lindex $column $i}]
    }
    return $result
}

# ============================================================================
# Interpolation and crossings
# ============================================================================

# Index i of the segment with xs(i) <= x <= xs(i+1)
proc measure::segment {xs x} {
    set low 0
    set high [expr {[llength $xs] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $xs $middle] <= $x} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $low
}

proc measure::linear {xs ys x} {
    set i [segment $xs $x]
    set x0 [lindex $xs $i]
    set x1 [lindex $xs $i+1]
    set y0 [lindex $ys $i]
    set y1 [lindex $ys $i+1]
    return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / double($x1 - $x0)}]
}

proc measure::interp {xs ys x} {
    check_pair measure::interp $xs $ys
    check_number measure::interp x $x
    if {$x < [lindex $xs 0] || $x > [lindex $xs end]} {
        error "measure::interp: $x lies outside \[[lindex $xs 0], [lindex $xs end]\]"
    }
    return [linear $xs $ys $x]
}

# Linear in log10 of the abscissa, as for a gain against frequency
proc measure::interp_log {xs ys x} {
    check_pair measure::interp_log $xs $ys
    check_number measure::interp_log x $x
    check_positive measure::interp_log abscissa [list [lindex $xs 0] $x]
    if {$x < [lindex $xs 0] || $x > [lindex $xs end]} {
        error "measure::interp_log: $x lies outside \[[lindex $xs 0], [lindex $xs end]\]"
    }
    return [linear [log10_list $xs] $ys [expr {log10($x)}]]
}

# Rising means from below the level to at or above it, so a point exactly on
# the level is counted once.
proc measure::crossings {xs ys level direction} {
    check_pair measure::crossings $xs $ys
    check_number measure::crossings level $level
    if {$direction ni {rise fall}} {
        error "measure::crossings: direction must be rise or fall, got \"$direction\""
    }
    return [find_crossings $xs $ys $level $direction]
}

proc measure::find_crossings {xs ys level direction} {
    set result {}
    set x0 [lindex $xs 0]
    set y0 [lindex $ys 0]
    foreach x1 [lrange $xs 1 end] y1 [lrange $ys 1 end] {
        if {$direction eq "rise"} {
            set hit [expr {$y0 < $level && $y1 >= $level}]
        } else {
            set hit [expr {$y0 > $level && $y1 <= $level}]
        }
        if {$hit} {
            lappend result [expr {$x0 + ($x1 - $x0) * ($level - $y0) / double($y1 - $y0)}]
        }
        set x0 $x1
        set y0 $y1
    }
    return $result
}

# ============================================================================
# Frequency response
# ============================================================================

proc measure::gain_db_at {freqs gains f} {
    check_pair measure::gain_db_at $freqs $gains
    check_positive measure::gain_db_at frequency [lindex $freqs 0]
    check_number measure::gain_db_at frequency $f
    if {$f < [lindex $freqs 0] || $f > [lindex $freqs end]} {
        error "measure::gain_db_at: $f Hz lies outside the sweep\
            \[[lindex $freqs 0], [lindex $freqs end]\]"
    }
    return [linear [log10_list $freqs] $gains [expr {log10($f)}]]
}

# fc is a fixed point: the first falling crossing of 3 dB below the gain at
# fc/100. It starts from the gain at the first point of the sweep.
proc measure::cutoff {freqs gains} {
    check_pair measure::cutoff $freqs $gains
    check_positive measure::cutoff frequency [lindex $freqs 0]
    lassign [fixed_cutoff measure::cutoff $freqs $gains] side fc reference
    switch -- $side {
        above {
            error "measure::cutoff: the gain never falls 3 dB below [format %.4g $reference] dB"
        }
        below {
            error "measure::cutoff: fc/100 = [format %.4g [expr {$fc / 100.0}]] Hz\
                lies below the sweep's first point [lindex $freqs 0] Hz"
        }
    }
    return $fc
}

# The cutoff of a sweep that covers only part of the response, or the side on
# which it lies: below where fc/100 falls before the first point, above where
# the gain does not fall 3 dB within the sweep.
proc measure::band_cutoff {freqs gains} {
    check_pair measure::band_cutoff $freqs $gains
    check_positive measure::band_cutoff frequency [lindex $freqs 0]
    lassign [fixed_cutoff measure::band_cutoff $freqs $gains] side fc
    if {$side eq "inside"} {
        return $fc
    }
    return $side
}

# Returns {inside fc reference}, {below fc reference} or {above "" reference}
proc measure::fixed_cutoff {caller freqs gains} {
    variable cutoffIterations
    variable cutoffTolerance
    set logs [log10_list $freqs]
    set first [lindex $freqs 0]
    set reference [lindex $gains 0]
    set fc ""
    for {set iteration 0} {$iteration < $cutoffIterations} {incr iteration} {
        set found [find_crossings $logs $gains [expr {$reference - 3.0}] fall]
        if {[llength $found] == 0} {
            return [list above "" $reference]
        }
        set next [expr {10.0 ** [lindex $found 0]}]
        if {$next / 100.0 < $first} {
            return [list below $next $reference]
        }
        if {$fc ne "" && abs($next - $fc) < $cutoffTolerance * $fc} {
            return [list inside $next $reference]
        }
        set fc $next
        set reference [linear $logs $gains [expr {log10($fc / 100.0)}]]
    }
    error "$caller: no convergence in $cutoffIterations iterations"
}

proc measure::ripple {freqs gains fc} {
    check_pair measure::ripple $freqs $gains
    check_number measure::ripple fc $fc
    check_positive measure::ripple fc $fc
    set low [expr {$fc / 100.0}]
    set high [expr {$fc / 1.1675}]
    if {$low < [lindex $freqs 0] || $high > [lindex $freqs end]} {
        error "measure::ripple: passband \[$low, $high\] Hz runs outside the sweep\
            \[[lindex $freqs 0], [lindex $freqs end]\]"
    }

    set logs [log10_list $freqs]
    set band [list [linear $logs $gains [expr {log10($low)}]] \
                   [linear $logs $gains [expr {log10($high)}]]]
    foreach f $freqs gain $gains {
        if {$f > $low && $f < $high} {
            lappend band $gain
        }
    }
    return [expr {[tcl::mathfunc::max {*}$band] - [tcl::mathfunc::min {*}$band]}]
}

proc measure::attenuation {freqs gains fc ratio} {
    check_number measure::attenuation fc $fc
    check_number measure::attenuation ratio $ratio
    check_positive measure::attenuation "fc and ratio" [list $fc $ratio]
    set pass [gain_db_at $freqs $gains [expr {$fc / 100.0}]]
    set stop [gain_db_at $freqs $gains [expr {$ratio * $fc}]]
    return [expr {$pass - $stop}]
}

# ============================================================================
# Transient tones and edges
# ============================================================================

# Single-bin DFT over [t0, t1] on a uniform grid made by linear
# interpolation. Returns the peak amplitude and the phase in degrees of
# A cos(2 pi f t + phase), with t the simulation time. The window must hold
# whole periods of every tone, so it is refused unless it holds whole periods
# of this one.
proc measure::tone {times values freq t0 t1} {
    lassign [tone_grid measure::tone $times $values $freq $t0 $t1] grid samples
    return [dft $grid $samples $freq $t0 $t1]
}

# The tone as measure::tone gives it, with the mean and the residual: the rms
# of what is left once the mean and the fitted sine are taken away, over the
# rms of that sine. A window of whole periods keeps the three apart.
proc measure::tone_residual {times values freq t0 t1} {
    variable pi
    lassign [tone_grid measure::tone_residual $times $values $freq $t0 $t1] grid samples
    set result [dft $grid $samples $freq $t0 $t1]
    set amplitude [dict get $result amplitude]
    set largest [tcl::mathfunc::max {*}[lmap v $grid {expr {abs($v)}}]]
    if {$amplitude <= 1e-9 * $largest} {
        error "measure::tone_residual: no tone at $freq Hz"
    }
    set mean [expr {[tcl::mathop::+ {*}$grid] / double($samples)}]
    set phase [expr {[dict get $result phase] * $pi / 180.0}]
    set step [expr {(double($t1) - $t0) / $samples}]
    set sum 0.0
    set k 0
    foreach v $grid {
        set t [expr {$t0 + $k * $step}]
        set left [expr {$v - $mean - $amplitude * cos(2.0 * $pi * $freq * $t + $phase)}]
        set sum [expr {$sum + $left * $left}]
        incr k
    }
    set residual [expr {sqrt($sum / $samples) / ($amplitude / sqrt(2.0))}]
    return [dict merge $result [dict create mean $mean residual $residual]]
}

# Checks a tone window and returns the signal on a uniform grid over
# [t0, t1), with its number of samples
proc measure::tone_grid {caller times values freq t0 t1} {
    check_pair $caller $times $values
    check_number $caller frequency $freq
    check_positive $caller frequency $freq
    check_window $caller $times $t0 $t1

    set span [expr {double($t1) - $t0}]
    set cycles [expr {$freq * $span}]
    if {$cycles < 2.0} {
        error "$caller: the window holds [format %.4g $cycles] periods of $freq Hz, fewer than 2"
    }
    if {abs($cycles - round($cycles)) > 1e-6 * $cycles} {
        error "$caller: the window holds [format %.8g $cycles] periods of $freq Hz, not a whole number"
    }

    set inside 0
    foreach t $times {
        if {$t >= $t0 && $t <= $t1} {
            incr inside
        }
    }
    set samples [expr {max(2 * $inside, 64 * int(ceil($cycles)), 1024)}]
    set step [expr {$span / $samples}]

    set grid {}
    set i [segment $times $t0]
    set last [expr {[llength $times] - 2}]
    for {set k 0} {$k < $samples} {incr k} {
        set t [expr {$t0 + $k * $step}]
        while {$i < $last && [lindex $times $i+1] < $t} {
            incr i
        }
        set ta [lindex $times $i]
        set tb [lindex $times $i+1]
        set va [lindex $values $i]
        set vb [lindex $values $i+1]
        lappend grid [expr {$va + ($vb - $va) * ($t - $ta) / ($tb - $ta)}]
    }
    return [list $grid $samples]
}

proc measure::dft {grid samples freq t0 t1} {
    variable pi
    set step [expr {(double($t1) - $t0) / $samples}]
    set real 0.0
    set imaginary 0.0
    set k 0
    foreach v $grid {
        set angle [expr {2.0 * $pi * $freq * ($t0 + $k * $step)}]
        set real [expr {$real + $v * cos($angle)}]
        set imaginary [expr {$imaginary - $v * sin($angle)}]
        incr k
    }
    set amplitude [expr {2.0 * hypot($real, $imaginary) / $samples}]
    set phase [expr {atan2($imaginary, $real) * 180.0 / $pi}]
    return [dict create amplitude $amplitude phase $phase]
}

# Amplitudes in the order: tone f1, tone f2, product 2f1-f2, product 2f2-f1
proc measure::im3_dbc {amplitudes} {
    if {[llength $amplitudes] != 4} {
        error "measure::im3_dbc: expected 4 amplitudes (two tones, two products),\
            got [llength $amplitudes]"
    }
    check_numbers measure::im3_dbc amplitude $amplitudes
    check_positive measure::im3_dbc amplitude $amplitudes
    lassign $amplitudes tone1 tone2 product1 product2
    set product [expr {max($product1, $product2)}]
    set tone [expr {min($tone1, $tone2)}]
    return [expr {20.0 * log10($product / $tone)}]
}

proc measure::edge_frequency {times values threshold t0 t1} {
    check_pair measure::edge_frequency $times $values
    check_number measure::edge_frequency threshold $threshold
    check_window measure::edge_frequency $times $t0 $t1
    set edges {}
    foreach t [find_crossings $times $values $threshold rise] {
        if {$t >= $t0 && $t <= $t1} {
            lappend edges $t
        }
    }
    set count [llength $edges]
    if {$count < 2} {
        error "measure::edge_frequency: $count rising edges through $threshold\
            in \[$t0, $t1\], fewer than 2"
    }
    set first [lindex $edges 0]
    set last [lindex $edges end]
    return [dict create count $count \
        frequency [expr {($count - 1) / ($last - $first)}] \
        first $first last $last]
}

proc measure::peak_swing {times values t0 t1} {
    check_pair measure::peak_swing $times $values
    check_window measure::peak_swing $times $t0 $t1
    set peak [expr {max(abs([linear $times $values $t0]), abs([linear $times $values $t1]))}]
    foreach t $times v $values {
        if {$t > $t0 && $t < $t1 && abs($v) > $peak} {
            set peak [expr {abs($v)}]
        }
    }
    return $peak
}

# Integral of ys over [x0, x1] by the trapezoidal rule, with the end points
# interpolated linearly; the caller has checked the pair and the window
proc measure::window_integral {xs ys x0 x1} {
    set px [list $x0]
    set py [list [linear $xs $ys $x0]]
    foreach x $xs y $ys {
        if {$x > $x0 && $x < $x1} {
            lappend px $x
            lappend py $y
        }
    }
    lappend px $x1
    lappend py [linear $xs $ys $x1]
    set sum 0.0
    foreach xa [lrange $px 0 end-1] xb [lrange $px 1 end] \
            ya [lrange $py 0 end-1] yb [lrange $py 1 end] {
        set sum [expr {$sum + 0.5 * ($ya + $yb) * ($xb - $xa)}]
    }
    return $sum
}

# Time average over [t0, t1] by the trapezoidal rule, with the end points
# interpolated
proc measure::mean {times values t0 t1} {
    check_pair measure::mean $times $values
    check_window measure::mean $times $t0 $t1
    return [expr {[window_integral $times $values $t0 $t1] / (double($t1) - $t0)}]
}

# ============================================================================
# Loop gain and phase margin
# ============================================================================

# Loop gain from the two AC runs of a probe cut into the loop (M. Tian et
# al., "Striving for small-signal stability", IEEE Circuits and Devices
# Magazine, 2001). The loop signal leaves the driving side at node ret and
# re-enters the loop at node fwd:
#
#     ret o-----(-  Vprobe  +)-----o fwd
#         |
#      Iprobe  (from ground into ret)
#
#     Vprobe fwd ret dc 0 ac {vac}
#     Iprobe 0 ret dc 0 ac {iac}
#
# Run 1 has vac = 1, iac = 0 and gives voltage = v(ret). Run 2 has vac = 0,
# iac = 1 and gives current = i(Vprobe), which ngspice counts positive from
# fwd through the source into ret. The current of run 1 and the voltage of
# run 2 are not needed. With the circuit on both sides of the cut written as
# a two-port (port 1 at ret, port 2 at fwd, currents flowing in),
# D = current - voltage = (y12 - y21)/(y11 + y12 + y21 + y22), and the loop
# gain is T = D/(1 - D). This is Middlebrook's double-injection result, and it
# equals the return ratio of the controlled source when the whole loop passes
# through the cut. T is positive at low frequency for negative feedback. A
# probe turned round gives a small or negative T, which phase_margin refuses.
#
# Arguments are lists of real and imaginary parts, one entry per frequency.
# The result is a list of two lists, the real and imaginary parts of T.
proc measure::tian_loop_gain {voltageRe voltageIm currentRe currentIm} {
    set count [llength $voltageRe]
    foreach name {voltageIm currentRe currentIm} {
        if {[llength [set $name]] != $count} {
            error "measure::tian_loop_gain: lists of unequal length"
        }
    }
    if {$count == 0} {
        error "measure::tian_loop_gain: no points"
    }
    foreach name {voltageRe voltageIm currentRe currentIm} {
        check_numbers measure::tian_loop_gain $name [set $name]
    }

    set loopRe {}
    set loopIm {}
    foreach vr $voltageRe vi $voltageIm ir $currentRe ii $currentIm {
        set dr [expr {double($ir) - $vr}]
        set di [expr {double($ii) - $vi}]
        set nr [expr {1.0 - $dr}]
        set ni [expr {-$di}]
        set magnitude [expr {$nr * $nr + $ni * $ni}]
        if {$magnitude == 0.0} {
            error "measure::tian_loop_gain: infinite loop gain (D = 1)"
        }
        lappend loopRe [expr {($dr * $nr + $di * $ni) / $magnitude}]
        lappend loopIm [expr {($di * $nr - $dr * $ni) / $magnitude}]
    }
    return [list $loopRe $loopIm]
}

# Phase margin = 180 + arg T at a frequency where |T| = 1, in degrees, with
# arg T unwrapped from the lowest frequency, where it must lie within 90
# degrees of zero. A loop whose phase has fallen past -180 at crossover has a
# negative margin. Magnitude in dB and unwrapped phase are interpolated
# linearly in log f. Every crossing of 0 dB counts, rising ones too, and the
# smallest margin is returned with its frequency. The sweep must be fine
# enough that arg T moves by less than 180 degrees from point to point, or
# the unwrapping goes wrong.
#
# UNSTABLE is the number of right-half-plane poles of the opened loop. Each
# needs one counter-clockwise turn of T round -1, which lifts arg T by 360
# degrees, so the margin is counted from -180 + 360 UNSTABLE. A margin of
# more than 180 degrees means that the count is wrong, and fails.
proc measure::phase_margin {freqs loopRe loopIm {unstable 0}} {
    variable pi
    check_pair measure::phase_margin $freqs $loopRe
    if {[llength $loopIm] != [llength $freqs]} {
        error "measure::phase_margin: lists of unequal length"
    }
    check_numbers measure::phase_margin "imaginary part" $loopIm
    check_positive measure::phase_margin frequency [lindex $freqs 0]

    # Magnitude and unwrapped phase
    set magnitudes {}
    set phases {}
    set previous ""
    foreach re $loopRe im $loopIm {
        set size [expr {hypot($re, $im)}]
        if {$size == 0.0} {
            error "measure::phase_margin: |T| is zero"
        }
        lappend magnitudes [expr {20.0 * log10($size)}]
        set phase [expr {atan2($im, $re) * 180.0 / $pi}]
        if {$previous ne ""} {
            set phase [expr {$phase - 360.0 * round(($phase - $previous) / 360.0)}]
        }
        lappend phases $phase
        set previous $phase
    }
    if {[lindex $magnitudes 0] < 0.0} {
        error "measure::phase_margin: |T| is below 1 at the lowest frequency"
    }
    if {abs([lindex $phases 0]) > 90.0} {
        error "measure::phase_margin: T at the lowest frequency has phase\
            [format %.1f [lindex $phases 0]] deg, so it is not a negative-feedback loop gain"
    }

    # Crossovers
    set logs [log10_list $freqs]
    set found [lsort -real [concat \
        [find_crossings $logs $magnitudes 0.0 fall] \
        [find_crossings $logs $magnitudes 0.0 rise]]]
    if {[llength $found] == 0} {
        error "measure::phase_margin: |T| never crosses 1"
    }
    if {![string is integer -strict $unstable] || $unstable < 0} {
        error "measure::phase_margin: the count of unstable poles is \"$unstable\""
    }
    set margin ""
    foreach x $found {
        set candidate [expr {180.0 + [linear $logs $phases $x] - 360.0 * $unstable}]
        if {$candidate > 180.0} {
            error "measure::phase_margin: arg T is [format %.1f [expr {$candidate - 180.0}]]\
                deg at a crossover, so the loop has more right-half-plane poles than $unstable"
        }
        if {$margin eq "" || $candidate < $margin} {
            set margin $candidate
            set crossover [expr {10.0 ** $x}]
        }
    }
    return [dict create margin $margin frequency $crossover]
}

# ============================================================================
# Noise
# ============================================================================

# Trapezoidal integral of the squared density, with end points interpolated
# linearly in f. The band defaults to the whole sweep.
proc measure::noise_rms {freqs density {f1 ""} {f2 ""}} {
    check_pair measure::noise_rms $freqs $density
    foreach value $density {
        if {$value < 0} {
            error "measure::noise_rms: negative density $value"
        }
    }
    if {$f1 eq ""} {
        set f1 [lindex $freqs 0]
    }
    if {$f2 eq ""} {
        set f2 [lindex $freqs end]
    }
    check_window measure::noise_rms $freqs $f1 $f2

    set power {}
    foreach value $density {
        lappend power [expr {double($value) * $value}]
    }
    return [expr {sqrt([window_integral $freqs $power $f1 $f2])}]
}

# Integrated noise as ngspice prints the noise2 plot ("print all" after a
# noise analysis with a summary count). Every line must read "name = value".
# Returns onoise_total as total and the output generators (onoise_total_NAME)
# by name, in V rms. The kit's PSP models print two sources under one name,
# so a repeated name is summed in power.
proc measure::noise_summary {path} {
    set text [read_file measure::noise_summary $path]

    set total ""
    set generators [dict create]
    set lineNumber 0
    foreach line [split $text \n] {
        incr lineNumber
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^(\S.*?)\s+=\s+(\S+)\s*$} $line -> name value]} {
            error "measure::noise_summary: \"$path\" line $lineNumber is not \"name = value\": $line"
        }
        if {![is_number $value] || abs(double($value)) == Inf} {
            error "measure::noise_summary: \"$path\" line $lineNumber holds \"$value\",\
                which is not a number"
        }
        if {$value < 0} {
            error "measure::noise_summary: \"$path\" line $lineNumber holds a negative noise $value"
        }
        if {$name eq "onoise_total"} {
            if {$total ne ""} {
                error "measure::noise_summary: \"$path\" repeats onoise_total at line $lineNumber"
            }
            set total [expr {double($value)}]
        } elseif {[regexp {^onoise_total_(.+)$} $name -> generator]} {
            set power [expr {double($value) ** 2}]
            if {[dict exists $generators $generator]} {
                set power [expr {$power + [dict get $generators $generator] ** 2}]
            }
            dict set generators $generator [expr {sqrt($power)}]
        }
    }
    if {$total eq ""} {
        error "measure::noise_summary: \"$path\" has no onoise_total"
    }
    return [dict create total $total generators $generators]
}

# Output noise of each device from its own named sources. A generator
# belongs to the longest other generator that its name extends by "_" or a
# space (n.xm1.nsg13_hv_pmos_flicker to n.xm1.nsg13_hv_pmos), and a device
# is a generator that others belong to. ngspice's own figure for a device is
# left out, because it is wrong for the kit's Verilog-A devices.
proc measure::noise_devices {generators} {
    if {[dict size $generators] == 0} {
        error "measure::noise_devices: no generators"
    }
    set power [dict create]
    dict for {generator value} $generators {
        check_number measure::noise_devices $generator $value
        set parent ""
        foreach cut [lreverse [regexp -all -indices -inline {[_ ]} $generator]] {
            set head [string range $generator 0 [lindex $cut 0]-1]
            if {$head ne "" && [dict exists $generators $head]} {
                set parent $head
                break
            }
        }
        if {$parent eq ""} {
            continue
        }
        if {![dict exists $power $parent]} {
            dict set power $parent 0.0
        }
        dict set power $parent [expr {[dict get $power $parent] + double($value) ** 2}]
    }
    if {[dict size $power] == 0} {
        error "measure::noise_devices: no generator belongs to another"
    }
    set result [dict create]
    dict for {device sum} $power {
        dict set result $device [expr {sqrt($sum)}]
    }
    return $result
}

# ============================================================================
# Spread of samples
# ============================================================================

# Mean and sample standard deviation of at least two values
proc measure::spread {values} {
    if {[llength $values] < 2} {
        error "measure::spread: fewer than 2 values"
    }
    check_numbers measure::spread values $values
    set mean [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    return [dict create mean $mean sigma [expr {sqrt($sum / ([llength $values] - 1))}]]
}

# ============================================================================
# Least value
# ============================================================================

# The least of a list of numbers, as a worst margin
proc measure::least {values} {
    if {[llength $values] == 0} {
        error "measure::least: no values"
    }
    check_numbers measure::least values $values
    set result [lindex $values 0]
    foreach value [lrange $values 1 end] {
        if {$value < $result} {
            set result $value
        }
    }
    return $result
}

# ============================================================================
# Largest values
# ============================================================================

# The COUNT largest entries of a dictionary of numbers, largest first, as
# {name value} pairs. Equal values keep the dictionary's order.
proc measure::largest {values count} {
    if {![string is integer -strict $count] || $count < 1} {
        error "measure::largest: count must be a positive integer, got \"$count\""
    }
    if {[llength $values] % 2 != 0} {
        error "measure::largest: \"$values\" is not a dictionary"
    }
    if {[dict size $values] == 0} {
        error "measure::largest: no values"
    }
    set pairs {}
    dict for {name value} $values {
        check_number measure::largest $name $value
        lappend pairs [list $name $value]
    }
    return [lrange [lsort -real -decreasing -index 1 $pairs] 0 [expr {$count - 1}]]
}

# ============================================================================
# Figures printed by signoff
# ============================================================================

# The figures NAMES of one run from the line "BENCH CORNER: name=value, ..."
# that signoff sim prints for it. The line must be there once, and each
# name once on it as a number. Returns a dictionary.
proc measure::printed_figures {text bench corner names} {
    set found {}
    foreach line [split $text \n] {
        if {[string first "$bench $corner: " $line] == 0} {
            lappend found [string range $line [string length "$bench $corner: "] end]
        }
    }
    if {[llength $found] != 1} {
        error "measure::printed_figures: [llength $found] lines of $bench at $corner, not 1"
    }

    set fields [dict create]
    foreach field [split [lindex $found 0] ,] {
        if {![regexp {^\s*([^\s=]+)=(\S+)\s*$} $field -> name value]} {
            error "measure::printed_figures: \"[string trim $field]\" is not name=value"
        }
        if {[dict exists $fields $name]} {
            error "measure::printed_figures: $name is printed twice"
        }
        dict set fields $name $value
    }
    set result [dict create]
    foreach name $names {
        if {![dict exists $fields $name]} {
            error "measure::printed_figures: $bench at $corner printed no $name"
        }
        check_number measure::printed_figures $name [dict get $fields $name]
        dict set result $name [dict get $fields $name]
    }
    return $result
}

# ============================================================================
# Setting search
# ============================================================================

# The argument in [lo, hi] at which a monotonic function reaches the target,
# by secant steps on log(value/target). Once the target is bracketed,
# inverse quadratic interpolation through three values comes first, and a
# step that would leave the bracket is replaced by regula falsi with the
# Illinois correction, or by bisection. The command prefix is called with the
# argument appended and returns a positive value, or below or above where
# the value lies on that side of the target at a size it does not give. A
# side gives no slope, so a bracket with a side at both ends is bisected.
#
# Only an argument whose own value lies within settingTolerance of the
# target is returned, never the nearest one tried. The search fails when its
# count of calls is spent, when the bracket closes on a step in the value,
# and when the values are found out of order. An end of the range is called
# only when a step would leave the range, and "" is returned when both ends
# lie on one side of the target, or one end once two values have shown the
# slope. SLOPE, the expected d log(value)/dx, sizes a step from a single
# value, so a poor guess costs calls but never the answer.
#
# POINTSVAR names a dictionary of argument and value from earlier searches
# of the same function. Its values seed the search, which adds its own.
proc measure::find_setting {command lo hi target count slope {pointsVar ""}} {
    variable settingTolerance
    foreach name {lo hi target slope} {
        check_number measure::find_setting $name [set $name]
    }
    check_positive measure::find_setting target $target
    if {![string is integer -strict $count] || $count < 1} {
        error "measure::find_setting: count must be a positive integer, got \"$count\""
    }
    if {$hi <= $lo} {
        error "measure::find_setting: high end $hi is not above low end $lo"
    }
    if {$slope == 0} {
        error "measure::find_setting: the expected slope is zero"
    }

    # Earlier values
    set values [dict create]
    if {$pointsVar ne ""} {
        upvar 1 $pointsVar points
        if {![info exists points]} {
            set points [dict create]
        }
        if {[catch {dict size $points}]} {
            error "measure::find_setting: $pointsVar is not a dictionary"
        }
        dict for {x value} $points {
            check_number measure::find_setting "earlier argument" $x
            check_number measure::find_setting "earlier value" $value
            check_positive measure::find_setting "earlier value" $value
            dict set values $x $value
        }
    }

    set sides [dict create]
    set calls 0
    set span [expr {double($hi) - $lo}]
    set illinois [dict create bracket {} kept {} weight 1.0 widths {}]
    set next [expr {[dict size $values] > 0 ? "" : 0.5 * ($lo + $hi)}]

    while 1 {
        # Call
        if {$next ne ""} {
            if {$calls >= $count} {
                error "measure::find_setting: no value within [percent $settingTolerance]\
                    of $target after $count calls ([describe $values $sides])"
            }
            set value [evaluate $command $next]
            incr calls
            if {$value in {below above}} {
                dict set sides $next [expr {$value eq "below" ? -1 : 1}]
            } else {
                dict set values $next $value
                if {$pointsVar ne ""} {
                    dict set points $next $value
                }
            }
        }

        # Converged
        set best ""
        dict for {x value} $values {
            set miss [expr {abs($value / $target - 1.0)}]
            if {$miss <= $settingTolerance && ($best eq "" || $miss < $bestMiss)} {
                set best $x
                set bestMiss $miss
            }
        }
        if {$best ne ""} {
            return $best
        }

        # Points in order, each with its sign and its log where known
        set xs [lsort -real [concat [dict keys $values] [dict keys $sides]]]
        set signs {}
        set logs {}
        foreach x $xs {
            if {[dict exists $values $x]} {
                set y [expr {log([dict get $values $x] / $target)}]
                lappend logs $y
                lappend signs [expr {$y < 0 ? -1 : 1}]
            } else {
                lappend logs ""
                lappend signs [dict get $sides $x]
            }
        }
        set direction [check_order $xs $signs $logs]
        set bracket ""
        for {set i 0} {$i + 1 < [llength $xs]} {incr i} {
            if {[lindex $signs $i] != [lindex $signs $i+1]} {
                set bracket $i
            }
        }

        # Bracketed
        if {$bracket ne ""} {
            set a [lindex $xs $bracket]
            set b [lindex $xs $bracket+1]
            if {$b - $a <= 1e-6 * $span} {
                error "measure::find_setting: the value steps over $target between\
                    $a and $b ([describe $values $sides])"
            }
            set next [bracket_step $xs $logs $bracket $slope illinois]
            continue
        }

        # Out of range
        set ends 0
        foreach end [list $lo $hi] {
            if {[lsearch -exact -real $xs $end] >= 0} {
                incr ends
            }
        }
        if {$ends == 2} {
            return ""
        }

        # A secant step from the two values nearest the target, or a step of
        # SLOPE from a single value
        set next [secant_step $xs $logs $slope]
        if {$next ne ""} {
            set next [expr {min(max($next, double($lo)), double($hi))}]
            if {[lsearch -exact -real $xs $next] >= 0} {
                if {$direction ne "" && ($next == $lo || $next == $hi)} {
                    return ""
                }
                set next ""
            }
        }

        # Otherwise halfway from the last point to the end towards the target,
        # or that end itself once the gap is a quarter of the range. Which end
        # lies towards the target is judged from SLOPE until the values show
        # it, so the other end follows only then.
        if {$next eq ""} {
            set way [expr {$direction ne "" ? $direction : ($slope > 0 ? 1 : -1)}]
            set upward [expr {[lindex $signs 0] * $way < 0}]
            foreach end [expr {$upward ? [list $hi $lo] : [list $lo $hi]}] {
                if {[lsearch -exact -real $xs $end] >= 0} {
                    if {$direction ne ""} {
                        return ""
                    }
                    continue
                }
                set last [expr {$end == $hi ? [lindex $xs end] : [lindex $xs 0]}]
                if {abs($end - $last) > 0.25 * $span} {
                    set next [expr {0.5 * ($last + $end)}]
                } else {
                    set next $end
                }
                break
            }
        }
    }
}

# Secant step from the value nearest the target and the next nearest whose
# log differs by more than settingFlat, or a step of SLOPE from a single
# value. "" where no value is known, or where the values stand still.
proc measure::secant_step {xs logs slope} {
    variable settingFlat
    set numbers [lsort -real -index 1 [lmap x $xs y $logs {
        if {$y eq ""} continue
        list $x [expr {abs($y)}] $y
    }]]
    if {[llength $numbers] == 0} {
        return ""
    }
    lassign [lindex $numbers 0] x0 - y0
    if {[llength $numbers] == 1} {
        return [expr {$x0 - $y0 / $slope}]
    }
    foreach number [lrange $numbers 1 end] {
        lassign $number x1 - y1
        if {abs($y1 - $y0) > $settingFlat} {
            return [expr {$x0 - $y0 * ($x1 - $x0) / ($y1 - $y0)}]
        }
    }
    return ""
}

# Inverse quadratic interpolation through the three values nearest the
# target whose logs differ by more than settingFlat, or ""
proc measure::quadratic_step {xs logs} {
    variable settingFlat
    set numbers [lsort -real -index 1 [lmap x $xs y $logs {
        if {$y eq ""} continue
        list $x [expr {abs($y)}] $y
    }]]
    set chosen {}
    foreach number $numbers {
        set distinct 1
        foreach other $chosen {
            if {abs([lindex $number 2] - [lindex $other 2]) <= $settingFlat} {
                set distinct 0
            }
        }
        if {$distinct} {
            lappend chosen $number
        }
        if {[llength $chosen] == 3} {
            break
        }
    }
    if {[llength $chosen] < 3} {
        return ""
    }
    set next 0.0
    foreach point $chosen {
        lassign $point x - y
        set term $x
        foreach other $chosen {
            set yo [lindex $other 2]
            if {$other ne $point} {
                set term [expr {$term * $yo / ($yo - $y)}]
            }
        }
        set next [expr {$next + $term}]
    }
    return $next
}

# Rising (1), falling (-1) or not known (""). The signs along the arguments
# may change once, and the known logs must run the same way. Logs within
# settingFlat of each other count as equal, since a cutoff can stand still
# at an end of the tuning range with nothing but numerical noise on it.
proc measure::check_order {xs signs logs} {
    variable settingFlat
    set direction ""
    set changes 0
    foreach s0 [lrange $signs 0 end-1] s1 [lrange $signs 1 end] {
        if {$s0 != $s1} {
            incr changes
            set direction [expr {$s1 > $s0 ? 1 : -1}]
        }
    }
    set previous ""
    foreach y $logs {
        if {$y eq "" || ($previous ne "" && abs($y - $previous) <= $settingFlat)} {
            continue
        }
        if {$previous ne ""} {
            set way [expr {$y > $previous ? 1 : -1}]
            if {$direction ne "" && $way != $direction} {
                set changes 2
            }
            set direction $way
        }
        set previous $y
    }
    if {$changes > 1} {
        set found [lmap x $xs s $signs y $logs {
            expr {$y ne "" ? "$x [format %.4g $y]" : ($s < 0 ? "$x below" : "$x above")}
        }]
        error "measure::find_setting: the function is not monotonic (argument and\
            log of value over target: [join $found {, }])"
    }
    return $direction
}

# Next argument inside the bracket from xs(i) to xs(i+1): an inverse
# quadratic step, else a secant step, where it lands inside. Otherwise
# regula falsi between the ends where both have a log, in which an end kept
# for a second time in a row has its log halved (Illinois), and halved again
# each further time. Otherwise, and whenever two steps have not halved the
# bracket, bisection.
proc measure::bracket_step {xs logs i slope stateVar} {
    upvar 1 $stateVar state
    set a [lindex $xs $i]
    set b [lindex $xs $i+1]
    set ya [lindex $logs $i]
    set yb [lindex $logs $i+1]

    # End kept from the last bracket
    lassign [dict get $state bracket] lastA lastB
    set kept ""
    if {$lastA ne "" && $a == $lastA && $b != $lastB} {
        set kept $a
    } elseif {$lastB ne "" && $b == $lastB && $a != $lastA} {
        set kept $b
    }
    if {$kept ne "" && $kept eq [dict get $state kept]} {
        dict set state weight [expr {0.5 * [dict get $state weight]}]
    } else {
        dict set state weight 1.0
    }
    dict set state kept $kept
    dict set state bracket [list $a $b]
    set widths [lrange [concat [dict get $state widths] [expr {$b - $a}]] end-2 end]
    dict set state widths $widths

    # Inverse quadratic, else secant
    set next [quadratic_step $xs $logs]
    if {!($next ne "" && $next > $a && $next < $b)} {
        set next [secant_step $xs $logs $slope]
    }

    # Illinois
    if {!($next ne "" && $next > $a && $next < $b) && $ya ne "" && $yb ne ""} {
        if {$kept eq $a} {
            set ya [expr {$ya * [dict get $state weight]}]
        } elseif {$kept eq $b} {
            set yb [expr {$yb * [dict get $state weight]}]
        }
        set next [expr {$a - $ya * ($b - $a) / ($yb - $ya)}]
    }

    # Bisection
    if {$next eq "" || !($next > $a && $next < $b)
            || ([llength $widths] == 3 && [lindex $widths 2] > 0.5 * [lindex $widths 0])} {
        set next [expr {0.5 * ($a + $b)}]
    }
    return $next
}

proc measure::percent {fraction} {
    return "[format %.3g [expr {100.0 * $fraction}]] percent"
}

# Values and sides called so far, in order of the argument
proc measure::describe {values sides} {
    set found {}
    foreach x [lsort -real [concat [dict keys $values] [dict keys $sides]]] {
        if {[dict exists $values $x]} {
            lappend found "[format %.6g [dict get $values $x]] at $x"
        } else {
            lappend found "[expr {[dict get $sides $x] < 0 ? "below" : "above"}] at $x"
        }
    }
    return [join $found {, }]
}

proc measure::evaluate {command argument} {
    if {[catch {uplevel #0 [linsert $command end $argument]} value options]} {
        return -options $options "measure::find_setting: command failed at $argument: $value"
    }
    if {$value in {below above}} {
        return $value
    }
    if {![is_number $value] || abs(double($value)) == Inf || $value <= 0} {
        error "measure::find_setting: command returned \"$value\" at $argument,\
            which is neither a positive number nor below or above"
    }
    return $value
}
