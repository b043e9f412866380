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
  let charge = 800f
  let previous = 0

  foreach code 0 1 2 3 4 5 6 7
    alterparam code=$code
    alterparam tune=$tune
.include benches/point.inc
    wrdata tuning_code{$code}_tune{$tune}.txt vdiff
    let stop = 9.2n
  end
end
.endc

.end
