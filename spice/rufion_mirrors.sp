* rufion_mirrors: wide-swing cascoded PMOS mirror bank with a filtered triode-replica vcm generator
* Drawn, so the wire-load estimates are left out and the extraction carries the real capacitance.
.subckt rufion_mirrors nref pref ibk1 ibk2 ibbq ibsf iblead vcm vdd vss

* filter pref
* Every copy takes its gate through a 40 kohm low-pass to vdd. With the copies' gates the node holds
* about 20 pF, so the reference's noise above about 200 kHz never reaches the blocks or vcm.
* A larger resistor or more capacitance stretched start-up at ss_cold beyond 10 us.
xrpf pref pfilt vss sky130_fd_pr__res_high_po_0p35 l=42 $ about 40 kohm, gates draw no current
xcpf1 pfilt vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF, holds VSG at high frequency

* make the NT-diode voltage
* Leave XMTR without a cascode. A cascode on vcp here stalled start-up at ss_cold.
XMTR vnt pfilt vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ PR unit, 5 uA
XMTD vnt vnt vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half NT at half current, so vnt equals a block's NT diode

* filter the replica gates
* XMTD's channel noise reached vcm through the triode replica and was 8 % of the output noise power at ff_hot.
* Keep the corner above 1 MHz, because vnt's supply ripple partly cancels that of the vcm copies at
* 100 kHz, and a 450 kHz corner cost 2 dB of supply rejection at ss_hot.
xrnt vnt vntf vss sky130_fd_pr__res_high_po_0p35 l=65 $ about 60 kohm, the gates draw no current
xcnt vntf vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF, corner near 1.5 MHz

* bias the cascodes
* Sink XMBP's current with a device at a quarter of NT density, so that XMBN keeps its margin at
* ss_hot where vcp falls to about 0.3 V. XMBP's length trades copy margin at ss_cold against XMBN at ss_hot.
XMWR vnw pfilt vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ PR unit, 5 uA
XMWD vnw vnw vss vss sky130_fd_pr__nfet_01v8 W=16 L=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ four NT units wide at 5 uA, low vdsat for XMBN
XMBP vcp vcp vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=7 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ weak diode, VSG of a cascode plus one copy vdsat and margin
XMBN vcp vnw vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ quarter of XMWD, 1.25 uA

* copy pref to the outputs
* Tie each cascode body to its source in its own n-well, to keep the cascode VSG low at 1.62 V.
XMK1A sk1 pfilt vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ PR unit
XMK1B sk1 pfilt vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ PR unit
XMK1C ibk1 vcp sk1 sk1 sky130_fd_pr__pfet_01v8 W=80 L=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ wide cascode, low VSG leaves room for XMBN
XMK2A sk2 pfilt vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ PR unit
XMK2B sk2 pfilt vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ PR unit
XMK2C ibk2 vcp sk2 sk2 sky130_fd_pr__pfet_01v8 W=80 L=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ wide cascode, low VSG leaves room for XMBN
XMBQA sbq pfilt vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ PR unit
XMBQB sbq pfilt vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ PR unit
XMBQC ibbq vcp sbq sbq sky130_fd_pr__pfet_01v8 W=80 L=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ wide cascode, low VSG leaves room for XMBN
XMSFA ssf pfilt vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ PR unit
XMSFB ssf pfilt vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ PR unit
XMSFC ibsf vcp ssf ssf sky130_fd_pr__pfet_01v8 W=80 L=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ wide cascode, low VSG leaves room for XMBN
XMLDA sld pfilt vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ PR unit
XMLDB sld pfilt vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ PR unit
XMLDC iblead vcp sld sld sky130_fd_pr__pfet_01v8 W=80 L=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ wide cascode, low VSG leaves room for XMBN

* source the vcm replica current
XMV1 vref pfilt vdd vdd sky130_fd_pr__pfet_01v8 W=40 L=7.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ near twice the PR length for half the output conductance, shortened to carry a PR current
XMV2 vref pfilt vdd vdd sky130_fd_pr__pfet_01v8 W=40 L=7.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ near twice the PR length for half the output conductance, shortened to carry a PR current
XMV3 vref pfilt vdd vdd sky130_fd_pr__pfet_01v8 W=40 L=7.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ near twice the PR length for half the output conductance, shortened to carry a PR current
XMV4 vref pfilt vdd vdd sky130_fd_pr__pfet_01v8 W=40 L=7.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ near twice the PR length for half the output conductance, shortened to carry a PR current

* replicate the input half
* XMVR is four D units at 20 uA, twice the input pair's density, with its body on vss. Its extra VGS
* over the pair follows the pair's overdrive and sets the tail margin. At 4/3 of the pair's density the
* flat VGS of the low-density pair left the tails 18 to 29 mV.
* XQ1..XQ3 are 17/16 of a tail unit run at 10 uA per unit, in triode just below saturation.
* A resistor in place of the width step followed R and the bias current and gave ss_hot 25 mV more than tt.
XMVR1 vref vref vr vss sky130_fd_pr__nfet_01v8 W=12 L=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ D unit, four at 20 uA
XMVR2 vref vref vr vss sky130_fd_pr__nfet_01v8 W=12 L=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ D unit, four at 20 uA
XMVR3 vref vref vr vss sky130_fd_pr__nfet_01v8 W=12 L=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ D unit, four at 20 uA
XMVR4 vref vref vr vss sky130_fd_pr__nfet_01v8 W=12 L=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ D unit, four at 20 uA
XQ1 vr vntf vss vss sky130_fd_pr__nfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ NT unit
XQ2 vr vntf vss vss sky130_fd_pr__nfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ NT unit
XQ3 vr vntf vss vss sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ eighth NT, sets how close to saturation

* filter vcm
* The replica follows the reference current, whose own supply ripple near 3 %/V at ss_hot gave
* vdd to vcm about -42 dB even with an ideal source. With the bypass below the corner is near 4 kHz.
* No DC current flows in the filter, because vcm only meets gates and the AC-coupled Rb.
xrv1 vref rv1 vss sky130_fd_pr__res_high_po_0p35 l=350 $ about 330 kohm
xrv2 rv1 rv2 vss sky130_fd_pr__res_high_po_0p35 l=350
xrv3 rv2 vcm vss sky130_fd_pr__res_high_po_0p35 l=350

* bypass the filter at start-up
* A slow ramp on tm holds the switches on until 18 to 30 us into a 2 us supply ramp, so vcm
* settles as fast as the replica. The gates end at the rails, so the switches add no supply path.
XQSP vref st vcm vref sky130_fd_pr__pfet_01v8 W=20 L=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ conducts near vcm at 1.62 V
XQSN vref sb vcm vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ conducts while vref is still low
XQTM tm pfilt vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ about 60 nA into tm at tt
xctm1 tm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 3.6 pF with xctm2
xctm2 tm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XQTP sb pfilt vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak pull-up, the only standing current
XQTN sb tm vss vss sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XQTQ st pfilt vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak pull-up
XQTS st sb vss vss sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bypass vcm
XCV1 vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF, seventeen give 31 pF
XCV2 vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCV3 vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCV4 vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCV5 vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCV6 vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCV7 vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCV8 vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCV9 vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCV10 vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCV11 vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCV12 vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCV13 vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCV14 vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCV15 vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCV16 vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCV17 vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* add gate capacitance under the MIMs
* The X units' vcm gates couple about 130 fF from fold nodes that follow vdd, so vcm needs more
* than the MIMs give in their area. These sit under the MIMs, in inversion above 0.8 V.
XCVN1 vss vcm vss vss sky130_fd_pr__nfet_01v8 W=30 L=20 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ about 5 pF of gate
XCVN2 vss vcm vss vss sky130_fd_pr__nfet_01v8 W=30 L=20 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ about 5 pF of gate
XCVN3 vss vcm vss vss sky130_fd_pr__nfet_01v8 W=30 L=20 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ about 5 pF of gate
XCVN4 vss vcm vss vss sky130_fd_pr__nfet_01v8 W=30 L=20 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ about 5 pF of gate
.ends
