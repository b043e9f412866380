* Hutloc model small-signal deck

* Tank half, buffer input, and the biased core with its tank nodes held at their bias
* ngspice's noise analysis runs only on its default sparse solver, whatever the header asks for
.option sparse
.param code=0 tune=0.6 en_on=1
.include benches/vref.inc

* Supply and bias reference
vsup vdd 0 {vdd}
iiref vdd iref dc 100u ac 0
rref vdd iref 1meg
ven en_src 0 {en_on*vdd}
ren en_src en 1k

* Tank half from one tank node to the centre tap
vtank tank_node 0 dc {vdd} ac 1
xtank tank_node vdd 0 hutloc_tank_half

* Buffer with its divider and the top level's wire loads, fed differentially
xbias_buffer iref_buffer en buffer_tailg bufbias vdd 0 hutloc_bias
iiref_buffer vdd iref_buffer 100u
rref_buffer vdd iref_buffer 1meg
vbufp bufp 0 dc {vdd} ac 0.5
vbufn bufn 0 dc {vdd} ac 0.5 180
xbuffer bufp bufn outp outn bufbias vdd 0 hutloc_buffer
cwire_outp outp 0 8.4f
cwire_outn outn 0 9.3f
cloadp outp 0 25f
cloadn outn 0 25f

* Core controls through 1 kohm
* The tune and reference lines are noiseless here, so that the gate-node noise is the
* gate-bias resistors' own. The model states the reference noise that the core tolerates.
vvref vref_src 0 {vref_set} ac 0
rvref vref_src vref 1k noisy=0
vvtune vtune_src 0 {tune}
rvtune vtune_src vtune 1k noisy=0
vb2 b2_src 0 {floor(code/4)*vdd}
vb1 b1_src 0 {(floor(code/2)-2*floor(code/4))*vdd}
vb0 b0_src 0 {(code-2*floor(code/2))*vdd}
rb2 b2_src b2 1k
rb1 b1_src b1 1k
rb0 b0_src b0 1k

* Core and its bias, with a step source on the tail gate
xbias iref en tailbias bufbias_core vdd 0 hutloc_bias
vstep tailbias tailg dc 0
xcore tankp tankn tailg vtune vref b2 b1 b0 vdd 0 hutloc_core

* Hold both tank nodes at their bias through 1 ohm sense resistors
* The loop gain falls to about 0.02. rsum carries the sum of the two node currents, so the
* tail's noise reaches hold_mid and the pair's noise the difference of the tank nodes.
vhold hold 0 {vdd}
rsum hold hold_mid 1 noisy=0
vdp hold_mid holdp dc 0 ac 0.5
vdn hold_mid holdn dc 0 ac 0.5 180
rsensep holdp tankp 1 noisy=0
rsensen holdn tankn 1 noisy=0

* Noise input reference, for ngspice's input-referred figure only
vin noise_in 0 dc 0 ac 1
rin noise_in 0 1k

.control
set wr_singlescale
set wr_vecnames

* Work of the run, which the model bench rewrites
* The first run sweeps the tune voltage of every code, the later ones hold one code at its judged points.
set first = 1
set codes = ( 0 1 2 3 4 5 6 7 )
set tunes = ( 0 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2 )
set points = ( 1 2 3 4 5 6 7 8 9 10 11 12 13 )

if $first = 1

  * Sweep the tank half and the buffer
  ac lin 481 1.8g 3.0g
  let tank = -i(vtank)
  let buffer = -(i(vbufp) - i(vbufn))
  wrdata model_tank.txt real(tank) imag(tank)
  wrdata model_buffer.txt real(buffer) imag(buffer)

  * Read the bias, then a 5 mV rise on the tail gate, then a 5 mV differential step
  * With the tank nodes held, the bank code reaches neither the bias nor the tail, so code 0 serves all.
  alterparam code=0
  alterparam en_on=1
  reset
  op
  print i(vdp) i(vdn) v(tankp) v(tankn) > model_op.txt
  alter vstep dc=-5m
  op
  print i(vdp) i(vdn) v(tankp) v(tankn) >> model_op.txt
  alter vstep dc=0
  alter vdp dc=2.5m
  alter vdn dc=-2.5m
  op
  print i(vdp) i(vdn) v(tankp) v(tankn) >> model_op.txt
  alter vdp dc=0
  alter vdn dc=0

  * Read the tail's noise
  noise v(hold_mid) vin dec 10 10k 10g
  setplot previous
  wrdata model_noise_tail.txt onoise_spectrum

  * Sweep the reference current's path to the tail current
  alter @vdp[acmag]=0
  alter @vdn[acmag]=0
  alter @iiref[acmag]=1
  ac dec 10 100k 10g
  let tail = i(vdp) + i(vdn)
  wrdata model_iref.txt mag(tail)
  alter @iiref[acmag]=0
  alter @vdp[acmag]=0.5
  alter @vdn[acmag]=0.5

  foreach code $codes
    alterparam code=$code
    alterparam en_on=1
    reset

    * Sweep the core's small-signal admittance over the tune voltage
    * 200 MHz steps suffice, because the core's susceptance is close to linear in frequency.
    foreach point $points
      alter vvtune dc=$tunes[$point]
      ac lin 7 1.8g 3.0g
      let core = (i(vdp) - i(vdn)) / (v(tankp) - v(tankn))
      wrdata model_sweep_code{$code}_point{$point}.txt real(core) imag(core)
    end
  end

else

  foreach code $codes
    foreach point $points
      alterparam code=$code
      alterparam tune=$tunes[$point]
      alterparam en_on=1
      reset

      * Sweep the core's small-signal admittance
      ac lin 121 1.8g 3.0g
      let core = (i(vdp) - i(vdn)) / (v(tankp) - v(tankn))
      wrdata model_core_point{$point}.txt real(core) imag(core)

      * Sweep the reference's path to a varactor gate
      alter @vdp[acmag]=0
      alter @vdn[acmag]=0
      alter @vvref[acmag]=1
      ac dec 10 100k 10meg
      let gate = v(xcore.gvp)
      wrdata model_vref_point{$point}.txt mag(gate)
      alter @vvref[acmag]=0
      alter @vdp[acmag]=0.5
      alter @vdn[acmag]=0.5

      * Read the pair's noise near f0 and a varactor gate's noise near the offsets
      noise v(tankp,tankn) vin lin 13 1.8g 3.0g
      setplot previous
      wrdata model_noise_pair_point{$point}.txt onoise_spectrum
      noise v(xcore.gvp) vin dec 10 10k 20meg
      setplot previous
      wrdata model_noise_gate_point{$point}.txt onoise_spectrum

      * Sweep the core with the tail off, for its passive loss
      alterparam en_on=0
      reset
      ac lin 121 1.8g 3.0g
      let core = (i(vdp) - i(vdn)) / (v(tankp) - v(tankn))
      wrdata model_passive_point{$point}.txt real(core) imag(core)
    end
  end

end
.endc

.end
