* Hutloc one-way span, code 7

.param code=7
.include benches/span.inc

.end
