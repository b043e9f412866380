* Hutloc osc bench

* Mid setting from the enable edge with a 1 mV seed
.param en_start=0 t_enable=1n seed_charge=2.2f
.include benches/harness.inc
.param code=3 tune=0.6

.control
save x1.tankp x1.tankn vsup#branch
tran 1p 150n 0 5p
let vdiff = v(x1.tankp) - v(x1.tankn)
let idd = -i(vsup)
set wr_singlescale
set wr_vecnames
wrdata osc.txt vdiff idd
.endc

.end
