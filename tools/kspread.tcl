# ----------------------------------------------------------------------------
# kspread.tcl
# Test-mode ratios under mismatch, as a record
# ----------------------------------------------------------------------------

source [file join [file dirname [file dirname [file normalize [info script]]]] tcl measure.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] tcl spice.tcl]

lassign $argv config samples output reuse
if {$config eq "" || ![string is integer -strict $samples] || $samples < 2 || $output eq ""
        || $reuse ni {"" --reuse}} {
    puts stderr "usage: tclsh tools/kspread.tcl CONFIG SAMPLES OUTPUT ?--reuse?"
    exit 2
}

# A failing row is a result here, so the exit status of signoff sim is not
# used; each sample's figures are read from its own command log. --reuse
# reads the sample folders of the previous run again without running.
if {$reuse eq ""} {
    catch {exec signoff sim $config testmode --corner tt --samples $samples -j [exec nproc] 2>@1} text
    puts $text
}
set folders [lsort -dictionary [glob -nocomplain -type d build/signoff/*.sim.testmode/spec/testmode/tt_sample_*]]
if {[llength $folders] != $samples} {
    puts stderr "expected $samples sample folders, found [llength $folders]"
    exit 1
}

# ----------------------------------------------------------------------------
# Samples
# ----------------------------------------------------------------------------

set table {}
foreach folder $folders {
    set handle [open [file join $folder command.log]]
    set log [read $handle]
    close $handle
    set values [spice::values $log]
    set entry [list [lindex [split [file tail $folder] _] end]]
    foreach name {k15 k30 k15_dev_pct k30_dev_pct} {
        if {[dict exists $values $name]} {
            lappend entry [dict get $values $name]
        } else {
            lappend entry "no value"
        }
    }
    lappend table $entry
}

# ----------------------------------------------------------------------------
# Record
# ----------------------------------------------------------------------------

set handle [open $output w]
puts $handle "# Test-mode ratios under mismatch"
puts $handle ""
puts $handle "This record is written by tools/kspread.tcl (make kspread), which runs the testmode bench of\
    $config at tt with $samples fixed-seed mismatch samples through `signoff sim`, outside CI. It was\
    made on [clock format [clock seconds] -format %Y-%m-%d -gmt 1] from commit\
    [exec git rev-parse --short HEAD], and every figure comes from the extracted gm and the schematics of the other cells. A sample that\
    printed no figure is listed as such and left out of the statistics.[expr {$reuse eq "" ? "" :
    " The sample folders are those of the previous run of this tool, read again with --reuse."}]"
puts $handle ""
puts $handle "The samples are listed below, with the deviation from the committed K15 and K30."
puts $handle ""
puts $handle "| Sample | K15 | K30 | K15 deviation (%) | K30 deviation (%) |"
puts $handle "|---|---|---|---|---|"
foreach entry $table {
    puts $handle "| [join $entry { | }] |"
}
puts $handle ""
puts $handle "The spread of each ratio is given below."
puts $handle ""
puts $handle "| Ratio | Samples with a value | Mean | Sigma | Sigma over mean (%) |"
puts $handle "|---|---|---|---|---|"
foreach name {K15 K30} column {1 2} {
    set values {}
    foreach entry $table {
        lappend values [lindex $entry $column]
    }
    set numbers [lsearch -all -inline -not -exact $values "no value"]
    if {[llength $numbers] < 2} {
        puts $handle "| $name | [llength $numbers] | - | - | - |"
        continue
    }
    set result [measure::spread $numbers]
    set mean [dict get $result mean]
    set sigma [dict get $result sigma]
    puts $handle [format "| %s | %d | %.5f | %.5f | %.3f |" $name [llength $numbers] $mean $sigma [expr {100 * $sigma / $mean}]]
}
close $handle
puts "wrote $output"
