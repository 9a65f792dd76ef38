Rufion standing power, short transient after start-up
.include ../spice/rufion.sp

* supply, the running point from the operating point
vsupply vdd 0 dc {vdd}

* trim drive, set by the trim search
rt0h trim0 vdd 1e9
rt0l trim0 0 1
rt1h trim1 vdd 1e9
rt1l trim1 0 1
rt2h trim2 vdd 1e9
rt2l trim2 0 1

* pilot of 10 mV through 1 kohm, 2 pF load
vsig src 0 dc 0.9 ac 1 sin(0.9 0.01 5e6)
rsrc src in 1k
xdut in out trim0 trim1 trim2 vdd 0 rufion
cload out 0 2p

.include trim_search.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8

* two windows of 1 us after the first, for the mean and its drift
tran 1n 3u 0 2n
linearize v(src) v(out) v(vdd) vsupply#branch
wrdata power.txt v(src) v(out) v(vdd) vsupply#branch
.endc
.end
