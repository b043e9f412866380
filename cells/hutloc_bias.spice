* Hutloc bias and enable
.subckt hutloc_bias iref en tailg bufbias vdd vss

* Mirror the reference
* 2.4 um fingers, matched to the buffer tail's for its 16x. The core tail's 9 um fingers carry
* more current per um than these, so its ratio is the measured one: 2.64 mA at typical, about 26x.
* That current keeps the tank under 1.6 V at ss, -40 C and 1.32 V, where it swings hardest.
xdiode iref iref vss vss sg13_lv_nmos w=4.8u l=1u ng=2

* Invert the enable
* minimum length, it drives only switch gates
xinvn enb en vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xinvp enb en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

* Filter the tail gate
* 1.3 kohm plus the diode's 1/gm (1.6 kohm) keeps tau near 30 ns at slow_cold
xrfilter iref filter vss rppd w=2u l=10u b=0
* 7.3 pF in two pieces, and 7.7 pF with the kick square once enabled
xcfilter filter vss cap_cmim w=73u l=53.7u
xcband filter vss cap_cmim w=53.7u l=17.1u

* Kick the filter at the enable edge
* Joining the tail gate draws about 0.6 pC from the filter, and the droop would take 40 ns to
* recover at 85 C. The square's bottom plate steps from 0 to vdd at the same edge and gives back
* about 0.5 pC, so the gate settles within a few ns. The kick grows with vdd, so the square is
* sized to hold the tail's overshoot at ss, -40 C and 1.32 V to a few percent.
* 4 um pmos, which charges the square within a nanosecond at 85 C and 1.08 V
xkickp kick enb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
xkickn kick enb vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xckick filter kick cap_cmim w=17.1u l=17.1u

* Switch the tail gate
* The gate sits near 0.65 V, where neither half alone conducts well at 1.08 V and -40 C.
* The pmos well is tied to the filter side to drop its body effect, which gives 1.8 kohm at slow_cold.
xtailn filter en tailg vss sg13_lv_nmos w=4u l=0.13u ng=1
xtailp filter enb tailg filter sg13_lv_pmos w=8u l=0.13u ng=1
* small, it only holds the gate at vss
xtailoff tailg enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* Switch the buffer tail
* half the tail switch, the buffer gate is about half the load and needs no filter
xbufn iref en bufbias vss sg13_lv_nmos w=2u l=0.13u ng=1
xbufp iref enb bufbias iref sg13_lv_pmos w=4u l=0.13u ng=1
* small, it only holds the gate at vss
xbufoff bufbias enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1

.ends hutloc_bias
