* Hutloc bias mirror bench

* Feed the reference from vdd with the block enabled
vsup vdd 0 {vdd}
iref vdd ref 100u
xbias ref vdd tailg bufbias vdd 0 hutloc_bias

* Copy the core's tail with its drain held near the tail node's level
vtail taildrain 0 0.4
xtail taildrain tailg 0 0 sg13_lv_nmos w=108u l=1u ng=12

* Copy the buffer's tail the same way
vbuffer bufferdrain 0 0.4
xbuffer bufferdrain bufbias 0 0 sg13_lv_nmos w=76.8u l=1u ng=32

.control
op
let tail_ma = -1e3*i(vtail)
let buffer_tail_ma = -1e3*i(vbuffer)
print tail_ma
print buffer_tail_ma
.endc

.end
