* rufion_ref reference current against supply, all eight trim codes

vsupply vdd 0 dc {vdd}

* one reference per trim code, trim pins tied to vss or vdd
xref0 0 0 0 nref0 pref0 vdd 0 rufion_ref
xref1 vdd 0 0 nref1 pref1 vdd 0 rufion_ref
xref2 0 vdd 0 nref2 pref2 vdd 0 rufion_ref
xref3 vdd vdd 0 nref3 pref3 vdd 0 rufion_ref
xref4 0 0 vdd nref4 pref4 vdd 0 rufion_ref
xref5 vdd 0 vdd nref5 pref5 vdd 0 rufion_ref
xref6 0 vdd vdd nref6 pref6 vdd 0 rufion_ref
xref7 vdd vdd vdd nref7 pref7 vdd 0 rufion_ref

* Copy each reference current with four PR units on pref, as the mirror bank does. The drain is held
* 1.3 V below vdd, close to the PMOS diode's own VSD, so the copy adds no supply dependence of its own.
.subckt bench_copy pref vdd out
xc1 out pref vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xc2 out pref vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xc3 out pref vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xc4 out pref vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends bench_copy
xcopy0 pref0 vdd out0 bench_copy
xcopy1 pref1 vdd out1 bench_copy
xcopy2 pref2 vdd out2 bench_copy
xcopy3 pref3 vdd out3 bench_copy
xcopy4 pref4 vdd out4 bench_copy
xcopy5 pref5 vdd out5 bench_copy
xcopy6 pref6 vdd out6 bench_copy
xcopy7 pref7 vdd out7 bench_copy
vcopy0 vdd drain0 dc 1.3
vcopy1 vdd drain1 dc 1.3
vcopy2 vdd drain2 dc 1.3
vcopy3 vdd drain3 dc 1.3
vcopy4 vdd drain4 dc 1.3
vcopy5 vdd drain5 dc 1.3
vcopy6 vdd drain6 dc 1.3
vcopy7 vdd drain7 dc 1.3
vsense0 out0 drain0 dc 0
vsense1 out1 drain1 dc 0
vsense2 out2 drain2 dc 0
vsense3 out3 drain3 dc 0
vsense4 out4 drain4 dc 0
vsense5 out5 drain5 dc 0
vsense6 out6 drain6 dc 0
vsense7 out7 drain7 dc 0

* start every copy in the running state
.nodeset v(nref0)=0.8 v(nref1)=0.8 v(nref2)=0.8 v(nref3)=0.8 v(nref4)=0.8 v(nref5)=0.8 v(nref6)=0.8 v(nref7)=0.8
.nodeset v(pref0)=0.5 v(pref1)=0.5 v(pref2)=0.5 v(pref3)=0.5 v(pref4)=0.5 v(pref5)=0.5 v(pref6)=0.5 v(pref7)=0.5

.control
set num_threads=1
echo "sweeping vsupply from 1.62 to 1.98 V at $temp C"
save i(vsense0) i(vsense1) i(vsense2) i(vsense3) i(vsense4) i(vsense5) i(vsense6) i(vsense7)
dc vsupply 1.62 1.98 0.18

* collect the drift of each code
let worst = 0
let code = 0
while code < 8
  let current = i(vsense{$&code})
  let middle = 1e6 * current[1]
  let drift = 100 * (current[2] - current[0]) / current[1] / 0.36
  echo "code $&code: $&middle uA at 1.80 V, drift $&drift %/V"
  if abs(drift) > abs(worst)
    let worst = drift
  end
  let code = code + 1
end

* report
let iref = 1e6 * i(vsense4)[1]
echo "sensitivity_pct_per_v = $&worst"
echo "iref_ua = $&iref"
.endc
.end
