* rufion_ref start-up on a supply ramp, trim codes 0 and 7

vsupply vdd 0 pwl(0 0 {ramp} {vdd})
xref0 0 0 0 nref0 pref0 vdd 0 rufion_ref
xref7 vdd vdd vdd nref7 pref7 vdd 0 rufion_ref

* Solve a second pair on a steady supply from a running nodeset. Its copy current is the final value,
* so a reference that never starts is judged against the running current and not its own leakage.
vsteady vdds 0 dc {vdd}
xfinal0 0 0 0 nreff0 preff0 vdds 0 rufion_ref
xfinal7 vdds vdds vdds nreff7 preff7 vdds 0 rufion_ref
.nodeset v(nreff0)=0.8 v(preff0)=0.5 v(nreff7)=0.8 v(preff7)=0.5

* Copy each current with four PR units on pref, drain held 1.3 V below its own supply.
.subckt bench_copy pref vdd out
xc1 out pref vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xc2 out pref vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xc3 out pref vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xc4 out pref vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends bench_copy
xcopy0 pref0 vdd out0 bench_copy
xcopy7 pref7 vdd out7 bench_copy
xcopyf0 preff0 vdds outf0 bench_copy
xcopyf7 preff7 vdds outf7 bench_copy
vcopy0 vdd drain0 dc 1.3
vcopy7 vdd drain7 dc 1.3
vcopyf0 vdds drainf0 dc 1.3
vcopyf7 vdds drainf7 dc 1.3
vsense0 out0 drain0 dc 0
vsense7 out7 drain7 dc 0
vsensef0 outf0 drainf0 dc 0
vsensef7 outf7 drainf7 dc 0

.tran 10n {ramp+40u} 0 {(ramp+40u)/4000}

.control
set num_threads=1

* final values from the running operating point
echo "solving the running operating point at $temp C"
op
let final0 = i(vsensef0)
let final7 = i(vsensef7)

* ramp the supply
echo "running the supply ramp"
save v(vdd) i(vsense0) i(vsense7)
run

* find the crossing of 1.62 V
let above = v(vdd) ge 1.6199
let tcross = vecmin(time * above + 1 - above)
let tend = vecmax(time)

* find the last time outside the 5 % band for each code
let outside0 = abs(i(vsense0) - op1.final0) gt 0.05 * abs(op1.final0)
let outside7 = abs(i(vsense7) - op1.final7) gt 0.05 * abs(op1.final7)
let late0 = 1e6 * (vecmax(time * outside0) - tcross)
let late7 = 1e6 * (vecmax(time * outside7) - tcross)

* count a trace that settled before the crossing as zero
let time0 = (late0 + abs(late0)) / 2
let time7 = (late7 + abs(late7)) / 2
let length = length(time)
let end0 = 1e6 * i(vsense0)[length - 1]
let end7 = 1e6 * i(vsense7)[length - 1]
let finalua0 = 1e6 * op1.final0
let finalua7 = 1e6 * op1.final7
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
