# ----------------------------------------------------------------------------
# noise.tcl
# Integrated output noise at the 30 MHz setting
# ----------------------------------------------------------------------------

source [file join [file dirname [file dirname [file normalize [info script]]]] tcl bench.tcl]
bench::anchor

set settings [bench::settings 30]
if {![dict exists $settings 30]} {
    exit 0
}
lassign [dict get $settings 30] vtune

# The summary count of 1 makes ngspice integrate every generator, so the
# largest contributors can be listed. The deck keeps ngspice's default
# solver, Sparse, because its noise analysis refuses KLU.
set body [bench::ac_sources $vtune]
append body {
.control
noise v(OUTP,OUTN) vinp dec 50 10k 90meg 1
setplot noise2
print all > @RUN@.txt
.endc
}
lassign [bench::simulate noise "rangmc output noise at the 30 MHz setting" $body] name

# ----------------------------------------------------------------------------
# Totals and contributors
# ----------------------------------------------------------------------------

set summary [measure::noise_summary [file join [bench::told DIR] $name.txt]]
set total [dict get $summary total]
bench::figure vn30_uvrms [expr {1e6 * $total}]

# A noise generator's device, as its place under the filter (xg1.xmtune)
proc place_of {generator} {
    regsub {^n\.xdut\.} $generator {} place
    regsub {\.n(sg13_\w+|\w+)$} $place {} place
    return $place
}

set devices [measure::noise_devices [dict get $summary generators]]
foreach entry [measure::largest $devices 15] {
    lassign $entry generator value
    bench::note [format "noise of %-24s %8.1f uV" [place_of $generator] [expr {1e6 * $value}]]
}

# Shares of the output noise power, each device summed over both halves and
# over the nine unit cells
set groups [dict create]
dict for {device value} $devices {
    lassign [split [place_of $device] .] instance name
    if {$name eq ""} {
        continue
    }
    regsub {^xg\w+$} $instance gm instance
    regsub {[pn]$} $name {} name
    set key $instance.$name
    if {![dict exists $groups $key]} {
        dict set groups $key 0.0
    }
    dict set groups $key [expr {[dict get $groups $key] + 100 * ($value / $total) ** 2}]
}
foreach share [measure::largest $groups 15] {
    bench::note [format "share of %-20s %5.1f percent" {*}$share]
}
