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

  * At ff and 85 C with res and cap wcs the band bottom grows from the kick for about 60 ns, and
  * a read at 10 to 25 ns gave 0.104 V in the tank where it settles at 0.151 V.
.include benches/settle.inc
  let vout = v(outp) - v(outn)
  wrdata buffer_{$name}.txt vdiff vout
end
.endc

.end
