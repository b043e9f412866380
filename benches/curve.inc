* Hutloc tuning curve body

* One code stepped 0 to 1.2 V in 0.05 V, for the datasheet's curves
.control
set tunes = ( 0 0.05 0.1 0.15 0.2 0.25 0.3 0.35 0.4 0.45 0.5 0.55 0.6 0.65 0.7 0.75 0.8 0.85 0.9 0.95 1 1.05 1.1 1.15 1.2 )
set prefix = curve
.endc
.include benches/sweep.inc
