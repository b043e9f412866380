* Hutloc buffer drive from a tank-like source

* Tank nodes at the band bottom
* Each input sits at vdd, as the coil's centre tap holds it, with 0.0935 V peak in antiphase: the
* 0.187 V differential that the whole-circuit buffer bench reads at fast_hot. 45 ohm a side stands
* for the tank's source impedance. Both sines start at their DC value, so the operating point
* charges the coupling capacitors.
.param fin=2.22g amp=0.0935
vsup vdd 0 {vdd}
vsrcp srcp 0 dc {vdd} sin({vdd} {amp} {fin} 0 0 0)
vsrcn srcn 0 dc {vdd} sin({vdd} {amp} {fin} 0 0 180)
rsrcp srcp inp 45
rsrcn srcn inn 45

* Bias the tail from a 100 uA diode like the bias block's
iref vdd bufbias 100u
xdiode bufbias bufbias 0 0 sg13_lv_nmos w=4.8u l=1u ng=2

* Buffer under test and its divider load
xbuf inp inn outp outn bufbias vdd 0 hutloc_buffer
cloadp outp 0 25f
cloadn outn 0 25f

.control
save outp outn
* 20 ns settles the 4 ns coupling corner; the last 10 cycles are read
tran 1p 20n 0 5p
let vout = v(outp) - v(outn)
meas tran vout_max max vout from=15.495n to=20n
meas tran vout_min min vout from=15.495n to=20n
let swing = 1e3*(vout_max - vout_min)
echo "swing_mvpp = $&swing"
.endc

.end
