* rufion_ref: cascoded beta-multiplier constant-gm reference with level-shifted PMOS diode, start-up and 3-bit trim
.subckt rufion_ref trim0 trim1 trim2 nref pref vdd vss

* M1 diode through its cascode
* Run M1 at the input pair's density, a quarter of ib per D unit, so that fc keeps tracking gm over the trim.
* M1 takes a whole ib, because at half of ib pref slewed the mirror bank's filter too slowly and
* start-up at ss_cold took 11.2 us.
XM1a n1d nref vss vss sky130_fd_pr__nfet_01v8 W=12 L=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ D unit, four at ib
XM1b n1d nref vss vss sky130_fd_pr__nfet_01v8 W=12 L=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ D unit
XM1c n1d nref vss vss sky130_fd_pr__nfet_01v8 W=12 L=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ D unit
XM1d n1d nref vss vss sky130_fd_pr__nfet_01v8 W=12 L=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ D unit
XMC1 nref ncas_n n1d vss sky130_fd_pr__nfet_01v8 W=24 L=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ same device and current as XMC2, so M1 and M2 see the same drain voltage

* M2, K = 4, and its cascode
XM2a n2d nref nres vss sky130_fd_pr__nfet_01v8 W=12 L=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ D unit
XM2b n2d nref nres vss sky130_fd_pr__nfet_01v8 W=12 L=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ D unit
XM2c n2d nref nres vss sky130_fd_pr__nfet_01v8 W=12 L=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ D unit
XM2d n2d nref nres vss sky130_fd_pr__nfet_01v8 W=12 L=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ D unit
XM2e n2d nref nres vss sky130_fd_pr__nfet_01v8 W=12 L=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ D unit
XM2f n2d nref nres vss sky130_fd_pr__nfet_01v8 W=12 L=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ D unit
XM2g n2d nref nres vss sky130_fd_pr__nfet_01v8 W=12 L=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ D unit
XM2h n2d nref nres vss sky130_fd_pr__nfet_01v8 W=12 L=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ D unit
XM2i n2d nref nres vss sky130_fd_pr__nfet_01v8 W=12 L=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ D unit
XM2j n2d nref nres vss sky130_fd_pr__nfet_01v8 W=12 L=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ D unit
XM2k n2d nref nres vss sky130_fd_pr__nfet_01v8 W=12 L=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ D unit
XM2l n2d nref nres vss sky130_fd_pr__nfet_01v8 W=12 L=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ D unit
XM2m n2d nref nres vss sky130_fd_pr__nfet_01v8 W=12 L=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ D unit
XM2n n2d nref nres vss sky130_fd_pr__nfet_01v8 W=12 L=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ D unit
XM2o n2d nref nres vss sky130_fd_pr__nfet_01v8 W=12 L=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ D unit
XM2p n2d nref nres vss sky130_fd_pr__nfet_01v8 W=12 L=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ D unit
XMC2 nx ncas_n n2d vss sky130_fd_pr__nfet_01v8 W=24 L=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ wide for a low vdsat, takes the swing of nx with vdd

* PMOS diode, level-shifted
* XM3 is a diode whose drain sits one XM8 VGS above its gate, which leaves XMC2 room to saturate at 1.62 V.
* XM8 carries the sink current of XM7 into pref, and its body is tied to pref in an isolated p-well so the shift does not move with vdd.
XM3a nx pref vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ PR unit
XM3b nx pref vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ PR unit
XM8 nx nx pref pref sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ level shift, 0.4 to 0.6 V over corners
xrs1 nx rs1 vss sky130_fd_pr__res_high_po_0p35 l=324 $ 900 kohm in all beside XM8, defines the shift before XM8 conducts
xrs2 rs1 rs2 vss sky130_fd_pr__res_high_po_0p35 l=324
xrs3 rs2 pref vss sky130_fd_pr__res_high_po_0p35 l=324
XM7 pref nref vss vss sky130_fd_pr__nfet_01v8 W=2.5 L=4 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ about 3 % of I, so its drain, which follows vdd, barely moves the mirror ratio, and it slews pref after start-up

* PMOS mirror into M1
XM4a ncas pref vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ PR unit
XM4b ncas pref vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ PR unit

* PMOS cascode on the M1 branch
* The gate on pref holds XM4's VSD at VSG(XM3) less VSG(XM5), which does not move with vdd.
XM5a nref pref ncas ncas sky130_fd_pr__pfet_01v8 W=40 L=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ wide and short, body on source, for a low VSG
XM5b nref pref ncas ncas sky130_fd_pr__pfet_01v8 W=40 L=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ wide and short, body on source, for a low VSG

* NMOS cascode bias
XM9 ncas_n pref vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ PR unit, I/4
XM10 ncas_n ncas_n vss vss sky130_fd_pr__nfet_01v8 W=1.6 L=4 ad=0.46 as=0.46 pd=3.78 ps=3.78 $ narrow diode, VGS of a cascode plus M1's drain margin
* Hold the cascodes on while the PMOS side is still off. Without this the loop can stall at ss_cold
* with nref near 0.55 V, because the cascode gates then depend on the very current that is missing.
xrc1 vdd rc1 vss sky130_fd_pr__res_high_po_0p35 l=380 $ 1.4 Mohm in all, about 0.5 uA at tt
xrc2 rc1 rc2 vss sky130_fd_pr__res_high_po_0p35 l=380
xrc3 rc2 rc3 vss sky130_fd_pr__res_high_po_0p35 l=380
xrc4 rc3 ncas_n vss sky130_fd_pr__res_high_po_0p35 l=380

* trim resistor
* Build every part from whole copies of one segment. Each res_high_po instance carries a fixed
* head at its contacts, so segments of unequal length would step unevenly in R.
xrm1a nres rm1 vss sky130_fd_pr__res_high_po_1p41 l=3.5 $ unit of two segments in parallel, about 0.5 kohm at tt, fixed part is five units
xrm1b nres rm1 vss sky130_fd_pr__res_high_po_1p41 l=3.5
xrm2a rm1 rm2 vss sky130_fd_pr__res_high_po_1p41 l=3.5
xrm2b rm1 rm2 vss sky130_fd_pr__res_high_po_1p41 l=3.5
xrm3a rm2 rm3 vss sky130_fd_pr__res_high_po_1p41 l=3.5
xrm3b rm2 rm3 vss sky130_fd_pr__res_high_po_1p41 l=3.5
xrm4a rm3 rm4 vss sky130_fd_pr__res_high_po_1p41 l=3.5
xrm4b rm3 rm4 vss sky130_fd_pr__res_high_po_1p41 l=3.5
xrm5a rm4 n3 vss sky130_fd_pr__res_high_po_1p41 l=3.5 $ eight units on code 4 give about 14 uA at tt
xrm5b rm4 n3 vss sky130_fd_pr__res_high_po_1p41 l=3.5
xr2aa n3 r2a vss sky130_fd_pr__res_high_po_1p41 l=3.5 $ bit 2, four units
xr2ab n3 r2a vss sky130_fd_pr__res_high_po_1p41 l=3.5
xr2ba r2a r2b vss sky130_fd_pr__res_high_po_1p41 l=3.5
xr2bb r2a r2b vss sky130_fd_pr__res_high_po_1p41 l=3.5
xr2ca r2b r2c vss sky130_fd_pr__res_high_po_1p41 l=3.5
xr2cb r2b r2c vss sky130_fd_pr__res_high_po_1p41 l=3.5
xr2da r2c n2 vss sky130_fd_pr__res_high_po_1p41 l=3.5
xr2db r2c n2 vss sky130_fd_pr__res_high_po_1p41 l=3.5
xr1aa n2 r1a vss sky130_fd_pr__res_high_po_1p41 l=3.5 $ bit 1, two units
xr1ab n2 r1a vss sky130_fd_pr__res_high_po_1p41 l=3.5
xr1ba r1a n1 vss sky130_fd_pr__res_high_po_1p41 l=3.5
xr1bb r1a n1 vss sky130_fd_pr__res_high_po_1p41 l=3.5
xr0a n1 vss vss sky130_fd_pr__res_high_po_1p41 l=3.5 $ bit 0, one unit
xr0b n1 vss vss sky130_fd_pr__res_high_po_1p41 l=3.5
* Five fixed units leave tt on code 4, ss on 6 and ff on 2, and hold code 7 near 2.6 times the code 4 current.

* trim switches
* The on resistance moves with the gate drive, which is vdd, so each switch is kept near 1 % of one unit.
XQ2 n3 trim2 n2 vss sky130_fd_pr__nfet_01v8 W=80 L=0.15 nf=4 ad=23.2 as=23.2 pd=168 ps=168 $ about 6 ohm on
XQ1 n2 trim1 n1 vss sky130_fd_pr__nfet_01v8 W=80 L=0.15 nf=4 ad=23.2 as=23.2 pd=168 ps=168 $ about 6 ohm on
XQ0 n1 trim0 vss vss sky130_fd_pr__nfet_01v8 W=80 L=0.15 nf=4 ad=23.2 as=23.2 pd=168 ps=168 $ about 6 ohm on

* start-up sense
* st is high until a copy of M1's current beats a fixed weak pull-up. Sensing current and not the
* level of nref keeps the injectors on through a low-current state in which nref sits near 0.5 V.
XQ7a st1 vss vdd vdd sky130_fd_pr__pfet_01v8 W=0.55 L=20 ad=0.16 as=0.16 pd=1.68 ps=1.68 $ weak pull-up, 0.12 uA (ss_cold) to 0.34 uA (ff_hot)
XQ7b st2 vss st1 vdd sky130_fd_pr__pfet_01v8 W=0.55 L=20 ad=0.16 as=0.16 pd=1.68 ps=1.68
XQ7c st vss st2 vdd sky130_fd_pr__pfet_01v8 W=0.55 L=20 ad=0.16 as=0.16 pd=1.68 ps=1.68
XQ8 st nref vss vss sky130_fd_pr__nfet_01v8 W=6 L=4 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 1/8 copy of M1, trips at 15 to 20 % of the running current on code 0

* start-up injectors
XQ9 vdd st nref vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ pushes nref up from vdd while the loop is off
XQ10 pref st vss vss sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls pref down, which XM7 alone does too slowly against the mirror filter

* Hold nref down while vdd ramps, so that the loop starts from the injectors. With an earlier sensor
* whose pull-up gates sat on nref, coupling raised nref to about 0.5 V at ss_cold and start-up stalled.
xcnref nref vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF

* wire loads
cw_nref nref vss 10f $ estimate
cw_pref pref vss 10f $ estimate
cw_nx nx vss 5f $ estimate
cw_n1d n1d vss 5f $ estimate
cw_n2d n2d vss 5f $ estimate
cw_ncas_n ncas_n vss 5f $ estimate
cw_nres nres vss 5f $ estimate
cw_ncas ncas vss 5f $ estimate
cw_st st vss 5f $ estimate
cw_trim0 trim0 vss 5f $ estimate
cw_trim1 trim1 vss 5f $ estimate
cw_trim2 trim2 vss 5f $ estimate
* XM8's p-well to deep n-well junction, estimated for a well 1.5 um past the device (18 um2, 17 um of edge)
cw_pwell_xm8 pref vdd 14f $ estimate
.ends rufion_ref
