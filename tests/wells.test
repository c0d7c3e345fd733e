# ============================================================================
# wells.test
# Tests of the n-well junction capacitance
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root tcl wells.tcl]

proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# -result is {expected tolerance}
proc matchAbsolute {expected actual} {
    lassign $expected value tolerance
    expr {[string is double -strict $actual] && abs($actual - $value) <= $tolerance}
}
customMatch absolute matchAbsolute

# ============================================================================
# Shapes
# ============================================================================

# wells_l.mag at magscale 1 2 (5 nm units): an L of 10 x 2 um plus 2 x 4 um
# above its left end, and a 2 x 2 um island 5 um to the right
test rects-1.1 {rectangles are read in microns at the file's magscale} -body {
    wells::rects [slurp [file join $cases wells_l.mag]] nwell
} -result {{0.0 0.0 10.0 2.0} {0.0 2.0 2.0 6.0} {15.0 0.0 17.0 2.0}}

test rects-1.2 {other layers are left out} -body {
    llength [wells::rects [slurp [file join $cases wells_l.mag]] metal1]
} -result 1

test rects-1.3 {a garbled rectangle fails} -body {
    wells::rects [slurp [file join $cases wells_garbled.mag]] nwell
} -returnCodes error -match glob -result {*unreadable line*}

test rects-1.4 {text that is not a layout fails} -body {
    wells::rects "not a layout\n<< nwell >>\n" nwell
} -returnCodes error -match glob -result {*not a Magic layout*}

test regions-1.1 {touching tiles make one well, with the shared edge taken off} -body {
    set wells [wells::regions [wells::rects [slurp [file join $cases wells_l.mag]] nwell]]
    lmap well $wells {lrange $well 0 1}
} -result {{28.0 32.0} {4.0 8.0}}

test regions-1.2 {the order of the tiles does not matter} -body {
    set tiles [wells::rects [slurp [file join $cases wells_l.mag]] nwell]
    set wells [wells::regions [lreverse $tiles]]
    lmap well $wells {lrange $well 0 1}
} -result {{28.0 32.0} {4.0 8.0}}

test regions-1.3 {overlapping tiles fail} -body {
    wells::regions [wells::rects [slurp [file join $cases wells_overlap.mag]] nwell]
} -returnCodes error -match glob -result {*overlap*}

# ============================================================================
# Capacitance
# ============================================================================

# At zero bias, 100 um2 and 40 um give 100 x 70.13 aF + 40 x 471.30 aF, and
# the corner 14.4 x 389.84 aF
test capacitance-1.1 {zero bias gives the area, edge and corner figures} -body {
    wells::capacitance 100 40 0
} -match absolute -result {31.479e-15 0.005e-15}

# At 2 V: 7.013 fF / (1 + 2/0.3357)^0.3874 + 18.852 fF / (1 + 2/0.6372)^0.2843
# + 5.614 fF / (1 + 2/0.51)^0.3029
test capacitance-1.2 {reverse bias lowers every part by its grading} -body {
    wells::capacitance 100 40 2.0
} -match absolute -result {19.361e-15 0.01e-15}

# 5.614 fF / (1 + 2.1/0.51)^0.3029 = 3.423 fF at the level of X
test capacitance-1.3 {a well of no size still has its corner} -body {
    wells::capacitance 0 0 2.1
} -match absolute -result {3.423e-15 0.002e-15}

test capacitance-1.4 {the corner is counted once a well} -body {
    expr {2 * [wells::capacitance 100 40 2.0] - [wells::capacitance 200 80 2.0]}
} -match absolute -result {3.464e-15 0.002e-15}

test capacitance-1.5 {a word for an area fails} -body {
    wells::capacitance big 40 2.0
} -returnCodes error -match glob -result {*area must be a number*}

# ============================================================================
# Netlist
# ============================================================================

test annotate-1.1 {a well's capacitor goes inside the subcircuit} -body {
    set text [wells::annotate [slurp [file join $cases wells_cell.spice]] cell VSS {{X 2.5e-14}}]
    lrange [split [string trimright $text] \n] end-1 end
} -result {{Cwell0 X VSS 2.5e-14} {.ends cell}}

test annotate-1.2 {a net that the subcircuit does not have fails} -body {
    wells::annotate [slurp [file join $cases wells_cell.spice]] cell VSS {{Y 2.5e-14}}
} -returnCodes error -match glob -result {*Y is not a node of cell*}

test annotate-1.3 {a missing subcircuit fails} -body {
    wells::annotate [slurp [file join $cases wells_cell.spice]] gm VSS {{X 2.5e-14}}
} -returnCodes error -match glob -result {*no whole subcircuit gm*}

test annotate-1.4 {a capacitance that is not a positive number fails} -body {
    wells::annotate [slurp [file join $cases wells_cell.spice]] cell VSS {{X -1}}
} -returnCodes error -match glob -result {*has "-1" F*}

# ============================================================================
# Command
# ============================================================================

test command-1.1 {a missing layout fails} -body {
    exec tclsh [file join $root tools pex.tcl] [file join $cases nothere.gds] cell \
        [file join $cases wells_cell.spice] [file join [temporaryDirectory] out.spice]
} -returnCodes error -match glob -result {*cannot read*}

test command-1.2 {a file that is not GDS fails} -body {
    exec tclsh [file join $root tools pex.tcl] [file join $cases wells_cell.spice] cell \
        [file join $cases wells_cell.spice] [file join [temporaryDirectory] out.spice]
} -returnCodes error -match glob -result {pex:*}

cleanupTests
