* Hutloc headroom bench

* Band ends at the largest swing, bias settled and a 50 mV kick
.param code=0 tune=1.2
.param en_start=1 t_enable=1n seed_charge=100f
.include benches/harness.inc

vsup vdd 0 {vdd}
vvtune vtune_src 0 {tune}
rvtune vtune_src vtune 1k

* Tail knee: a second core on its own bias, both tank nodes on one swept source
vknee knee 0 {vdd}
iknee_ref vdd knee_iref 100u
rknee_ref vdd knee_iref 1meg
xknee_bias knee_iref vdd knee_tailg knee_bufbias vdd 0 hutloc_bias
xknee knee knee knee_tailg vtune vref b2 b1 b0 vdd 0 hutloc_core

.control
set wr_singlescale
set wr_vecnames

* Sweep the tank nodes of the knee core down from above vdd
save knee vknee#branch xknee.tail
dc vknee 1.4 0.2 -5m
let tank_current = -i(vknee)
let tail_net = v(xknee.tail)
wrdata headroom_knee.txt tank_current tail_net

* Every net that can reach a device terminal extreme: tank, tail, varactor gates, bank switch
* nodes, buffer gates and tail, outputs, bias
save x1.tankp x1.tankn x1.xcore.tail x1.xcore.gvp x1.xcore.gvn
+ x1.xcore.s0p x1.xcore.s0n x1.xcore.s1p x1.xcore.s1n x1.xcore.s2p x1.xcore.s2n
+ x1.xbuffer.gatep x1.xbuffer.gaten x1.xbuffer.tail outp outn
+ vdd vtune vref x1.tailg x1.bufbias x1.xbias.filter
foreach end 0 7
  if $end = 0
    alterparam tune=1.2
  else
    alterparam tune=0
  end
  alterparam code=$end
  reset
  tran 1p 40n 0 5p
  let vdiff = v(x1.tankp) - v(x1.tankn)
  let tail_net = v(x1.xcore.tail)
  let tankp = v(x1.tankp)
  let tankn = v(x1.tankn)
  wrdata headroom_code{$end}.txt vdiff tail_net tankp tankn x1.xcore.gvp x1.xcore.gvn
+ x1.xcore.s0p x1.xcore.s0n x1.xcore.s1p x1.xcore.s1n x1.xcore.s2p x1.xcore.s2n
+ x1.xbuffer.gatep x1.xbuffer.gaten x1.xbuffer.tail outp outn vdd vtune vref x1.tailg
+ x1.bufbias x1.xbias.filter
end
.endc

.end
