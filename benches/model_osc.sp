* Hutloc model comparison deck

* Every code at 0.6 V on the whole circuit, each from its own operating point with a kick
.param en_start=1 t_enable=1n seed_charge=100f
.include benches/harness.inc
.param code=0 tune=0.6

.control
save x1.tankp x1.tankn
set wr_singlescale
set wr_vecnames
foreach code 0 1 2 3 4 5 6 7
  alterparam code=$code
  reset
  tran 1p 25n 0 5p
  let vdiff = v(x1.tankp) - v(x1.tankn)
  wrdata model_osc_code{$code}.txt vdiff
end
.endc

.end
