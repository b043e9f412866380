* Hutloc varactor gate reference of every bench

* 1.38 V holds the varactor gates inside their window at every corner, from a whole-circuit run
* of each bound. At fast_hot, code 0 and tune 1.2 V the gate swings 0.157 V below vref, so its
* lowest gate-to-well voltage is 0.023 V, 73 mV above the hot fast minimum of the C-V curve
* (-0.05 V), and the tuning cannot reverse over the swing. At ss, -40 C, 1.32 V and tune 0 the
* gate peaks 0.159 V above vref, at 1.54 V, 60 mV under the kit's 1.6 V limit.
.param vref_set=1.38
