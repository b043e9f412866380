* Hutloc tuning curve, code 0

.param code=0
.include benches/curve.inc

.end
