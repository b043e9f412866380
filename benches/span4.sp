* Hutloc one-way span, code 4

.param code=4
.include benches/span.inc

.end
