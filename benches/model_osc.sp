* Hutloc model comparison deck

* Codes at 0.6 V on the whole circuit, each from its own operating point with a kick. The model
* bench runs one code a deck, so the codes may run side by side.
.param en_start=1 t_enable=1n seed_charge=100f
.include benches/harness.inc
.param code=0 tune=0.6

* Step the pair's current up and then down about its bias, after the settled window
* The source draws the step out of the tail node, so the pair carries it. The model bench
* rewrites this line and the stop time.
.param tail_step=100u t_up=25n t_down=33n
istep x1.xcore.tail 0 pwl(0 0 {t_up} 0 {t_up+50p} {tail_step} {t_down} {tail_step} {t_down+50p} {-tail_step})

.control
save x1.tankp x1.tankn
set wr_singlescale
set wr_vecnames
set stop_time = 41n
set codes = ( 0 1 2 3 4 5 6 7 )
foreach code $codes
  alterparam code=$code
  reset
  tran 1p $stop_time 0 5p
  let vdiff = v(x1.tankp) - v(x1.tankn)
  wrdata model_osc_code{$code}.txt vdiff
end
.endc

.end
