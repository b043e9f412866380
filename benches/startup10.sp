* Hutloc startup bench, 10 mV seed

* Charges for a 10 mV seed on each band end's tank capacitance
.param seed_top=19f seed_bottom=26.8f
.include benches/startup.inc

.end
