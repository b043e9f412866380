* Hutloc startup body

* Both band ends from the enable edge with a seed, then with the bias settled and a kick
.param en_start=0 t_enable=1n
.include benches/harness.inc
.param band_end=0
.param code={7*band_end} tune={tune_top+band_end*(tune_bottom-tune_top)}

* Seed charge of each band end, or the kick of the settled run
.param seed_charge={en_start > 0.5 ? 100f : seed_top+band_end*(seed_bottom-seed_top)}

.control
save x1.tankp x1.tankn vsup#branch
set wr_singlescale
set wr_vecnames

foreach end 0 1
  alterparam band_end=$end
  if $end = 0
    set name = top
  else
    set name = bottom
  end
  alterparam en_start=0
  reset
  tran 1p 120n 0 5p
  let vdiff = v(x1.tankp) - v(x1.tankn)
  let idd = -i(vsup)
  wrdata startup_{$name}.txt vdiff idd

  alterparam en_start=1
  reset
  tran 1p 25n 0 5p
  let vdiff = v(x1.tankp) - v(x1.tankn)
  wrdata settled_{$name}.txt vdiff
end
.endc
