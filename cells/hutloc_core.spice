* Hutloc oscillator core
.subckt hutloc_core tankp tankn tailg vtune vref b2 b1 b0 vdd vss

* Cross-coupled pair
* wide for moderate inversion, about 16 mS at 1.5 mA, since gm/I tops out near 12 /V at this length
xpairp tankp tankn tail vss sg13_lv_nmos w=80u l=0.13u ng=20
xpairn tankn tankp tail vss sg13_lv_nmos w=80u l=0.13u ng=20

* Tail current source
* 60 fingers of the bias diode's 2u by 1u, so 30x iref; the long channel keeps its output resistance
xtail tail tailg vss vss sg13_lv_nmos w=120u l=1u ng=60

* Fixed tank capacitance
* carries most of the tank, which puts the band at 2.22 to 2.68 GHz at typical
xfixp tankp vss cap_cmim w=43.4u l=43.4u
xfixn tankn vss cap_cmim w=43.4u l=43.4u

* Bank bit 0
* 203 fF per side in series with one differential switch, 4 um fingers for about 14 ohm on
xc0p tankp s0p cap_cmim w=11.63u l=11.63u
xc0n tankn s0n cap_cmim w=11.63u l=11.63u
xsw0 s0p b0 s0n vss sg13_lv_nmos w=48u l=0.13u ng=12
* long and weak, so they load the switch nodes with far more than 1/(wC) of the junctions
xdn0p s0p b0 vss vss sg13_lv_nmos w=0.5u l=2u ng=1
xdn0n s0n b0 vss vss sg13_lv_nmos w=0.5u l=2u ng=1
xup0p s0p b0 vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1
xup0n s0n b0 vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1

* Bank bit 1
* twice bit 0 in capacitor area and switch fingers
xc1p tankp s1p cap_cmim w=16.45u l=16.45u
xc1n tankn s1n cap_cmim w=16.45u l=16.45u
xsw1 s1p b1 s1n vss sg13_lv_nmos w=96u l=0.13u ng=24
xdn1p s1p b1 vss vss sg13_lv_nmos w=0.5u l=2u ng=1
xdn1n s1n b1 vss vss sg13_lv_nmos w=0.5u l=2u ng=1
xup1p s1p b1 vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1
xup1n s1n b1 vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1

* Bank bit 2
* four times bit 0
xc2p tankp s2p cap_cmim w=23.26u l=23.26u
xc2n tankn s2n cap_cmim w=23.26u l=23.26u
xsw2 s2p b2 s2n vss sg13_lv_nmos w=192u l=0.13u ng=48
xdn2p s2p b2 vss vss sg13_lv_nmos w=0.5u l=2u ng=1
xdn2n s2n b2 vss vss sg13_lv_nmos w=0.5u l=2u ng=1
xup2p s2p b2 vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1
xup2n s2n b2 vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1

* Varactors
* coupling cmim about 3x the varactor's largest capacitance
xcvp tankp gvp cap_cmim w=37u l=37u
xcvn tankn gvn cap_cmim w=37u l=37u
* source, drain and well on vtune, 2 um fingers
xvarp vtune gvp vtune vtune sg13_lv_pmos w=100u l=0.5u ng=50
xvarn vtune gvn vtune vtune sg13_lv_pmos w=100u l=0.5u ng=50
* about 13 kohm, under the 20 kohm whose noise would frequency-modulate the tank
xrvp vref gvp vss rppd w=1u l=50u b=0
xrvn vref gvn vss rppd w=1u l=50u b=0

.ends hutloc_core
