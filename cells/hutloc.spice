* Hutloc top level

.subckt hutloc vdd vss en iref vref vtune b2 b1 b0 outp outn

* Tank halves from each tank node to the centre tap
xtankp tankp vdd vss hutloc_tank_half
xtankn tankn vdd vss hutloc_tank_half

* Blocks
xcore tankp tankn tailg vtune vref b2 b1 b0 vdd vss hutloc_core
xbias iref en tailg bufbias vdd vss hutloc_bias
xbuffer tankp tankn outp outn bufbias vdd vss hutloc_buffer

* Estimated wire loads
* These stand for the routing between blocks, outside the drawn core: the tank nodes' runs to the
* coil and the buffer, the tail gate from the bias block and the buffer outputs. The core's own
* wiring comes from its extraction, so none of it is estimated here.
cwire_tankp tankp vss 20f
cwire_tankn tankn vss 20f
cwire_tailg tailg vss 5f
cwire_bufbias bufbias vss 10f
cwire_outp outp vss 10f
cwire_outn outn vss 10f

.ends
