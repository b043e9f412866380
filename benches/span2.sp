* Hutloc one-way span, code 2

.param code=2
.include benches/span.inc

.end
