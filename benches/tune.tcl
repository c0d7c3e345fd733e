# ----------------------------------------------------------------------------
# tune.tcl
# Cutoff at both ends of VTUNE
# ----------------------------------------------------------------------------

source [file join [file dirname [file dirname [file normalize [info script]]]] tcl bench.tcl]
bench::anchor

bench::figure fc_min_mhz [bench::cutoff_at 0]
bench::figure fc_max_mhz [bench::cutoff_at [bench::vdd]]
