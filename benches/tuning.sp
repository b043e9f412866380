* Hutloc tuning bench

* Every code, tune stepped 0 to 1.2 V in 0.1 V steps, bias settled and a 50 mV kick
.param code=0
.param en_start=1 t_enable=1n seed_charge=100f
.param t_first=20n t_step=14n
.include benches/harness.inc

vsup vdd 0 {vdd}

* Tune staircase, 50 ps steps
vvtune vtune_src 0 pwl(
+ 0 0 {t_first} 0 {t_first+0*t_step+50p} 0.1 {t_first+1*t_step} 0.1
+ {t_first+1*t_step+50p} 0.2 {t_first+2*t_step} 0.2 {t_first+2*t_step+50p} 0.3 {t_first+3*t_step} 0.3
+ {t_first+3*t_step+50p} 0.4 {t_first+4*t_step} 0.4 {t_first+4*t_step+50p} 0.5 {t_first+5*t_step} 0.5
+ {t_first+5*t_step+50p} 0.6 {t_first+6*t_step} 0.6 {t_first+6*t_step+50p} 0.7 {t_first+7*t_step} 0.7
+ {t_first+7*t_step+50p} 0.8 {t_first+8*t_step} 0.8 {t_first+8*t_step+50p} 0.9 {t_first+9*t_step} 0.9
+ {t_first+9*t_step+50p} 1.0 {t_first+10*t_step} 1.0 {t_first+10*t_step+50p} 1.1 {t_first+11*t_step} 1.1
+ {t_first+11*t_step+50p} 1.2 {t_first+12*t_step} 1.2
+ )
rvtune vtune_src vtune 1k

.control
save x1.tankp x1.tankn vtune_src
set wr_singlescale
set wr_vecnames
foreach code 0 1 2 3 4 5 6 7
  alterparam code=$code
  reset
  tran 1p 188n 0 5p
  let vdiff = v(x1.tankp) - v(x1.tankn)
  let tune_level = v(vtune_src)
  wrdata tuning_code{$code}.txt vdiff tune_level
end
.endc

.end
