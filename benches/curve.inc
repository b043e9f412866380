* Hutloc tuning curve body

* One code stepped 0 to 1.2 V in 0.05 V, each point from its own operating point with a kick
.param en_start=1 t_enable=1n seed_charge=100f
.include benches/harness.inc
.param tune=0

.control
save x1.tankp x1.tankn
set wr_singlescale
set wr_vecnames
foreach tune 0 0.05 0.1 0.15 0.2 0.25 0.3 0.35 0.4 0.45 0.5 0.55 0.6 0.65 0.7 0.75 0.8 0.85 0.9 0.95 1.0 1.05 1.1 1.15 1.2
  alterparam tune=$tune
  reset
  tran 1p 20n 0 5p
  let vdiff = v(x1.tankp) - v(x1.tankn)
  wrdata curve_tune{$tune}.txt vdiff
end
.endc
