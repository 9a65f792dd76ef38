Rufion function, whole IP from a supply ramp selecting the 5 MHz pilot
.include ../spice/rufion.sp

* supply ramp with a 2 us edge
vsupply vdd 0 dc {vdd} pwl(0 0 2u {vdd})

* trim drive, set by the trim search
rt0h trim0 vdd 1e9
rt0l trim0 0 1
rt1h trim1 vdd 1e9
rt1l trim1 0 1
rt2h trim2 vdd 1e9
rt2l trim2 0 1

* pilot and two interferers of 10 mV each through 1 kohm, 2 pF load
vsig src tone1 dc 0 ac 1 sin(0 0.01 5e6)
vlow tone1 tone2 sin(0 0.01 1e6)
vhigh tone2 0 dc 0.9 sin(0.9 0.01 25e6)
rsrc src in 1k
xdut in out trim0 trim1 trim2 vdd 0 rufion
cload out 0 2p

.include trim_search.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8

* power-up and eight periods of the 1 MHz tone after settling
tran 1n 28u 0 2n
linearize v(src) v(out) v(vdd) vsupply#branch
wrdata function.txt v(src) v(out) v(vdd) vsupply#branch
.endc
.end
