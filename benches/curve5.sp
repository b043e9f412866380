* Hutloc tuning curve, code 5

.param code=5
.include benches/curve.inc

.end
