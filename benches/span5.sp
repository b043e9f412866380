* Hutloc one-way span, code 5

.param code=5
.include benches/span.inc

.end
