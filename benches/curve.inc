* Hutloc tuning curve body

* One code stepped 0 to 1.2 V in 0.05 V, each point from its own operating point with a kick
.param en_start=1 t_enable=0.2n seed_charge=800f
.include benches/harness.inc
.param tune=0

.control
save x1.tankp x1.tankn
set wr_singlescale
set wr_vecnames

* Set the run lengths
* post.py reads each point over its last 4 ns. The first point has a fixed kick and settles for
* 8 ns, the others 5 ns from a kick sized to their amplitude.
let stop = 12.2n
let next_stop = 9.2n
let charge = 800f
let previous = 0

foreach tune 0 0.05 0.1 0.15 0.2 0.25 0.3 0.35 0.4 0.45 0.5 0.55 0.6 0.65 0.7 0.75 0.8 0.85 0.9 0.95 1.0 1.05 1.1 1.15 1.2
  alterparam tune=$tune
  alterparam seed_charge=$&charge
  reset
  tran 1p $&stop 0 5p
  let vdiff = v(x1.tankp) - v(x1.tankn)

  * Run a creeping point again for longer
  * Where the pair's gain barely covers the loss (high codes at 0 V, fast_hot), the amplitude
  * still creeps 5 ns after the kick. Such a point reruns with 12 ns more before it is written.
  let first_half = (time ge (stop - 4n)) & (time lt (stop - 2n))
  let second_half = time ge (stop - 2n)
  let level_first = mean(abs(vdiff) * first_half) / mean(first_half)
  let level_second = mean(abs(vdiff) * second_half) / mean(second_half)
  if abs(level_second - level_first) > 1.5m * level_second
    let stop = stop + 12n
    reset
    tran 1p $&stop 0 5p
    let vdiff = v(x1.tankp) - v(x1.tankn)
  end
  wrdata curve_tune{$tune}.txt vdiff

  * Size the next kick
  * A kick near the settled amplitude spares most of the growth. The next point's amplitude is
  * taken as this one's plus the last step's change, and the charge scales with what this kick
  * delivered in the nanosecond after its pulse.
  let late = time ge (stop - 4n)
  let amplitude = (vecmax(vdiff * late) - vecmin(vdiff * late)) / 2
  let early = (time ge 0.24n) & (time le 1.24n)
  let delivered = vecmax(abs(vdiff) * early)
  let target = amplitude
  if previous > 0
    let target = 2 * amplitude - previous
  end
  let charge = charge * target / delivered

  * Keep the charge within half and twice the first kick, so a dead point neither
  * starves nor swamps the next one
  if charge < 400f
    let charge = 400f
  end
  if charge > 1.6p
    let charge = 1.6p
  end
  let previous = amplitude
  let stop = next_stop
end
.endc
