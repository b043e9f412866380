* Hutloc tuning curve, code 1

.param code=1
.include benches/curve.inc

.end
