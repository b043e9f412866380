* Hutloc headroom swing deck

* Both band ends at the largest swing, bias settled and a kick
.param en_start=1 t_enable=1n seed_charge=100f
.include benches/harness.inc
.param band_end=0
.param code={7*band_end} tune={tune_top+band_end*(tune_bottom-tune_top)}

.control
set wr_singlescale
set wr_vecnames

* Save every net that can reach a device terminal extreme
save x1.tankp x1.tankn x1.xcore.tail x1.xcore.gvp x1.xcore.gvn
+ x1.xcore.s0p x1.xcore.s0n x1.xcore.s1p x1.xcore.s1n x1.xcore.s2p x1.xcore.s2n
+ x1.xcore.g0 x1.xcore.g1 x1.xcore.g2
+ x1.xbuffer.gatep x1.xbuffer.gaten x1.xbuffer.tail outp outn
+ vdd vtune vref x1.tailg x1.bufbias x1.xbias.filter

* Made before the first run, so it sits in the constant plot that every later run still sees
let stop = 0

foreach end 0 1
  alterparam band_end=$end
  if $end = 0
    set name = top
  else
    set name = bottom
  end

  * post.py reads the last 15 ns. As in the buffer bench, the run goes on past 25 ns in 10 ns
  * steps, up to 205 ns, while the tank's peaks over the first and the last 2 ns of that window
  * differ by more than 0.5%, so a band end that grows slowly from the kick is read at its full swing.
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
  let tail_net = v(x1.xcore.tail)
  let tankp = v(x1.tankp)
  let tankn = v(x1.tankn)
  wrdata headroom_{$name}.txt vdiff tail_net tankp tankn x1.xcore.gvp x1.xcore.gvn
+ x1.xcore.s0p x1.xcore.s0n x1.xcore.s1p x1.xcore.s1n x1.xcore.s2p x1.xcore.s2n
+ x1.xcore.g0 x1.xcore.g1 x1.xcore.g2
+ x1.xbuffer.gatep x1.xbuffer.gaten x1.xbuffer.tail outp outn vdd vtune vref x1.tailg
+ x1.bufbias x1.xbias.filter
end
.endc

.end
