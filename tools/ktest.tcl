# ----------------------------------------------------------------------------
# ktest.tcl
# Writes the typical test-mode ratios K15 and K30
# ----------------------------------------------------------------------------

source [file join [file dirname [file dirname [file normalize [info script]]]] tcl measure.tcl]

lassign $argv config output
if {$config eq "" || $output eq ""} {
    puts stderr "usage: tclsh tools/ktest.tcl CONFIG OUTPUT"
    exit 2
}

# signoff sim exits non-zero while any row of the bench fails, the K rows
# among them before this file exists, so its status is not used here.
catch {exec signoff sim $config testmode --corner tt 2>@1} text
if {[catch {measure::printed_figures $text testmode tt {k15 k30}} values]} {
    puts stderr "$values\n$text"
    exit 1
}

set handle [open $output w]
puts $handle "# ----------------------------------------------------------------------------"
puts $handle "# [file tail $output]"
puts $handle "# Typical test-mode ratios, from the testmode bench"
puts $handle "# ----------------------------------------------------------------------------"
puts $handle "# Written by tools/ktest.tcl (make ktest) from the testmode bench at tt."
puts $handle "# Remake it, never edit it, after a change that moves the ratios."
puts $handle ""
foreach {name value} $values {
    puts $handle [format "set %-4s %s" [string toupper $name] $value]
}
close $handle
puts "wrote $output: $values"
