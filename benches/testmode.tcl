# ----------------------------------------------------------------------------
# testmode.tcl
# Test-oscillator frequency against the cutoff, both settings
# ----------------------------------------------------------------------------

source [file join [file dirname [file dirname [file normalize [info script]]]] tcl bench.tcl]
bench::anchor

# K15 and K30, the typical ratios, come from the committed file that
# `make ktest` writes from the typical run.
set constants [file join $bench::root benches ktest.tcl]
if {[file exists $constants]} {
    source $constants
}

# TEST rises at 0.2 us; the count window is 2 us to 3 us after it.
set rise   0.2e-6
set start  [expr {$rise + 2e-6}]
set stop   [expr {$rise + 3e-6}]

# The 50 Ohm sources' thermal noise starts the oscillation: 4kTR over the
# 500 MHz band of 1 ns samples, as a Gaussian kick of fixed seed for the
# first 50 ns after TEST rises and zero after it. A source that went on
# stepping would hold the whole transient to 1 ns steps.
set sigma [expr {sqrt(4 * 1.380649e-23 * (273.15 + [bench::told TEMP]) * 50 / (2 * 1e-9))}]
expr {srand(1)}

proc gaussian {} {
    expr {sqrt(-2.0 * log(1.0 - rand())) * cos(2.0 * acos(-1.0) * rand())}
}

proc kick {rise sigma} {
    set points [list 0 0 $rise 0]
    for {set step 1} {$step <= 50} {incr step} {
        lappend points [format %.4e [expr {$rise + $step * 1e-9}]] [format %.4e [expr {$sigma * [gaussian]}]]
    }
    lappend points [format %.4e [expr {$rise + 51e-9}]] 0
    return "pwl($points)"
}

# Only the measured nodes are saved. The oscillator runs with trapezoidal
# integration, which does not damp it, at a maximum step of 0.7 ns: at tt
# fosc lies within 0.005 percent (15 MHz setting) and 0.03 percent (30 MHz)
# of a Gear run at 0.25 ns, where Gear at 0.5 ns was 0.03 and 0.10 percent
# off and took 80 percent more time, and the trapezoidal rule at 1 ns was
# 0.16 percent off at 30 MHz. The step, not the Newton tolerance, sets that
# accuracy, so this transient runs at reltol 1e-3: at tt fosc moved by 0.003
# percent from reltol 1e-4, in 40 percent less time.
set body {
.param vtune_set=@VTUNE@
vvdd    VDD  0 dc {vdd}
vtest   TEST 0 dc 0 pwl(0 0 @RISE@ 0 @RISEEND@ {vdd})
vinp    srcp cm dc 0 @KICKP@
vinn    srcn cm dc 0 @KICKN@

.options reltol=1e-3 method=trap

.control
set wr_singlescale
set wr_vecnames
save SLICE xdut.v2p xdut.v2n xdut.v3p xdut.v3n
tran 0.1n @STOP@ 0 0.7n
let v2 = v(xdut.v2p) - v(xdut.v2n)
let v3 = v(xdut.v3p) - v(xdut.v3n)
let slice = v(SLICE)
wrdata @RUN@.txt slice v2 v3
.endc
}

# The cutoff is the one that the search found at the setting, from a sweep
# of 100 points a decade. The two settings' transients run side by side,
# solved by KLU.
set settings [bench::settings {15 30}]
set decks {}
dict for {target setting} $settings {
    lassign $setting vtune
    lappend decks [list "rangmc test oscillation at the $target MHz setting" \
        [bench::klu][string map [list @VTUNE@ $vtune @RISE@ $rise @RISEEND@ [expr {$rise + 1e-9}] \
        @KICKP@ [kick $rise $sigma] @KICKN@ [kick $rise $sigma] @STOP@ [expr {$stop + 0.1e-6}]] $body]]
}
if {[llength $decks] == 0} {
    exit 0
}
set names [bench::simulate_together test $decks]

foreach {target setting} $settings name $names {
    lassign $setting vtune fc
    bench::figure fc${target}_mhz $fc
    set data [bench::table $name]
    set time [lindex [dict values $data] 0]

    # Peak swings per side, and the slicer's edges
    set v2 [measure::peak_swing $time [dict get $data v2] $start $stop]
    set v3 [measure::peak_swing $time [dict get $data v3] $start $stop]
    bench::figure v2_peak${target}_mv [expr {500 * $v2}]
    bench::figure v3_peak${target}_mv [expr {500 * $v3}]
    set edges [measure::edge_frequency $time [dict get $data slice] [expr {[bench::vdd] / 2}] $start $stop]
    bench::figure edges${target} [dict get $edges count]
    set ratio [expr {[dict get $edges frequency] / 1e6 / $fc}]
    bench::figure fosc${target}_mhz [expr {[dict get $edges frequency] / 1e6}]
    bench::figure k${target} $ratio

    if {[info exists K$target]} {
        bench::figure k${target}_dev_pct [expr {100 * ($ratio / [set K$target] - 1)}]
    } else {
        bench::note "no committed K$target, so its deviation is not computed"
    }
}
