* Hutloc one-way span, code 6

.param code=6
.include benches/span.inc

.end
