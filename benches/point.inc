* Hutloc settled point, read into the .control loops of the tuning, span and curve benches

* Runs one point from its own operating point with a kick, and leaves its waveform in vdiff.
* Reads stop (the planned end), charge (this kick) and previous (the last point's amplitude, 0
* for none). Sets charge and previous for the next point.

alterparam seed_charge=$&charge
delete all
reset

* Halt at the planned end, and go on 12 ns more only where the amplitude still creeps
* Where the pair's gain barely covers the loss (high codes at 0 V, fast_hot), the amplitude
* still creeps 5 ns after the kick. Each half of the last 4 ns is judged by its peaks, which a
* 5 ps step samples within 0.07% of the true peak, so the check sees creep and not the phase of
* the window. Its 0.15% is half of the step that post.py refuses.
let long = stop + 12n
stop when time > $&stop
tran 1p $&long 0 5p
let vdiff = v(x1.tankp) - v(x1.tankn)
let first_half = (time ge (stop - 4n)) & (time lt (stop - 2n))
let second_half = time ge (stop - 2n)
let level_first = (vecmax(vdiff * first_half) - vecmin(vdiff * first_half)) / 2
let level_second = (vecmax(vdiff * second_half) - vecmin(vdiff * second_half)) / 2
if abs(level_second - level_first) > 1.5m * level_second
  delete all
  resume
  let vdiff = v(x1.tankp) - v(x1.tankn)
  let stop = long
end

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

* Keep the charge within half and twice the first kick, so a dead point neither starves nor
* swamps the next one
if charge < 400f
  let charge = 400f
end
if charge > 1.6p
  let charge = 1.6p
end
let previous = amplitude
