* Hutloc startup bench

* Charges for a 1 mV seed on each band end's tank capacitance
.param seed_top=1.9f seed_bottom=2.68f
.include benches/startup.inc

.end
