* Hutloc tuning curve, code 7

.param code=7
.include benches/curve.inc

.end
