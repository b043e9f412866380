* Hutloc tuning curve, code 4

.param code=4
.include benches/curve.inc

.end
