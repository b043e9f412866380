* Hutloc tuning curve, code 3

.param code=3
.include benches/curve.inc

.end
