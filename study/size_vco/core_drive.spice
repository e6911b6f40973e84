* Sized core driven across outp and outn by a 2.5 GHz sine, tt 27 C
* Prints the fundamental's conductance and capacitance at each amplitude.
.lib SKY130_LIB tt
.include ../../lo4band/sim/lo4band_core.spice
.temp 27
.param amp=0.05
vdd vdd 0 1.8
ib ibias 0 100u
* every tail step on, as in band 1
x1 vdd 0 ibias outp outn vdd vdd vdd lo4band_core
vd outp outn sin(0 {amp} 2.5e9)
.control
set num_threads=1
foreach a 0.05 0.4 0.8 1.2 1.5
alterparam amp=$a
reset
tran 2p 12n 0 2p
let iin = -i(vd)
let s = iin*sin(2*pi*2.5e9*time)
let c = iin*cos(2*pi*2.5e9*time)
meas tran qs integ s from=8n to=12n
meas tran qc integ c from=8n to=12n
let g = 2*qs/(4e-9)/$a
let cc = 2*qc/(4e-9)/$a/(2*pi*2.5e9)
echo "core_drive A=$a G=$&g C=$&cc"
end
.endc
.end
