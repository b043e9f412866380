* Hutloc buffer bench

* Both band ends, bias settled and a kick
.param en_start=1 t_enable=1n seed_charge=100f
.include benches/harness.inc
.param band_end=0
.param code={7*band_end} tune={tune_top+band_end*(tune_bottom-tune_top)}

.control
save x1.tankp x1.tankn outp outn
set wr_singlescale
set wr_vecnames
foreach end 0 1
  alterparam band_end=$end
  if $end = 0
    set name = top
  else
    set name = bottom
  end
  reset
  tran 1p 25n 0 5p
  let vdiff = v(x1.tankp) - v(x1.tankn)
  let vout = v(outp) - v(outn)
  wrdata buffer_{$name}.txt vdiff vout
end
.endc

.end
