* Hutloc one-way span, code 3

.param code=3
.include benches/span.inc

.end
