Rufion supply rejection, vdd to out and vdd to vcm against in to out
.include ../spice/rufion.sp

* supply
vsupply vdd 0 dc {vdd}

* trim drive, set by the trim search
rt0h trim0 vdd 1e9
rt0l trim0 0 1
rt1h trim1 vdd 1e9
rt1l trim1 0 1
rt2h trim2 vdd 1e9
rt2l trim2 0 1

* source through 1 kohm, 2 pF load
vsig src 0 dc 0.9 ac 1
rsrc src in 1k
xdut in out trim0 trim1 trim2 vdd 0 rufion
cload out 0 2p

.include trim_search.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8

* signal path
ac dec 100 1e5 2e7
wrdata psrr_signal.txt vdb(out)

* supply path, input source held quiet
alter vsig ac = 0
alter vsupply ac = 1
ac dec 100 1e5 2e7
wrdata psrr_supply.txt vdb(out) vdb(xdut.vcm)
.endc
.end
