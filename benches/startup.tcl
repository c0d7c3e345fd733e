# ----------------------------------------------------------------------------
# startup.tcl
# Filter node currents from VCMREF to VDD
# ----------------------------------------------------------------------------

source [file join [file dirname [file dirname [file normalize [info script]]]] tcl bench.tcl]
bench::probed_deck [file join $bench::root benches startup.sp] \
    {xdut.xg1 xdut.xg2 xdut.xg3a xdut.xg3b xdut.xg4 xdut.xg5a xdut.xg5b xdut.xg6a xdut.xg6b}
