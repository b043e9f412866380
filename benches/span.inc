* Hutloc one-way span body

* One code stepped 0 to 1.2 V in 0.1 V, the steps of the one-way rows. ngspice reads the list as
* numbers, so the 1 V point is written span_tune1.txt.
.control
set tunes = ( 0 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1 1.1 1.2 )
set prefix = span
.endc
.include benches/sweep.inc
