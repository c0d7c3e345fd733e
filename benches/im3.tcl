# ----------------------------------------------------------------------------
# im3.tcl
# Two-tone intermodulation at 9 and 10 MHz, both settings
# ----------------------------------------------------------------------------

source [file join [file dirname [file dirname [file normalize [info script]]]] tcl bench.tcl]
bench::anchor

# Each tone is 250 mV peak differential. The window is one whole microsecond
# after 0.5 us of settling, so 8, 9, 10 and 11 MHz all fit whole periods. The
# slowest pole decays in about 40 ns, and at tt the figures agree within
# 0.01 dB with a window after 1 us. The transient runs with trapezoidal
# integration at a maximum step of 0.6 ns: at tt IM3 lies within 0.012 dB
# (15 MHz setting) and 0.045 dB (30 MHz) of a Gear run at 0.2 ns, as Gear at
# 0.4 ns did (0.015 dB and 0.037 dB), in 16 percent less time; at 0.8 ns the
# trapezoidal rule was 0.15 dB off at 30 MHz.
set body {
.param vtune_set=@VTUNE@
vvdd    VDD   0 dc {vdd}
vtest   TEST  0 dc 0
vinp9   tonep cm    dc 0 sin(0  0.125 9meg)
vinp    srcp  tonep dc 0 sin(0  0.125 10meg)
vinn9   tonen cm    dc 0 sin(0 -0.125 9meg)
vinn    srcn  tonen dc 0 sin(0 -0.125 10meg)

.options method=trap

.control
set wr_singlescale
set wr_vecnames
save OUTP OUTN
tran 0.1n 1.5u 0 0.6n
let vout = v(OUTP) - v(OUTN)
wrdata @RUN@.txt vout
.endc
}

# The two settings' transients run side by side on ngspice's Sparse solver.
# KLU took three times as long here, and on a netlist with a wider tuning
# transistor it fell to steps of 30 ps to 100 ps and ran past the bench's
# limit at fast, where Sparse kept the 0.6 ns step (rangmc design failures,
# section 3).
set settings [bench::settings {15 30}]
set decks {}
dict for {target setting} $settings {
    lassign $setting vtune
    lappend decks [list "rangmc two tones at the $target MHz setting" \
        [string map [list @VTUNE@ $vtune] $body]]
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
