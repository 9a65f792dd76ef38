* rufion_mirrors: wide-swing cascoded PMOS mirror bank with triode-replica vcm generator
.subckt rufion_mirrors nref pref ibk1 ibk2 ibbq ibsf iblead vcm vdd vss

* filter pref
* Every copy takes its gate through an 85 kohm and 4 pF low-pass to vdd. With the copies' gate
* capacitance the node holds about 8 pF, so the reference's noise and ripple above about 250 kHz
* never reach the blocks or vcm. A larger resistor stretched start-up at ss_cold beyond 10 us.
xrpf pref pfilt vss sky130_fd_pr__res_high_po_0p35 l=90 $ about 85 kohm, gates draw no current
xcpf1 pfilt vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF each, the pair holds VSG at high frequency
xcpf2 pfilt vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcpf3 pfilt vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=7 $ 0.4 pF, brings the total to 4 pF

* make the NT-diode voltage
* Leave XMTR without a cascode, so that vnt and vcp are set by pref alone.
* A cascode on vcp here closed a loop with a zero-current state, which a supply ramp at ss_cold settled in.
XMTR vnt pfilt vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ PR unit, 5 uA
XMTD vnt vnt vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half NT at half current, so vnt equals a block's NT diode

* bias the cascodes
* XMBP holds the block copies 74 mV (ss_cold) to 158 mV (ff_hot) above vdsat, but leaves XMBN
* short of 50 mV at both slow corners. Its length trades copy margin against XMBN, so retune it only against the headroom bench.
XMBP vcp vcp vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=4.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ weak diode, VSG of a cascode plus one copy vdsat and margin
XMBN vcp vnt vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ quarter NT, 2.5 uA, low vdsat because vcp sits near 0.2 V at ss_cold

* copy pref to the outputs
* Tie each cascode body to its source in its own n-well. The lower cascode VSG is what leaves XMBN its margin at 1.62 V.
XMK1A sk1 pfilt vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ PR unit
XMK1B sk1 pfilt vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ PR unit
XMK1C ibk1 vcp sk1 sk1 sky130_fd_pr__pfet_01v8 W=40 L=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ wide cascode, low vdsat
XMK2A sk2 pfilt vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ PR unit
XMK2B sk2 pfilt vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ PR unit
XMK2C ibk2 vcp sk2 sk2 sky130_fd_pr__pfet_01v8 W=40 L=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ wide cascode, low vdsat
XMBQA sbq pfilt vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ PR unit
XMBQB sbq pfilt vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ PR unit
XMBQC ibbq vcp sbq sbq sky130_fd_pr__pfet_01v8 W=40 L=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ wide cascode, low vdsat
XMSFA ssf pfilt vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ PR unit
XMSFB ssf pfilt vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ PR unit
XMSFC ibsf vcp ssf ssf sky130_fd_pr__pfet_01v8 W=40 L=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ wide cascode, low vdsat
XMLDA sld pfilt vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ PR unit
XMLDB sld pfilt vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ PR unit
XMLDC iblead vcp sld sld sky130_fd_pr__pfet_01v8 W=40 L=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ wide cascode, low vdsat

* source the vcm current
* Leave the vcm copies without a cascode. At ss_hot vdd - vcm is about 0.45 V and a PR copy alone needs 0.38 V of it.
XMV1 vcm pfilt vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ PR unit
XMV2 vcm pfilt vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ PR unit
XMV3 vcm pfilt vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ PR unit
XMV4 vcm pfilt vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ PR unit

* replicate the input half
* XMVR matches a D unit in size and current, with its body on vss. The body effect (about 57 mV at every corner)
* and the xrq drop lift vr above vdsat of a tail, while XQ1..XQ3 sit just below saturation at 8/9 of their current.
* Together they hold the VDTA tails 54 (tt) to 77 mV (ss_hot) above vdsat, so change xrq only against the headroom bench.
XMVR vcm vcm vr vss sky130_fd_pr__nfet_01v8 W=12 L=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ D unit at 20 uA
XQ1 vq vnt vss vss sky130_fd_pr__nfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ NT unit
XQ2 vq vnt vss vss sky130_fd_pr__nfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ NT unit
XQ3 vq vnt vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ quarter NT
xrq vr vq vss sky130_fd_pr__res_high_po_0p69 l=2 $ about 1.2 kohm

* bypass vcm
XCV1 vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF, with the others 15.5 pF
XCV2 vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCV3 vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCV4 vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCV5 vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCV6 vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCV7 vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCV8 vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCV9 vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=18 $ 1.1 pF

* add wire loads (estimates)
* nref has no load inside, because every bias here is made from pref copies.
cw_nref nref vss 5f $ estimate
cw_pref pref vss 20f $ estimate
cw_pfilt pfilt vss 10f $ estimate
cw_ibk1 ibk1 vss 10f $ estimate
cw_ibk2 ibk2 vss 10f $ estimate
cw_ibbq ibbq vss 10f $ estimate
cw_ibsf ibsf vss 10f $ estimate
cw_iblead iblead vss 10f $ estimate
cw_vcm vcm vss 20f $ estimate
cw_vcp vcp vss 10f $ estimate
cw_vnt vnt vss 10f $ estimate
cw_vr vr vss 5f $ estimate
cw_sk1 sk1 vss 2f $ estimate
cw_sk2 sk2 vss 2f $ estimate
cw_sbq sbq vss 2f $ estimate
cw_ssf ssf vss 2f $ estimate
cw_sld sld vss 2f $ estimate
.ends
