# ----------------------------------------------------------------------------
# ktest.tcl
# Typical test-mode ratios, from the testmode bench
# ----------------------------------------------------------------------------
# Written by tools/ktest.tcl (make ktest) from the testmode bench at tt.
# Remake it, never edit it, after a change that moves the ratios.

set K15  0.85998
set K30  0.82043
