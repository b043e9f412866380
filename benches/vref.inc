* Hutloc varactor gate reference of every bench

* 1.34 V sits in the middle of the varactor gates' window (make varactor-window). At fast_hot,
* code 0 and tune 1.2 V the gates swing 0.157 V under vref against their wells, to -0.017 V,
* 33 mV above the hot fast minimum of the C-V curve (-0.05 V), so the tuning cannot reverse over
* the swing; the bound is vref 1.31 V. At ss, -40 C and 1.32 V, code 0 and tune 1.2 V, the largest
* tank swing, the gates peak 0.229 V over vref, at 1.569 V, 31 mV under the kit's 1.6 V against
* every other net; the bound is vref 1.37 V.
.param vref_set=1.34
