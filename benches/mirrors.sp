Rufion mirror bank, output current and vcm from an ideal reference

.param hold=0.8

* supply and reference diode
vsupply vdd 0 dc {vdd}
xdiode pref pref vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
iref pref 0 dc 5u

* outputs held at a block's NT-diode level
vk1 ibk1 0 dc {hold}
vk2 ibk2 0 dc {hold}
vbq ibbq 0 dc {hold}
vsf ibsf 0 dc {hold}
vld iblead 0 dc {hold}
xdut nref pref ibk1 ibk2 ibbq ibsf iblead vcm vdd 0 rufion_mirrors
rnref nref 0 1meg

.control
set num_threads=1
op
let ibk1_ua = 1e6 * i(vk1)
let ibk2_ua = 1e6 * i(vk2)
let ibbq_ua = 1e6 * i(vbq)
let ibsf_ua = 1e6 * i(vsf)
let iblead_ua = 1e6 * i(vld)
let vcm_v = v(vcm)
echo "ibk1_ua = $&ibk1_ua"
echo "ibk2_ua = $&ibk2_ua"
echo "ibbq_ua = $&ibbq_ua"
echo "ibsf_ua = $&ibsf_ua"
echo "iblead_ua = $&iblead_ua"
echo "vcm_v = $&vcm_v"
.endc
.end
