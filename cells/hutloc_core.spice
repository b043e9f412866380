* Hutloc oscillator core
.subckt hutloc_core tankp tankn tailg vtune vref b2 b1 b0 vdd vss

* Every device that carries tank current is in the kit's RF mode, one instance a drawn finger.
* The RF model does not scale its well and junction resistances with ng, so an ng>1 instance
* would not match the extracted core, which is simulated finger by finger.

* Cross-coupled pair
* 80 um a side for about 16 mS at 1.5 mA, since gm/I tops out near 12 /V at this length
* 20 um fingers keep the gate resistance loss under 2% of the tank's
xpairp0 tankp tankn tail vss sg13_lv_nmos w=20u l=0.13u ng=1 rfmode=1
xpairp1 tankp tankn tail vss sg13_lv_nmos w=20u l=0.13u ng=1 rfmode=1
xpairp2 tankp tankn tail vss sg13_lv_nmos w=20u l=0.13u ng=1 rfmode=1
xpairp3 tankp tankn tail vss sg13_lv_nmos w=20u l=0.13u ng=1 rfmode=1
xpairn0 tankn tankp tail vss sg13_lv_nmos w=20u l=0.13u ng=1 rfmode=1
xpairn1 tankn tankp tail vss sg13_lv_nmos w=20u l=0.13u ng=1 rfmode=1
xpairn2 tankn tankp tail vss sg13_lv_nmos w=20u l=0.13u ng=1 rfmode=1
xpairn3 tankn tankp tail vss sg13_lv_nmos w=20u l=0.13u ng=1 rfmode=1

* Tail current source
* 108 um by 1 um in 12 wide fingers, which keep the extracted device count low. The bias diode
* sets 2.64 mA at typical, measured, since its narrower fingers do not mirror by width alone.
xtail tail tailg vss vss sg13_lv_nmos w=108u l=1u ng=12

* Fixed tank capacitance
* Trimmed on the extracted core from 42.03 um, 34 fF a side more, which centres the band
* between the crossing margins once the drawing has narrowed it.
xfixp tankp vss cap_cmim w=42.3u l=42.3u
xfixn tankn vss cap_cmim w=42.3u l=42.3u

* Bank switch gates
* Each switch gate is fed through its own rppd, so the pull devices sit on another gate net and
* stay plain devices after extraction. The gate then floats at RF, which lowers the on-state loss.
xrg0 b0 g0 vss rppd w=0.5u l=20u b=0
xrg1 b1 g1 vss rppd w=0.5u l=20u b=0
xrg2 b2 g2 vss rppd w=0.5u l=20u b=0

* Bank bit 0
* 197 fF a side in series with one differential switch of one 48 um finger
xc0p tankp s0p cap_cmim w=11.46u l=11.46u
xc0n tankn s0n cap_cmim w=11.46u l=11.46u
xsw0 s0p g0 s0n vss sg13_lv_nmos w=48u l=0.13u ng=1 rfmode=1
* long and weak, so they load the switch nodes with far more than 1/(wC) of the junctions
xdn0p s0p b0 vss vss sg13_lv_nmos w=0.5u l=2u ng=1
xdn0n s0n b0 vss vss sg13_lv_nmos w=0.5u l=2u ng=1
xup0p s0p b0 vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1
xup0n s0n b0 vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1

* Bank bit 1
* twice bit 0 in capacitor area and switch width
xc1p tankp s1p cap_cmim w=16.2u l=16.2u
xc1n tankn s1n cap_cmim w=16.2u l=16.2u
xsw1a s1p g1 s1n vss sg13_lv_nmos w=48u l=0.13u ng=1 rfmode=1
xsw1b s1p g1 s1n vss sg13_lv_nmos w=48u l=0.13u ng=1 rfmode=1
xdn1p s1p b1 vss vss sg13_lv_nmos w=0.5u l=2u ng=1
xdn1n s1n b1 vss vss sg13_lv_nmos w=0.5u l=2u ng=1
xup1p s1p b1 vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1
xup1n s1n b1 vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1

* Bank bit 2
* four times bit 0
xc2p tankp s2p cap_cmim w=22.91u l=22.91u
xc2n tankn s2n cap_cmim w=22.91u l=22.91u
xsw2a s2p g2 s2n vss sg13_lv_nmos w=48u l=0.13u ng=1 rfmode=1
xsw2b s2p g2 s2n vss sg13_lv_nmos w=48u l=0.13u ng=1 rfmode=1
xsw2c s2p g2 s2n vss sg13_lv_nmos w=48u l=0.13u ng=1 rfmode=1
xsw2d s2p g2 s2n vss sg13_lv_nmos w=48u l=0.13u ng=1 rfmode=1
xdn2p s2p b2 vss vss sg13_lv_nmos w=0.5u l=2u ng=1
xdn2n s2n b2 vss vss sg13_lv_nmos w=0.5u l=2u ng=1
xup2p s2p b2 vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1
xup2n s2n b2 vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1

* Varactor coupling
* 2.4 pF, about four times the varactor's largest capacitance
xcvp tankp gvp cap_cmim w=40u l=40u
xcvn tankn gvn cap_cmim w=40u l=40u

* Varactor gate bias
* about 13 kohm, under the 20 kohm whose noise would frequency-modulate the tank
xrvp vref gvp vss rppd w=1u l=50u b=0
xrvn vref gvn vss rppd w=1u l=50u b=0

* Varactors
* Accumulation side, with source, drain and well on vtune and the gates on vref (1.34 V), which
* keeps the gate-to-well voltage above the C-V minimum over the whole swing at tune 1.2 V.
* 168 um at 0.35 um a side. The well resistance sets the Q (about 6 at the high-capacitance
* end) and falls with length, while wider fingers raise the gate resistance.
xvarp0 vtune gvp vtune vtune sg13_lv_pmos w=14u l=0.35u ng=1 rfmode=1
xvarp1 vtune gvp vtune vtune sg13_lv_pmos w=14u l=0.35u ng=1 rfmode=1
xvarp2 vtune gvp vtune vtune sg13_lv_pmos w=14u l=0.35u ng=1 rfmode=1
xvarp3 vtune gvp vtune vtune sg13_lv_pmos w=14u l=0.35u ng=1 rfmode=1
xvarp4 vtune gvp vtune vtune sg13_lv_pmos w=14u l=0.35u ng=1 rfmode=1
xvarp5 vtune gvp vtune vtune sg13_lv_pmos w=14u l=0.35u ng=1 rfmode=1
xvarp6 vtune gvp vtune vtune sg13_lv_pmos w=14u l=0.35u ng=1 rfmode=1
xvarp7 vtune gvp vtune vtune sg13_lv_pmos w=14u l=0.35u ng=1 rfmode=1
xvarp8 vtune gvp vtune vtune sg13_lv_pmos w=14u l=0.35u ng=1 rfmode=1
xvarp9 vtune gvp vtune vtune sg13_lv_pmos w=14u l=0.35u ng=1 rfmode=1
xvarp10 vtune gvp vtune vtune sg13_lv_pmos w=14u l=0.35u ng=1 rfmode=1
xvarp11 vtune gvp vtune vtune sg13_lv_pmos w=14u l=0.35u ng=1 rfmode=1
xvarn0 vtune gvn vtune vtune sg13_lv_pmos w=14u l=0.35u ng=1 rfmode=1
xvarn1 vtune gvn vtune vtune sg13_lv_pmos w=14u l=0.35u ng=1 rfmode=1
xvarn2 vtune gvn vtune vtune sg13_lv_pmos w=14u l=0.35u ng=1 rfmode=1
xvarn3 vtune gvn vtune vtune sg13_lv_pmos w=14u l=0.35u ng=1 rfmode=1
xvarn4 vtune gvn vtune vtune sg13_lv_pmos w=14u l=0.35u ng=1 rfmode=1
xvarn5 vtune gvn vtune vtune sg13_lv_pmos w=14u l=0.35u ng=1 rfmode=1
xvarn6 vtune gvn vtune vtune sg13_lv_pmos w=14u l=0.35u ng=1 rfmode=1
xvarn7 vtune gvn vtune vtune sg13_lv_pmos w=14u l=0.35u ng=1 rfmode=1
xvarn8 vtune gvn vtune vtune sg13_lv_pmos w=14u l=0.35u ng=1 rfmode=1
xvarn9 vtune gvn vtune vtune sg13_lv_pmos w=14u l=0.35u ng=1 rfmode=1
xvarn10 vtune gvn vtune vtune sg13_lv_pmos w=14u l=0.35u ng=1 rfmode=1
xvarn11 vtune gvn vtune vtune sg13_lv_pmos w=14u l=0.35u ng=1 rfmode=1

.ends hutloc_core
