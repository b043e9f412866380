* Hutloc pushing bench

* Mid setting at three supplies, bias settled and a kick
.param en_start=1 t_enable=1n seed_charge=100f
.include benches/harness.inc
.param code=3 tune=0.6

.control
save x1.tankp x1.tankn
set wr_singlescale
set wr_vecnames
foreach supply 1.08 1.20 1.32
  alterparam vdd=$supply
  reset
  tran 1p 25n 0 5p
  let vdiff = v(x1.tankp) - v(x1.tankn)
  wrdata pushing_{$supply}.txt vdiff
end
.endc

.end
