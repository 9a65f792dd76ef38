Rufion distortion, 50 mVpp at the measured centre frequency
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

* 25 mV peak through 1 kohm, 2 pF load
vsig src 0 dc 0.9 ac 1 sin(0.9 0.025 5e6)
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
set fsig = "$&fpk"
echo "fsig = $fsig" > thd_frequency.txt

* settle 2 us, then ten whole periods at 200 points each
alter @vsig[sin] = [ 0.9 0.025 $fsig ]
let tstep = 1 / ($fsig * 200)
let tstop = 2e-6 + 11 / $fsig
tran $&tstep $&tstop 0 $&tstep
linearize v(out)
wrdata thd.txt v(out)
.endc
.end
