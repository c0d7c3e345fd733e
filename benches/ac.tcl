# ----------------------------------------------------------------------------
# ac.tcl
# Passband ripple and stop-band attenuation at both settings
# ----------------------------------------------------------------------------

source [file join [file dirname [file dirname [file normalize [info script]]]] tcl bench.tcl]
bench::anchor

dict for {target vtune} [bench::settings {15 30}] {
    # Fine sweep at the setting
    set data [bench::response $vtune 200]
    set freq [dict get $data freq]
    set gain [dict get $data gain]
    set fc [measure::cutoff $freq $gain]
    bench::figure fc${target}_mhz [expr {$fc / 1e6}]
    bench::figure gain${target}_db [measure::gain_db_at $freq $gain [expr {$fc / 100}]]
    bench::figure ripple${target}_db [measure::ripple $freq $gain $fc]
    if {$target == 30} {
        bench::figure atten30_db [measure::attenuation $freq $gain $fc 6]
    }
}
