* Hutloc disabled bench

* Supply current with en held low, the reference current still flowing
.param en_start=0 t_enable=1 seed_charge=0
.include benches/harness.inc
.param code=3 tune=0.6

.control
save vsup#branch
tran 10p 40n 0 100p
meas tran idd_average avg vsup#branch from=30n to=40n
let idd_off_ua = -idd_average * 1e6
print idd_off_ua
.endc

.end
