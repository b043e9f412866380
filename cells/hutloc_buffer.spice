* Hutloc output buffer
.subckt hutloc_buffer inp inn outp outn bufbias vdd vss

* Couple from the tank
* 340 fF, ten times the gate side, so about 90% of the tank swing reaches the pair
xcouplep inp gatep cap_cmim w=15u l=15u
xcouplen inn gaten cap_cmim w=15u l=15u

* Bias the gates at vdd
* 10 kohm puts the coupling corner near 40 MHz, far below the band
xbiasp vdd gatep vss rppd w=1u l=38u b=0
xbiasn vdd gaten vss rppd w=1u l=38u b=0

* Steer the tail current
* 16u, one RF-mode instance a finger as in the core, keeps 670 mVpp out at slow_cold with the
* input near 32 fF per side
xpairp0 outn gatep tail vss sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
xpairp1 outn gatep tail vss sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
xpairp2 outn gatep tail vss sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
xpairp3 outn gatep tail vss sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
xpairn0 outp gaten tail vss sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
xpairn1 outp gaten tail vss sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
xpairn2 outp gaten tail vss sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
xpairn3 outp gaten tail vss sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1

* Load the outputs
* About 320 ohm, 2u wide for 0.8 mA. The gain of about 1.3 gives 454 mVpp out at ff, 85 C and
* 1.08 V with bcs passives, and 385 mVpp, a listed miss, with wcs, where the tank swings least.
xloadp vdd outp vss rsil w=2u l=90u b=0
xloadn vdd outn vss rsil w=2u l=90u b=0

* Sink the tail current
* 32 fingers of 2.4 um, the diode's own width, for 16x iref
xtail tail bufbias vss vss sg13_lv_nmos w=76.8u l=1u ng=32

.ends hutloc_buffer
