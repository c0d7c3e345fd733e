# ----------------------------------------------------------------------------
# im3.tcl
# Two-tone intermodulation at 9 and 10 MHz, both settings
# ----------------------------------------------------------------------------

source [file join [file dirname [file dirname [file normalize [info script]]]] tcl bench.tcl]
bench::anchor

# Each tone is 250 mV peak differential. The window is one whole microsecond
# after 0.5 us of settling, so 8, 9, 10 and 11 MHz all fit whole periods. The
# slowest pole decays in about 40 ns, and at tt the figures agree within
# 0.01 dB with a window after 1 us.
set body {
.param vtune_set=@VTUNE@
vvdd    VDD   0 dc {vdd}
vtest   TEST  0 dc 0
vinp9   tonep cm    dc 0 sin(0  0.125 9meg)
vinp    srcp  tonep dc 0 sin(0  0.125 10meg)
vinn9   tonen cm    dc 0 sin(0 -0.125 9meg)
vinn    srcn  tonen dc 0 sin(0 -0.125 10meg)

.control
set wr_singlescale
set wr_vecnames
save OUTP OUTN
tran 0.1n 1.5u 0 0.4n
let vout = v(OUTP) - v(OUTN)
wrdata @RUN@.txt vout
.endc
}

# The two settings' transients run side by side, solved by KLU
set settings [bench::settings {15 30}]
set decks {}
dict for {target setting} $settings {
    lassign $setting vtune
    lappend decks [list "rangmc two tones at the $target MHz setting" \
        [bench::klu][string map [list @VTUNE@ $vtune] $body]]
}
if {[llength $decks] == 0} {
    exit 0
}
set names [bench::simulate_together im3 $decks]

foreach {target setting} $settings name $names {
    set data [bench::table $name]
    set time [lindex [dict values $data] 0]
    set vout [dict get $data vout]
    set amplitudes {}
    foreach freq {9e6 10e6 8e6 11e6} {
        lappend amplitudes [dict get [measure::tone $time $vout $freq 0.5e-6 1.5e-6] amplitude]
    }
    bench::figure tone${target}_mv [expr {1000 * [measure::least [lrange $amplitudes 0 1]]}]
    bench::figure im3_${target}_dbc [measure::im3_dbc $amplitudes]
}
