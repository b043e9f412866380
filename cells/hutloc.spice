* Hutloc top level

.subckt hutloc vdd vss en iref vref vtune b2 b1 b0 outp outn

* Tank halves from each tank node to the centre tap
xtankp tankp vdd vss hutloc_tank_half
xtankn tankn vdd vss hutloc_tank_half

* Blocks
xcore tankp tankn tailg vtune vref b2 b1 b0 vdd vss hutloc_core
xbias iref en tailg bufbias vdd vss hutloc_bias
xbuffer tankp tankn outp outn bufbias vdd vss hutloc_buffer

* Wire loads between blocks
* Set from the drawn assembly's extraction (signoff run signoff/hutloc_assembly.toml on the
* tree of commit 07398b2): each net's wiring there less what the blocks' own extractions hold.
* The tank nodes carry 5.98 and 5.72 fF, both taken as 6 fF, which includes the runs to the
* coil's ports. The blocks' own wiring comes from their extractions.
cwire_tankp tankp vss 6f
cwire_tankn tankn vss 6f
cwire_tailg tailg vss 4.9f
cwire_bufbias bufbias vss 4.1f
cwire_outp outp vss 8.4f
cwire_outn outn vss 9.3f

.ends
