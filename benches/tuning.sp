* Hutloc tuning bench

* Both tune ends of every code, each from its own operating point with the bias settled and a kick
.param en_start=1 t_enable=1n seed_charge=100f
.include benches/harness.inc
.param code=0 tune=0

.control
save x1.tankp x1.tankn
set wr_singlescale
set wr_vecnames
foreach code 0 1 2 3 4 5 6 7
  foreach tune 0 1.2
    alterparam code=$code
    alterparam tune=$tune
    reset
    tran 1p 20n 0 5p
    let vdiff = v(x1.tankp) - v(x1.tankn)
    wrdata tuning_code{$code}_tune{$tune}.txt vdiff
  end
end
.endc

.end
