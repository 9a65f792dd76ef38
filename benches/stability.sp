Rufion X- loop stability of the three VDTAs, each alone on its real z load
.include ../spice/rufion.sp

* Ce of 1.6 pF and Cf of 0.8 pF, sides in um
.param ce_side=28.3 cf_side=20

* supply
vsupply vdd 0 dc {vdd}

* trim drive, set by the trim search
rt0h trim0 vdd 1e9
rt0l trim0 0 1
rt1h trim1 vdd 1e9
rt1l trim1 0 1
rt2h trim2 vdd 1e9
rt2l trim2 0 1

* whole filter for the trim search only
vsig src 0 dc 0.9 ac 1
rsrc src in 1k
xdut in out trim0 trim1 trim2 vdd 0 rufion
cload out 0 2p

* bias for the k2 loop
xref2 trim0 trim1 trim2 nref2 pref2 vdd 0 rufion_ref
xmir2 nref2 pref2 ibs2 ibk2 ibq2 ibb2 ibd2 vcm2 vdd 0 rufion_mirrors
* Sink every spare mirror output in a buffer, because an open copy would pull its cascode into triode.
xdiode2 ibd2 ibd2 0 0 sky130_fd_pr__nfet_01v8 W=6 L=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
xsink2 vcm2 sink2 ibs2 vdd 0 rufion_buffer
xsinkb2 vcm2 sinkb2 ibb2 vdd 0 rufion_buffer

* k2 loop: e loaded by Ce and the vp input of VDTA III
xk2 vcm2 vcm2 e xne vcm2 ibk2 vdd 0 rufion_vdta_k2
vinjk2 xne e dc 0 ac 0
iinjk2 0 e dc 0 ac 0
xce e 0 sky130_fd_pr__cap_mim_m3_1 w={ce_side} l={ce_side}
xloadk2 e vcm2 bpl2 bpl2 vcm2 vcm2 ibq2 vdd 0 rufion_vdta_bq

* bias for the k1 loop
xref1 trim0 trim1 trim2 nref1 pref1 vdd 0 rufion_ref
xmir1 nref1 pref1 ibk1 ibl1 ibs1 ibb1 ibd1 vcm1 vdd 0 rufion_mirrors
xdiode1 ibd1 ibd1 0 0 sky130_fd_pr__nfet_01v8 W=6 L=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
xsink1 vcm1 sink1 ibs1 vdd 0 rufion_buffer
xsinkb1 vcm1 sinkb1 ibb1 vdd 0 rufion_buffer

* k1 loop: fb loaded by Cf and the vn input of VDTA II
xk1 vcm1 vcm1 fb xnf vcm1 ibk1 vdd 0 rufion_vdta_k1
vinjk1 xnf fb dc 0 ac 0
iinjk1 0 fb dc 0 ac 0
xcf fb 0 sky130_fd_pr__cap_mim_m3_1 w={cf_side} l={cf_side}
xloadk1 vcm1 fb el1 el1 vcm1 ibl1 vdd 0 rufion_vdta_k2

* bias for the biquad loop
xref3 trim0 trim1 trim2 nref3 pref3 vdd 0 rufion_ref
xmir3 nref3 pref3 ibl3 ibs3 ibq3 ibb3 ibd3 vcm3 vdd 0 rufion_mirrors
* lead gate diode and lead as XMLEAD and XQL1 of the top level
xdiode3 ibd3 ibd3 0 0 sky130_fd_pr__nfet_01v8 W=48 L=4 ad=13.92 as=13.92 pd=96.58 ps=96.58
xsink3 vcm3 sink3 ibs3 vdd 0 rufion_buffer

* biquad loop: bp loaded by C1 with its triode lead, the vn input of VDTA I and the buffer
* Hold xp on vcm, because lp closes the Q-enhancement loop, whose phase margin means nothing here.
xbq vcm3 vcm3 bp xnb xpb vcm3 ibq3 vdd 0 rufion_vdta_bq
vholdxp xpb vcm3 dc 0
vinjbq xnb bp dc 0 ac 0
iinjbq 0 bp dc 0 ac 0
xc1a bp bpc sky130_fd_pr__cap_mim_m3_1 w=28.6 l=28.6
xc1b bp bpc sky130_fd_pr__cap_mim_m3_1 w=28.6 l=28.6
xc1c bp bpc sky130_fd_pr__cap_mim_m3_1 w=28.6 l=28.6
xc1d bp bpc sky130_fd_pr__cap_mim_m3_1 w=28.6 l=28.6
xc1e bp bpc sky130_fd_pr__cap_mim_m3_1 w=28.6 l=28.6
xc1f bp bpc sky130_fd_pr__cap_mim_m3_1 w=28.6 l=28.6
xc1g bp bpc sky130_fd_pr__cap_mim_m3_1 w=28.6 l=28.6
xq1 bpc ibd3 0 0 sky130_fd_pr__nfet_01v8 W=186.5 L=2 ad=54.085 as=54.085 pd=373.58 ps=373.58
xloadbq vcm3 bp fbl3 fbl3 vcm3 ibl3 vdd 0 rufion_vdta_k1
xbuf bp out3 ibb3 vdd 0 rufion_buffer
cload3 out3 0 2p

.include trim_search.inc

.control
set num_threads=1

* series voltage injection
alter vsig ac=0
alter vinjk1 ac=1
alter vinjk2 ac=1
alter vinjbq ac=1
ac dec 40 10k 5g
let tvk1 = -v(xnf) / v(fb)
let tvk2 = -v(xne) / v(e)
let tvbq = -v(xnb) / v(bp)
set vplot = $curplot

* shunt current injection
alter vinjk1 ac=0
alter vinjk2 ac=0
alter vinjbq ac=0
alter iinjk1 ac=1
alter iinjk2 ac=1
alter iinjbq ac=1
ac dec 40 10k 5g
let tik1 = -i(vinjk1) / (i(vinjk1) + 1)
let tik2 = -i(vinjk2) / (i(vinjk2) + 1)
let tibq = -i(vinjbq) / (i(vinjbq) + 1)

* combine both injections
let tk1 = ({$vplot}.tvk1 * tik1 - 1) / ({$vplot}.tvk1 + tik1 + 2)
let tk2 = ({$vplot}.tvk2 * tik2 - 1) / ({$vplot}.tvk2 + tik2 + 2)
let tbq = ({$vplot}.tvbq * tibq - 1) / ({$vplot}.tvbq + tibq + 2)
let magk1 = mag(tk1)
let magk2 = mag(tk2)
let magbq = mag(tbq)
let phk1 = 180 / pi * cph(tk1)
let phk2 = 180 / pi * cph(tk2)
let phbq = 180 / pi * cph(tbq)

* read the unity-gain points
meas ac fu_k1 when magk1=1 fall=1
meas ac fu_k2 when magk2=1 fall=1
meas ac fu_bq when magbq=1 fall=1
meas ac ph_k1 find phk1 when magk1=1 fall=1
meas ac ph_k2 find phk2 when magk2=1 fall=1
meas ac ph_bq find phbq when magbq=1 fall=1

* report margins
let pm_k1 = 180 + ph_k1
let pm_k2 = 180 + ph_k2
let pm_bq = 180 + ph_bq
let pm_min = min(pm_k1, min(pm_k2, pm_bq))
let ugf_k1_mhz = fu_k1 / 1e6
let ugf_k2_mhz = fu_k2 / 1e6
let ugf_bq_mhz = fu_bq / 1e6
echo "pm_k1 = $&pm_k1"
echo "pm_k2 = $&pm_k2"
echo "pm_bq = $&pm_bq"
echo "phase_margin_deg = $&pm_min"
echo "ugf_k1_mhz = $&ugf_k1_mhz"
echo "ugf_k2_mhz = $&ugf_k2_mhz"
echo "ugf_bq_mhz = $&ugf_bq_mhz"
.endc
.end
