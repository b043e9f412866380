* Hutloc assembly
.subckt hutloc_assembly tankp tankn vdd vss en iref vref vtune b2 b1 b0 outp outn

* The coil is placed outside, on tankp, tankn and its centre tap on vdd

* Blocks
xcore tankp tankn tailg vtune vref b2 b1 b0 vdd vss hutloc_core
xbias iref en tailg bufbias vdd vss hutloc_bias
xbuffer tankp tankn outp outn bufbias vdd vss hutloc_buffer

.ends hutloc_assembly
