* Hutloc tail knee deck

* Core alone on its own bias, both tank nodes on one source swept down from above vdd
.param code=0 tune=0
.include benches/vref.inc

vsup vdd 0 {vdd}
iiref vdd iref 100u
rref vdd iref 1meg
ven en 0 {vdd}
vvtune vtune 0 {tune}
vvref vref 0 {vref_set}
vb2 b2 0 0
vb1 b1 0 0
vb0 b0 0 0
vknee knee 0 {vdd}

xbias iref en tailg bufbias vdd 0 hutloc_bias
xcore knee knee tailg vtune vref b2 b1 b0 vdd 0 hutloc_core

.control
save knee vknee#branch xcore.tail
dc vknee 1.5 0.2 -5m
let tank_current = -i(vknee)
let tail_net = v(xcore.tail)
set wr_singlescale
set wr_vecnames
wrdata headroom_knee.txt tank_current tail_net
.endc

.end
