* Hutloc model drive deck

* The biased core with a differential sinusoid of peak amplitude amp on its tank nodes
.include benches/vref.inc
.param code=3 tune=0.6 fdrive=2.45e9 amp=0.4

* Supply and bias reference
vsup vdd 0 {vdd}
iiref vdd iref 100u
rref vdd iref 1meg
ven en_src 0 {vdd}
ren en_src en 1k

* Core controls through 1 kohm
vvref vref_src 0 {vref_set}
rvref vref_src vref 1k
vvtune vtune_src 0 {tune}
rvtune vtune_src vtune 1k
vb2 b2_src 0 {floor(code/4)*vdd}
vb1 b1_src 0 {(floor(code/2)-2*floor(code/4))*vdd}
vb0 b0_src 0 {(code-2*floor(code/2))*vdd}
rb2 b2_src b2 1k
rb1 b1_src b1 1k
rb0 b0_src b0 1k

* Core and its bias
xbias iref en tailg bufbias vdd 0 hutloc_bias
xcore tankp tankn tailg vtune vref b2 b1 b0 vdd 0 hutloc_core

* Drive both tank nodes about the centre-tap voltage
vdrivep tankp 0 dc {vdd} sin({vdd} {amp/2} {fdrive})
vdriven tankn 0 dc {vdd} sin({vdd} {-amp/2} {fdrive})

.control
set wr_singlescale
set wr_vecnames
save tankp tankn vdrivep#branch vdriven#branch

* Points of the run, one entry each, which the model bench rewrites
set points = ( 1 )
set tunes = ( 0.6 )
set amplitudes = ( 0.4 )
set frequencies = ( 2.45e9 )
set steps = ( 2.040816e-12 )
set stops = ( 2.040816e-09 )

* Drive four cycles, of which the model keeps the last, settled to about 0.2%
* The step divides the period exactly, so that the kept samples span whole cycles.
foreach point $points
  alterparam tune=$tunes[$point]
  alterparam amp=$amplitudes[$point]
  alterparam fdrive=$frequencies[$point]
  reset
  tran $steps[$point] $stops[$point] 0 5p
  linearize tankp tankn vdrivep#branch vdriven#branch
  let ip = -vdrivep#branch
  let in = -vdriven#branch
  wrdata model_drive_point{$point}.txt tankp tankn ip in
end
.endc

.end
