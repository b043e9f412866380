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

* Made before the first run, so they sit in the constant plot that every later run still sees
let stop = 0
let settle_end = 205n

foreach end 0 1
  alterparam band_end=$end
  if $end = 0
    set name = top
  else
    set name = bottom
  end

  * As in the buffer bench, a band end that grows slowly from the kick is read at its full swing.
.include benches/settle.inc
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
