Rufion reference current against supply at the trimmed code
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

* whole filter for the trim search
vsig src 0 dc 0.9 ac 1
rsrc src in 1k
xdut in out trim0 trim1 trim2 vdd 0 rufion
cload out 0 2p

* second reference on the same trim nets, copied by four PR units as the mirror bank does
* The copy drain is held a fixed 1.3 V below vdd, so the copy adds no drift of its own, as the
* cascodes of the mirror bank hold their copies' VSD fixed in use.
xref trim0 trim1 trim2 nref pref vdd 0 rufion_ref
xcopy1 copy pref vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcopy2 copy pref vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcopy3 copy pref vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcopy4 copy pref vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
vsense copy drain dc 0
vdrain vdd drain dc 1.3

.include trim_search.inc

.control
set num_threads=1

* sweep the supply at the corner temperature
dc vsupply 1.62 1.98 0.18
let current = i(vsense)
let iref_ua = 1e6 * current[1]
let sensitivity = 100 * (current[2] - current[0]) / current[1] / 0.36
echo "iref_ua = $&iref_ua"
echo "sensitivity_pct_per_v = $&sensitivity"
.endc
.end
