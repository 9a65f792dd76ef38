Rufion start-up trace: sensed ibk2 and vdd on a supply ramp, trim codes 0 and 7
.include ../../spice/rufion.sp

* The circuit and the ramp are those of benches/startup.sp without its steady-supply pair, because
* this deck only records the waveforms and judges nothing.
.param ramp = 10u

* supply ramp with a real edge
vsupply vdd 0 pwl(0 0 {ramp} {vdd})

* input held at mid-rail through 1 kohm, 2 pF on each output
vin src 0 dc 0.9
rsrc0 src in0 1k
rsrc7 src in7 1k
xdut0 in0 out0 0 0 0 vdd 0 rufion
xdut7 in7 out7 vdd vdd vdd vdd 0 rufion
cload0 out0 0 2p
cload7 out7 0 2p

* sense ibk2 through a replica of VDTA II's NT diode
esense0 sense0 0 xdut0.ibk2 0 1
esense7 sense7 0 xdut7.ibk2 0 1
xrep0 sense0 sense0 0 0 sky130_fd_pr__nfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrep7 sense7 sense7 0 0 sky130_fd_pr__nfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

.tran 10n {ramp+40u} 0 {(ramp+40u)/4000}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8

* ramp the supply
echo "running the supply ramp"
save v(vdd) esense0#branch esense7#branch
run

* write the trace in uA
let ibk2_code0 = -1e6 * esense0#branch
let ibk2_code7 = -1e6 * esense7#branch
wrdata startup_trace.txt v(vdd) ibk2_code0 ibk2_code7

* print the end values
let length = length(time)
let end0 = ibk2_code0[length - 1]
let end7 = ibk2_code7[length - 1]
echo "end0_ua = $&end0"
echo "end7_ua = $&end7"
.endc
.end
