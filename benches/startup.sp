* Hutloc startup bench

* Band ends: code 0 at the high tune end, code 7 at the low tune end
.param code=0 tune=1.2
.param en_start=0 t_enable=1n seed_charge=2.2f
.include benches/harness.inc

vsup vdd 0 {vdd}

vvtune vtune_src 0 {tune}
rvtune vtune_src vtune 1k

.control
save x1.tankp x1.tankn vsup#branch
set wr_singlescale
set wr_vecnames

* Start each band end from the enable edge, then again with the bias settled
foreach end 0 7
  * Scale the seed charge with each band's tank capacitance, for 1 mV at the edge
  if $end = 0
    alterparam tune=1.2
    alterparam seed_charge=1.9f
  else
    alterparam tune=0
    alterparam seed_charge=2.68f
  end
  alterparam code=$end
  alterparam en_start=0
  reset
  tran 1p 300n 0 5p
  let vdiff = v(x1.tankp) - v(x1.tankn)
  let idd = -i(vsup)
  wrdata startup_code{$end}.txt vdiff idd

  alterparam en_start=1
  alterparam seed_charge=100f
  reset
  tran 1p 60n 0 5p
  let vdiff = v(x1.tankp) - v(x1.tankn)
  wrdata settled_code{$end}.txt vdiff
end
.endc

.end
