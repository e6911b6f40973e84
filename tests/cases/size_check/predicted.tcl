# Frequencies for the oscillation check's tests
# Set lines only, in the form that decor size vco writes. The frequencies are
# those that `tclsh benches/size_check.tcl` measured on the cells of sizes.tcl,
# rounded to 1 MHz, so they test the check and predict nothing. Codes 10 and
# 01 come out in reverse order with these sizes, and in bands 3 and 4 the load
# at vtune_hi pulls the frequency below that at vtune_lo.

set corner tt
set vtune_lo 0.4
set vtune_hi 1.4
set load 40e-15
set predicted {{1 11 1382e6 1387e6} {2 10 1905e6 1911e6} {3 01 1742e6 1740e6} {4 00 2506e6 2471e6}}
