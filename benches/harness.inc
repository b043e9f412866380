* Hutloc bench harness

.include cells/hutloc.spice

* Varactor side
* The varactors run on their accumulation side with vref above the tune range, so frequency
* rises with vtune. The band top is code 0 at tune_top and the band bottom is code 7 at tune_bottom.
.include benches/vref.inc
.param tune_top=1.2 tune_bottom=0

* Supply
vsup vdd 0 {vdd}

* Reference current
iiref vdd iref 100u
rref vdd iref 1meg

* Varactor gate reference through its source resistance
vvref vref_src 0 {vref_set}
rvref vref_src vref 1k

* Tune voltage through 1 kohm
vvtune vtune_src 0 {tune}
rvtune vtune_src vtune 1k

* Enable edge through 1 kohm, 50 ps
ven en_src 0 pwl(0 {en_start*vdd} {t_enable} {en_start*vdd} {t_enable+50p} {vdd})
ren en_src en 1k

* Bank code through 1 kohm, b2 the MSB
vb2 b2_src 0 {floor(code/4)*vdd}
vb1 b1_src 0 {(floor(code/2)-2*floor(code/4))*vdd}
vb0 b0_src 0 {(code-2*floor(code/2))*vdd}
rb2 b2_src b2 1k
rb1 b1_src b1 1k
rb0 b0_src b0 1k

* Device under test and its divider load
x1 vdd 0 en iref vref vtune b2 b1 b0 outp outn hutloc
cloadp outp 0 25f
cloadn outn 0 25f

* Differential seed charge at the enable edge
* A short pulse puts charge on the tank capacitance and none in the coils.
iseed x1.tankn x1.tankp pulse(0 {seed_charge/30p} {t_enable} 10p 10p 20p 1)
