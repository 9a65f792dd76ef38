* rufion_buffer: NMOS source follower with an RC-filtered NT sink
.subckt rufion_buffer in out ib vdd vss

* sink bias
XMB ib ib vss vss sky130_fd_pr__nfet_01v8 W=16 L=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ two NT units at 10 uA from the mirror bank, low vdsat for the sink

* filter the sink gate
* The sink gate noise is filtered to 400 kHz to keep it out of the 1 to 10 MHz band.
xrg ib gate vss sky130_fd_pr__res_high_po_0p35 l=215 $ about 200 kohm
xcg gate vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ 2 pF

* follower
XMF vdd in out out sky130_fd_pr__nfet_01v8 W=20 L=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ wide and short for gm near 1 mS; body on the source in an isolated p-well, so no body-effect gain loss
XMS out gate vss vss sky130_fd_pr__nfet_01v8 W=32 L=2 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ four NT units at half density, 20 uA for the follower gm, at a vdsat that the lower vcm leaves room for

* wire loads (estimates)
cw_in in vss 10f $ estimate
cw_out out vss 15f $ estimate
cw_ib ib vss 5f $ estimate
cw_gate gate vss 5f $ estimate
* XMF's p-well to deep n-well junction, estimated for a well 1.5 um past the device (94 um2, 54 um of edge)
* at about 0.6 V of reverse bias, from the kit's pw2dn junction coefficients
* Tie the deep n-well to in, not vdd, because 40 fF from vdd straight onto out limited the rejection
* to 32.7 dB at 20 MHz. On in the junction is bootstrapped by the follower and stays reverse-biased by VGS.
cw_pwell_xmf out in 50f $ estimate
* deep n-well and its ring to the substrate, estimated for about 200 um2 and 60 um of edge
cw_dnw_xmf in vss 60f $ estimate
.ends
