# ----------------------------------------------------------------------------
# ac.tcl
# Passband ripple and stop-band attenuation at both settings
# ----------------------------------------------------------------------------

source [file join [file dirname [file dirname [file normalize [info script]]]] tcl bench.tcl]
bench::anchor

dict for {target setting} [bench::settings {15 30}] {
    lassign $setting vtune

    # Fine sweep from fc/200, below the passband's fc/100, to past the stop band at 6 fc
    set data [bench::response $vtune 200 [expr {$target * 5e3}] [expr {$target * 1e7}]]
    set freq [dict get $data freq]
    set gain [dict get $data gain]
    set fc [measure::cutoff $freq $gain]
    bench::check_cutoff $target [expr {$fc / 1e6}]
    bench::figure fc${target}_mhz [expr {$fc / 1e6}]
    bench::figure gain${target}_db [measure::gain_db_at $freq $gain [expr {$fc / 100}]]
    bench::figure ripple${target}_db [measure::ripple $freq $gain $fc]
    if {$target == 30} {
        bench::figure atten30_db [measure::attenuation $freq $gain $fc 6]
    }
}
