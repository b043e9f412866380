* Hutloc core tank-node balance

* Bias the tail from a 100 uA diode like the bias block's
iref 0 ref 100u
xdiode ref ref 0 0 sg13_lv_nmos w=4.8u l=1u ng=2

* Tune at mid-range with the varactor gates at the benches' vref
.include benches/vref.inc
vtune vtune 0 0.6
vref vref 0 {vref_set}
vsup vdd 0 {vdd}
vhigh high 0 {vdd}

* Drive one tank node while the other is held, at codes 0 and 7
* Each tank node sits at vdd, as the coil holds it, and the held node is an AC ground.
vp0 p0 0 {vdd} ac 1
vn0 n0 0 {vdd}
xc0p p0 n0 ref vtune vref 0 0 0 vdd 0 hutloc_core
vp1 p1 0 {vdd}
vn1 n1 0 {vdd} ac 1
xc0n p1 n1 ref vtune vref 0 0 0 vdd 0 hutloc_core
vp2 p2 0 {vdd} ac 1
vn2 n2 0 {vdd}
xc7p p2 n2 ref vtune vref high high high vdd 0 hutloc_core
vp3 p3 0 {vdd}
vn3 n3 0 {vdd} ac 1
xc7n p3 n3 ref vtune vref high high high vdd 0 hutloc_core

.control
ac lin 1 2.44g 2.44g
let w = 2*pi*2.44e9
let cp0 = -1e15*imag(i(vp0))/w
let cn0 = -1e15*imag(i(vn1))/w
let cp7 = -1e15*imag(i(vp2))/w
let cn7 = -1e15*imag(i(vn3))/w
let balance0 = 100*abs(cp0 - cn0)/cp0
let balance7 = 100*abs(cp7 - cn7)/cp7
let balance = balance0
if balance7 > balance0
  let balance = balance7
end
echo "ctankp_code0_ff = $&cp0"
echo "ctankn_code0_ff = $&cn0"
echo "ctankp_code7_ff = $&cp7"
echo "ctankn_code7_ff = $&cn7"
echo "balance_code0_pct = $&balance0"
echo "balance_code7_pct = $&balance7"
echo "balance_pct = $&balance"
.endc

.end
