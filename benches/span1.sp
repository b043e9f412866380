* Hutloc one-way span, code 1

.param code=1
.include benches/span.inc

.end
