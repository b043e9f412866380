* Hutloc startup body

* Both band ends with the bias settled and a kick, then from the enable edge with a seed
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

* Made before the first run, so they sit in the constant plot that every later run still sees
let final = 0
let stop = 0
let settle_end = 105n

foreach end 0 1
  alterparam band_end=$end
  if $end = 0
    set name = top
  else
    set name = bottom
  end

  * Settled run, whose amplitude post.py takes as the final value
  * It goes on past 25 ns up to 105 ns while it creeps. At fast_hot the band bottom, where the pair
  * barely covers the loss, still grew 8% after 25 ns, and at tt, 1.08 V, 85 C with wcs passives
  * one mismatch sample still grew 1.2% between 50 and 65 ns.
  alterparam en_start=1
.include benches/settle.inc
  wrdata settled_{$name}.txt vdiff
  let late = time ge (stop - 15n)
  let final = (vecmax(vdiff * late) - vecmin(vdiff * late)) / 2

  * Run from the enable edge, halting every 10 ns from 60 ns to 200 ns, the row's limit
  * The run ends at the first halt where each 5 ns of its last 20 ns peaks within 5% of the
  * settled amplitude, so the amplitude has stayed above 95% of its final value for 20 ns.
  * What is left is the slow rise of the tail's bias filter (94% at 60 ns and 98% at 90 ns at
  * typical), which cannot take it back under 90%. post.py reads the start-up time and the
  * supply current from what was run, and a run that never comes within 5% runs the whole 200 ns.
  alterparam en_start=0
  delete all
  reset
  let stop = 60n
  stop when time > $&stop
  tran 1p 200n 0 5p
  let going = 1
  while going
    let vdiff = v(x1.tankp) - v(x1.tankn)
    let settled = 1
    foreach quarter 1 2 3 4
      let chunk = (time ge (stop - $quarter * 5n)) & (time lt (stop - ($quarter - 1) * 5n))
      let level = (vecmax(vdiff * chunk) - vecmin(vdiff * chunk)) / 2
      if abs(level - final) gt 50m * final
        let settled = 0
      end
    end
    let going = (settled eq 0) & (stop lt 199n)
    if going
      let stop = stop + 10n
      delete all
      stop when time > $&stop
      resume
    end
  end
  let vdiff = v(x1.tankp) - v(x1.tankn)
  let idd = -i(vsup)
  wrdata startup_{$name}.txt vdiff idd
end
.endc
