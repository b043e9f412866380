* Hutloc settled point, read into the .control loops of the tuning, span and curve benches

* Runs one point from its own operating point with a kick, and leaves its waveform in vdiff.
* Reads stop (the planned end), charge (this kick) and previous (the last point's amplitude, 0
* for none). Sets charge and previous for the next point. Vectors that must outlive a run are made
* before the first one, in the constant plot.

alterparam seed_charge=$&charge
delete all
reset

* Halt at the planned end, and go on in 4 ns steps, up to 12 ns more, while the amplitude creeps
* Where the pair's gain barely covers the loss (high codes at 0 V, fast_hot), the amplitude
* still creeps several ns after the kick. The first and the last nanosecond of the last 4 ns,
* the window that post.py reads, are judged by their peaks, which a 5 ps step samples within
* 0.07% of the true peak, so the check sees creep and not the phase of the window. A rise across
* the window moves post.py's mean halves by less than it moves the ends, so 0.2% here keeps a
* point under the 0.3% that post.py refuses.
let long = stop + 12n
stop when time > $&stop
tran 1p $&long 0 5p
let creeping = 1
while creeping
  let vdiff = v(x1.tankp) - v(x1.tankn)
  let window_start = (time ge (stop - 4n)) & (time lt (stop - 3n))
  let window_end = time ge (stop - 1n)
  let level_start = (vecmax(vdiff * window_start) - vecmin(vdiff * window_start)) / 2
  let level_end = (vecmax(vdiff * window_end) - vecmin(vdiff * window_end)) / 2
  let creeping = (abs(level_end - level_start) gt 2m * level_end) & (stop lt long - 1p)
  if creeping
    let stop = stop + 4n
    delete all
    stop when time > $&stop
    resume
  end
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
