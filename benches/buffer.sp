* Hutloc buffer bench

* Band ends, bias settled and a 50 mV kick
.param code=0 tune=1.2
.param en_start=1 t_enable=1n seed_charge=100f
.include benches/harness.inc

vsup vdd 0 {vdd}

vvtune vtune_src 0 {tune}
rvtune vtune_src vtune 1k

.control
save x1.tankp x1.tankn outp outn
set wr_singlescale
set wr_vecnames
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
  let vout = v(outp) - v(outn)
  wrdata buffer_code{$end}.txt vdiff vout
end
.endc

.end
