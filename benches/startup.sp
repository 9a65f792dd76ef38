Rufion start-up: whole IP on a supply ramp, trim codes 0 and 7, reference current as the mirror bank delivers it
.include ../spice/rufion.sp

* The reference is judged inside the whole IP, so its pref node carries the real mirror bank, its
* filter and the VDTAs behind it. The current read is VDTA II's bias current (ibk2), which is the
* reference current after the pref filter and the bank's copy.

* supply ramp with a real edge, length from the row; the operating point takes the dc value, and
* the transient starts from the ramp's 0 V at time 0
vsupply vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})

* input held at mid-rail through 1 kohm, 2 pF on each output
vin src 0 dc 0.9
rsrc0 src in0 1k
rsrc7 src in7 1k
xdut0 in0 out0 0 0 0 vdd 0 rufion
xdut7 in7 out7 vdd vdd vdd vdd 0 rufion
cload0 out0 0 2p
cload7 out7 0 2p

* The operating point on the steady supply, solved from a running nodeset, gives the final value of
* the same two copies, so a reference that never starts is judged against the running current and not
* its own leakage.
.nodeset v(xdut0.nref)=0.75 v(xdut0.pref)={vdd-1.0} v(xdut7.nref)=0.75 v(xdut7.pref)={vdd-1.0}

* Sense ibk2 through a replica of VDTA II's NT diode on the same gate voltage. The drawn blocks are
* extracted with renamed devices, so their currents cannot be read by name.
esense0 sense0 0 xdut0.ibk2 0 1
esense7 sense7 0 xdut7.ibk2 0 1
xrep0 sense0 sense0 0 0 sky130_fd_pr__nfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrep7 sense7 sense7 0 0 sky130_fd_pr__nfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

.tran 10n {ramp+40u} 0 {(ramp+40u)/4000}

.control
set num_threads=1

* final values from the running operating point
echo "solving the running operating point at $temp C"
save esense0#branch esense7#branch
op
let final0 = esense0#branch
let final7 = esense7#branch

* ramp the supply
echo "running the supply ramp"
save v(vdd) esense0#branch esense7#branch
run
let cur0 = esense0#branch
let cur7 = esense7#branch
if abs(v(vdd)[0]) gt 1e-6
  echo "Error: the transient did not start from 0 V"
  quit 1
end

* find the crossing of 1.62 V
let above = v(vdd) ge 1.6199
let tcross = vecmin(time * above + 1 - above)

* find the last time outside the 5 % band for each code
let outside0 = abs(cur0 - op1.final0) gt 0.05 * abs(op1.final0)
let outside7 = abs(cur7 - op1.final7) gt 0.05 * abs(op1.final7)
let late0 = 1e6 * (vecmax(time * outside0) - tcross)
let late7 = 1e6 * (vecmax(time * outside7) - tcross)

* count a trace that settled before the crossing as zero
let time0 = (late0 + abs(late0)) / 2
let time7 = (late7 + abs(late7)) / 2

* fail a final value that solved into the zero-current state
* Below 0.5 uA the nodesets did not hold, so the code reads as the whole simulated time.
let whole = 1e6 * (time[length(time) - 1] - tcross)
if abs(op1.final0) lt 0.5e-6
  let time0 = whole
end
if abs(op1.final7) lt 0.5e-6
  let time7 = whole
end
let length = length(time)
let end0 = 1e6 * abs(cur0[length - 1])
let end7 = 1e6 * abs(cur7[length - 1])
let finalua0 = 1e6 * abs(op1.final0)
let finalua7 = 1e6 * abs(op1.final7)
echo "code 0: final $&finalua0 uA, end $&end0 uA, settled $&time0 us after the crossing"
echo "code 7: final $&finalua7 uA, end $&end7 uA, settled $&time7 us after the crossing"

* report the slower code
if time7 > time0
  let worst = time7
  let final = finalua7
  let end = end7
else
  let worst = time0
  let final = finalua0
  let end = end0
end
echo "time_us = $&worst"
echo "final_ua = $&final"
echo "end_ua = $&end"
.endc
.end
