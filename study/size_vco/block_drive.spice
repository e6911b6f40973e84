* Sized lo4band without its spiral, driven by a 2.4 GHz sine in band 4 at vtune_hi, tt 27 C
.lib SKY130_LIB tt
.include ../../size_check/sim/lo4band_nospiral.spice
.temp 27
.param amp=0.02
vdd vdd 0 1.8
iref ibias 0 100u
vt vtune 0 1.4
vb0 b0 0 0
vb1 b1 0 0
x1 vdd 0 ibias vtune b0 b1 outp outn lo4band
vd outp outn sin(0 {amp} 2.4e9)
.control
set num_threads=1
foreach a 0.02 0.8 1.2 1.5
alterparam amp=$a
reset
tran 2p 14n 0 2p
let iin = -i(vd)
let s = iin*sin(2*pi*2.4e9*time)
let c = iin*cos(2*pi*2.4e9*time)
meas tran qs integ s from=9.8333n to=14n
meas tran qc integ c from=9.8333n to=14n
let g = 2*qs/(4.1667e-9)/$a
let cc = 2*qc/(4.1667e-9)/$a/(2*pi*2.4e9)
echo "block_drive A=$a G=$&g C=$&cc"
end
.endc
.end
