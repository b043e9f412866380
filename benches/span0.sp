* Hutloc one-way span, code 0

.param code=0
.include benches/span.inc

.end
