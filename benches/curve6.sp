* Hutloc tuning curve, code 6

.param code=6
.include benches/curve.inc

.end
