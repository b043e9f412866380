* Hutloc one-code tune sweep body

* One code stepped over the tune voltages in $tunes, each point from its own operating point
* with a kick, written to {$prefix}_tune{tune}.txt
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
let charge = 800f
let previous = 0

foreach tune $tunes
  alterparam tune=$tune
.include benches/point.inc
  wrdata {$prefix}_tune{$tune}.txt vdiff
  let stop = 9.2n
end
.endc
