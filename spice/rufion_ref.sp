* rufion_ref: beta-multiplier constant-gm reference with start-up and 3-bit trim
.subckt rufion_ref trim0 trim1 trim2 nref pref vdd vss

* M1 diode
XM1 nref nref vss vss sky130_fd_pr__nfet_01v8 W=3 L=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ one D unit, so gm(D) tracks 1/R

* M2, K = 4
XM2a pref nref nres vss sky130_fd_pr__nfet_01v8 W=3 L=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ D unit
XM2b pref nref nres vss sky130_fd_pr__nfet_01v8 W=3 L=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ D unit
XM2c pref nref nres vss sky130_fd_pr__nfet_01v8 W=3 L=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ D unit
XM2d pref nref nres vss sky130_fd_pr__nfet_01v8 W=3 L=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ D unit

* PMOS diode on the resistor branch
XM3a pref pref vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ PR unit
XM3b pref pref vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ PR unit
XM3c pref pref vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ PR unit
XM3d pref pref vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ PR unit

* PMOS mirror into M1
XM4a ncas pref vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ PR unit
XM4b ncas pref vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ PR unit
XM4c ncas pref vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ PR unit
XM4d ncas pref vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ PR unit

* cascode on the M1 branch
XM5a nref pcas ncas vdd sky130_fd_pr__pfet_01v8 W=20 L=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ wide and short for a low VSG
XM5b nref pcas ncas vdd sky130_fd_pr__pfet_01v8 W=20 L=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ wide and short for a low VSG
XM5c nref pcas ncas vdd sky130_fd_pr__pfet_01v8 W=20 L=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ wide and short for a low VSG
XM5d nref pcas ncas vdd sky130_fd_pr__pfet_01v8 W=20 L=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ wide and short for a low VSG

* Bias the cascode gate from vdd through a long diode. Its high |VT| puts pcas near vss at ss_cold and
* leaves the mirror about 0.3 V of VSD that follows vdd, where an NMOS sink would have no headroom.
XM6 pcas pcas vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long L for a VSG about 0.3 V above the PR unit
xrb1 pcas rb1 vss sky130_fd_pr__res_high_po_0p35 l=110 $ 450 kohm in all, about 0.6 uA at tt
xrb2 rb1 rb2 vss sky130_fd_pr__res_high_po_0p35 l=110
xrb3 rb2 rb3 vss sky130_fd_pr__res_high_po_0p35 l=110
xrb4 rb3 vss vss sky130_fd_pr__res_high_po_0p35 l=110

* Feed a small vdd-proportional current into nres. It cancels most of the current rise that M2's
* output conductance causes as its drain follows vdd, and it tracks R because both are res_high_po.
xrx1 vdd rx1 vss sky130_fd_pr__res_high_po_0p35 l=85 $ 690 kohm in all, sized for the least drift at codes 1 to 3
xrx2 rx1 rx2 vss sky130_fd_pr__res_high_po_0p35 l=85
xrx3 rx2 rx3 vss sky130_fd_pr__res_high_po_0p35 l=85
xrx4 rx3 rx4 vss sky130_fd_pr__res_high_po_0p35 l=85
xrx5 rx4 rx5 vss sky130_fd_pr__res_high_po_0p35 l=85
xrx6 rx5 rx6 vss sky130_fd_pr__res_high_po_0p35 l=85
xrx7 rx6 rx7 vss sky130_fd_pr__res_high_po_0p35 l=85
xrx8 rx7 nres vss sky130_fd_pr__res_high_po_0p35 l=85

* trim resistor
xrm nres n3 vss sky130_fd_pr__res_high_po_1p41 l=12.6 $ fixed part, sets 20 uA at tt near code 4
xr2 n3 n2 vss sky130_fd_pr__res_high_po_1p41 l=5.56 $ bit 2 segment
xr1 n2 n1 vss sky130_fd_pr__res_high_po_1p41 l=2.17 $ bit 1 segment
xr0 n1 vss vss sky130_fd_pr__res_high_po_1p41 l=0.5 $ bit 0 segment

* trim switches
XQ2 n3 trim2 n2 vss sky130_fd_pr__nfet_01v8 W=20 L=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ wide, about 50 ohm on, near 1 % of R
XQ1 n2 trim1 n1 vss sky130_fd_pr__nfet_01v8 W=20 L=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ wide, about 50 ohm on, near 1 % of R
XQ0 n1 trim0 vss vss sky130_fd_pr__nfet_01v8 W=20 L=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ wide, about 50 ohm on, near 1 % of R

* start-up sense
XQ7a st1 nref vdd vdd sky130_fd_pr__pfet_01v8 W=0.55 L=20 ad=0.16 as=0.16 pd=1.68 ps=1.68 $ weak pull-up, gate on nref so it nearly shuts off once running
XQ7b st2 nref st1 vdd sky130_fd_pr__pfet_01v8 W=0.55 L=20 ad=0.16 as=0.16 pd=1.68 ps=1.68
XQ7c st nref st2 vdd sky130_fd_pr__pfet_01v8 W=0.55 L=20 ad=0.16 as=0.16 pd=1.68 ps=1.68
XQ8 st nref vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, so st falls only when nref nears its running level

* start-up injector
XQ9 vdd st nref vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ pushes nref up from vdd while the loop is off

* Hold nref down while vdd ramps. Without this capacitor the pull-up gates couple nref up to about
* 0.5 V at ss_cold, the sensor reads that as running, and start-up stalls for several microseconds.
xcnref nref vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF

* wire loads
cw_nref nref vss 10f $ estimate
cw_pref pref vss 10f $ estimate
cw_nres nres vss 5f $ estimate
cw_ncas ncas vss 5f $ estimate
cw_pcas pcas vss 5f $ estimate
cw_st st vss 5f $ estimate
cw_trim0 trim0 vss 5f $ estimate
cw_trim1 trim1 vss 5f $ estimate
cw_trim2 trim2 vss 5f $ estimate
.ends rufion_ref
