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
# largest contributors can be listed.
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

set totals [dict create]
set handle [open [file join [bench::told DIR] $name.txt]]
foreach line [split [read $handle] \n] {
    if {[regexp {^onoise_total(_(.+?))?\s+=\s+(\S+)$} $line -> - generator value]} {
        if {![string is double -strict $value]} {
            close $handle
            return -code error "noise summary: '$line' holds no number"
        }
        dict set totals $generator $value
    }
}
close $handle
if {![dict exists $totals ""]} {
    return -code error "noise summary of $name has no onoise_total"
}
bench::figure vn30_uvrms [expr {1e6 * [dict get $totals ""]}]

# ngspice's own total for a Verilog-A device is wrong, so each device's
# figure is summed here from its named sources, which are right.
set power [dict create]
dict for {generator value} $totals {
    set parent ""
    foreach cut [lreverse [regexp -all -indices -inline {[_ ]} $generator]] {
        set head [string range $generator 0 [lindex $cut 0]-1]
        if {$head ne "" && [dict exists $totals $head]} {
            set parent $head
            break
        }
    }
    if {$parent ne ""} {
        set sum [expr {[dict exists $power $parent] ? [dict get $power $parent] : 0.0}]
        dict set power $parent [expr {$sum + $value ** 2}]
    }
}

# A noise generator's device, as its place under the filter (xg1.xmtune)
proc place_of {generator} {
    regsub {^n\.xdut\.} $generator {} place
    regsub {\.n(sg13_\w+|\w+)$} $place {} place
    return $place
}

set devices {}
dict for {device sum} $power {
    lappend devices [list $device [expr {sqrt($sum)}]]
}
foreach device [lrange [lsort -real -decreasing -index 1 $devices] 0 14] {
    lassign $device generator value
    set place [place_of $generator]
    bench::note [format "noise of %-24s %8.1f uV" $place [expr {1e6 * $value}]]
}

# Shares of the output noise power, each device summed over both halves and
# over the nine unit cells
set total [expr {[dict get $totals ""] ** 2}]
set groups [dict create]
dict for {device sum} $power {
    lassign [split [place_of $device] .] instance name
    if {$name eq ""} {
        continue
    }
    regsub {^xg\w+$} $instance gm instance
    regsub {[pn]$} $name {} name
    set key $instance.$name
    set previous [expr {[dict exists $groups $key] ? [dict get $groups $key] : 0.0}]
    dict set groups $key [expr {$previous + $sum}]
}
set shares {}
dict for {group sum} $groups {
    lappend shares [list $group [expr {100 * $sum / $total}]]
}
foreach share [lrange [lsort -real -decreasing -index 1 $shares] 0 14] {
    bench::note [format "share of %-20s %5.1f percent" {*}$share]
}
