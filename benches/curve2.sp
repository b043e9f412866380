* Hutloc tuning curve, code 2

.param code=2
.include benches/curve.inc

.end
