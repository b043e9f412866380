* Hutloc varactor window record

* The varactor's C-V minimum at the corner, and the gate swing at the two bounds of vref's window:
* the gate-to-well voltage at code 0 and tune 1.2 V, where the gates swing lowest against their
* wells, and the gate voltage against vss at code 0 and tune 1.2 V, where the tank swings most,
* and at codes 0 and 7 and tune 0, where the gate-to-well voltage is highest.
.param en_start=1 t_enable=0.2n seed_charge=800f
.include benches/harness.inc
.param code=0 tune=1.2

* One varactor finger alone, gate swept with source, drain and well at 0 V, for its C-V curve
vcv gcv 0 dc 0 ac 1
xcv 0 gcv 0 0 sg13_lv_pmos w=14u l=0.35u ng=1 rfmode=1

.control
set wr_singlescale
set wr_vecnames

* C-V curve at 2.4 GHz over the minimum's neighbourhood, 10 mV apart
* Each gate voltage appends one row of frequency, gate voltage and capacitance, with no header.
unset wr_vecnames
set appendwrite
foreach bias -0.35 -0.34 -0.33 -0.32 -0.31 -0.3 -0.29 -0.28 -0.27 -0.26 -0.25 -0.24 -0.23 -0.22 -0.21 -0.2 -0.19 -0.18 -0.17 -0.16 -0.15 -0.14 -0.13 -0.12 -0.11 -0.1 -0.09 -0.08 -0.07 -0.06 -0.05 -0.04 -0.03 -0.02 -0.01 0 0.01 0.02 0.03 0.04 0.05 0.06 0.07 0.08 0.09 0.1 0.11 0.12 0.13 0.14 0.15
  alter vcv dc = $bias
  ac lin 1 2.4e9 2.4e9
  let gate = $bias
  let cap = -imag(i(vcv)) / (2 * pi * 2.4e9)
  wrdata window_cv.txt gate cap
  destroy
end
unset appendwrite
set wr_vecnames

* Gate swing at the window's bounds, each point kicked from its own operating point
save x1.tankp x1.tankn x1.xcore.gvp x1.xcore.gvn vtune
foreach point 1 2 3
  if $point = 1
    set name = top
    alterparam code=0
    alterparam tune=1.2
  end
  if $point = 2
    set name = bottom0
    alterparam code=0
    alterparam tune=0
  end
  if $point = 3
    set name = bottom7
    alterparam code=7
    alterparam tune=0
  end
  reset
  tran 1p 16.2n 0 5p
  let vdiff = v(x1.tankp) - v(x1.tankn)
  let gwp = v(x1.xcore.gvp) - v(vtune)
  let gwn = v(x1.xcore.gvn) - v(vtune)
  let gp = v(x1.xcore.gvp)
  let gn = v(x1.xcore.gvn)
  let tp = v(x1.tankp)
  let tn = v(x1.tankn)
  wrdata window_{$name}.txt vdiff gwp gwn gp gn tp tn
  destroy
end
.endc

.end
