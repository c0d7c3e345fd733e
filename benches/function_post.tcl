# ----------------------------------------------------------------------------
# function_post.tcl
# Gain, residual and node levels of the function run
# ----------------------------------------------------------------------------

source [file join [file dirname [file dirname [file normalize [info script]]]] tcl bench.tcl]

# ----------------------------------------------------------------------------
# 2 MHz tone, VCM unloaded
# ----------------------------------------------------------------------------

# Four whole periods from 5 us to 7 us
set tone   [bench::table function_tone]
set time   [lindex [dict values $tone] 0]
set input  [measure::tone $time [dict get $tone vin] 2e6 5e-6 7e-6]
set output [measure::tone_residual $time [dict get $tone vout] 2e6 5e-6 7e-6]
bench::figure gain_db \
    [expr {20 * log10([dict get $output amplitude] / [dict get $input amplitude])}]
bench::figure residual_pct [expr {100 * [dict get $output residual]}]

# ----------------------------------------------------------------------------
# Node common modes, VCM on 100 nF
# ----------------------------------------------------------------------------

set load [bench::table function_load]
set time [lindex [dict values $load] 0]
set errors [dict create]
foreach node {cm1 cm2 cm3} {
    dict set errors $node [expr {abs([measure::mean $time [dict get $load $node] 3.3e-6 3.5e-6])}]
}
lassign [lindex [measure::largest $errors 1] 0] node error
bench::figure node_cm_mv [expr {1000 * $error}]
bench::note [format "VCM is %.3f V at 3.5 us on 100 nF" [lindex [dict get $load vcm] end]]
