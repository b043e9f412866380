* Hutloc assembly tank-node balance

* Tune at mid-range with the varactor gates at the benches' vref
.include benches/vref.inc
vtune vtune 0 0.6
vref vref 0 {vref_set}
vsup vdd 0 {vdd}
vhigh high 0 {vdd}

* Feed each copy's bias block with 100 uA, enabled
iref0 vdd ref0 100u
iref1 vdd ref1 100u
iref2 vdd ref2 100u
iref3 vdd ref3 100u

* Drive one coil port while the other is held, at codes 0 and 7
* Each port sits at vdd, as the coil holds it, and the held port is an AC ground.
vp0 p0 0 {vdd} ac 1
vn0 n0 0 {vdd}
xa0p p0 n0 vdd 0 vdd ref0 vref vtune 0 0 0 outp0 outn0 hutloc_assembly
vp1 p1 0 {vdd}
vn1 n1 0 {vdd} ac 1
xa0n p1 n1 vdd 0 vdd ref1 vref vtune 0 0 0 outp1 outn1 hutloc_assembly
vp2 p2 0 {vdd} ac 1
vn2 n2 0 {vdd}
xa7p p2 n2 vdd 0 vdd ref2 vref vtune high high high outp2 outn2 hutloc_assembly
vp3 p3 0 {vdd}
vn3 n3 0 {vdd} ac 1
xa7n p3 n3 vdd 0 vdd ref3 vref vtune high high high outp3 outn3 hutloc_assembly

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
