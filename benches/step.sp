Rufion step response, 10 mV input step through 1 kohm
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

* 10 mV step at 1 us with 1 ns edges, 2 pF load
vsig src 0 dc 0.9 ac 1 pulse(0.9 0.91 1u 1n 1n 1 2)
rsrc src in 1k
xdut in out trim0 trim1 trim2 vdd 0 rufion
cload out 0 2p

.include trim_search.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8

* find fc at the corner
ac dec 400 2e6 12e6
meas ac fpk max_at vdb(out)
echo "fsig = $&fpk" > step_frequency.txt

* step and eight periods after it
tran 0.5n 3u 0 0.5n
wrdata step.txt v(out)
.endc
.end
