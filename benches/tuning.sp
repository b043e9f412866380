* Hutloc tuning bench

* Both tune ends of every code, each from its own operating point with the bias settled and a kick
.param en_start=1 t_enable=0.2n seed_charge=800f
.include benches/harness.inc
.param code=0 tune=0

.control
save x1.tankp x1.tankn
set wr_singlescale
set wr_vecnames

foreach tune 0 1.2
  * Set the run lengths
  * post.py reads each point over its last 4 ns. The first code of each tune end has a fixed
  * kick and settles for 8 ns, the others 5 ns from a kick sized to their amplitude.
  let stop = 12.2n
  let next_stop = 9.2n
  let charge = 800f
  let previous = 0

  foreach code 0 1 2 3 4 5 6 7
    alterparam code=$code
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
    wrdata tuning_code{$code}_tune{$tune}.txt vdiff

    * Size the next kick
    * A kick near the settled amplitude spares most of the growth. The next code's amplitude is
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
end
.endc

.end
