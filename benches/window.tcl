# ----------------------------------------------------------------------------
# window.tcl
# Follower and output windows of gm and gmbuf
# ----------------------------------------------------------------------------

source [file join [file dirname [file dirname [file normalize [info script]]]] tcl bench.tcl]
bench::probed_deck [file join $bench::root benches window.sp] {xgm xout}
