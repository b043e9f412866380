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

* Made before the first run, so it sits in the constant plot that every later run still sees
let stop = 0

foreach end 0 1
  alterparam band_end=$end
  if $end = 0
    set name = top
  else
    set name = bottom
  end

  * post.py reads the last 15 ns. The run goes on past 25 ns in 10 ns steps, up to 205 ns, while
  * the tank's peaks over the first and the last 2 ns of that window differ by more than 0.5%.
  * At ff and 85 C with res and cap wcs the band bottom grows from the kick for about 60 ns, and
  * a read at 10 to 25 ns gave 0.104 V in the tank where it settles at 0.151 V.
  delete all
  reset
  let stop = 25n
  stop when time > $&stop
  tran 1p 205n 0 5p
  let creeping = 1
  while creeping
    let vdiff = v(x1.tankp) - v(x1.tankn)
    let window_start = (time ge (stop - 15n)) & (time lt (stop - 13n))
    let window_end = time ge (stop - 2n)
    let level_start = (vecmax(vdiff * window_start) - vecmin(vdiff * window_start)) / 2
    let level_end = (vecmax(vdiff * window_end) - vecmin(vdiff * window_end)) / 2
    let creeping = (abs(level_end - level_start) gt 5m * level_end) & (stop lt 204n)
    if creeping
      let stop = stop + 10n
      delete all
      stop when time > $&stop
      resume
    end
  end
  let vdiff = v(x1.tankp) - v(x1.tankn)
  let vout = v(outp) - v(outn)
  wrdata buffer_{$name}.txt vdiff vout
end
.endc

.end
