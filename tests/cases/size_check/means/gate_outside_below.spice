* Varactor gate 21 mV below its bias, switch node at its bias
* A settled 2 GHz oscillation of 0.6 V a side in the form of the oscillation
* check's measured run: wave.data holds vdiff and idd, and nodes.data the
* varactor gate gp with its bias vbias and the switch node a1p with its bias
* nb1. Each node carries a ripple at the oscillation around its mean.

Vp outp 0 SIN(0.9 0.6 2e9 0 0 -5.7)
Vn outn 0 SIN(0.9 -0.6 2e9 0 0 -5.7)
Vdd vdd 0 1.8
Rdd vdd 0 486
Vgate gp 0 SIN(0.979 0.25 2e9 0 0 30)
Vbias vbias 0 1.0
Vswitch a1p 0 SIN(0 0.4 2e9 0 0 30)
Vnb nb1 0 0

.control
tran 2e-12 5e-9 0 2e-12
let vdiff = v(outp)-v(outn)
let idd = -i(Vdd)
set wr_singlescale
set wr_vecnames
wrdata wave.data vdiff idd
wrdata nodes.data gp vbias a1p nb1
.endc
.end
