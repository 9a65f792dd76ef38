* rufion: shadow bandpass with Q-improvement, three VDTAs, constant-gm bias and follower
.subckt rufion in out trim0 trim1 trim2 vdd vss

* bias
xref trim0 trim1 trim2 nref pref vdd vss rufion_ref
xmir nref pref ibk1 ibk2 ibbq ibsf vcm vdd vss rufion_mirrors

* input coupling
xcc in inac sky130_fd_pr__cap_mim_m3_1 w=44.7 l=44.7 $ 4 pF, high-pass corner near 40 kHz with Rb
xrb1 inac rb1 vss sky130_fd_pr__res_high_po_0p35 l=250 $ Rb, four segments of 250 kohm to vcm
xrb2 rb1 rb2 vss sky130_fd_pr__res_high_po_0p35 l=250
xrb3 rb2 rb3 vss sky130_fd_pr__res_high_po_0p35 l=250
xrb4 rb3 vcm vss sky130_fd_pr__res_high_po_0p35 l=250

* VDTA II, e = k2 (inac - fb)
xk2 inac fb e e vcm ibk2 vdd vss rufion_vdta_k2
xce e vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ Ce 0.8 pF, about 62 degrees on the VDTA II X- loop

* VDTA III, biquad
xbq e lp bp bp lp vcm ibbq vdd vss rufion_vdta_bq
xrq1 bp bpc vss sky130_fd_pr__res_high_po_5p73 l=7.5 $ lead on C1, cancels the units' excess phase
xc1 bpc vss sky130_fd_pr__cap_mim_m3_1 w=54.8 l=54.8 $ C1 6 pF, sets fc with gm5
xrq2 lp lpc vss sky130_fd_pr__res_high_po_5p73 l=7.5 $ equal lead on C2, keeps C1 and C2 alike
xc2 lpc vss sky130_fd_pr__cap_mim_m3_1 w=54.8 l=54.8 $ C2 6 pF, equal to C1

* VDTA I, fb = k1 (lp - bp)
xk1 lp bp fb fb vcm ibk1 vdd vss rufion_vdta_k1
xcf fb vss sky130_fd_pr__cap_mim_m3_1 w=28.3 l=28.3 $ Cf 1.6 pF, about 60 degrees on the VDTA I X- loop

* output
xbuf bp out ibsf vdd vss rufion_buffer

* wire loads (estimates)
cw_inac inac vss 20f $ estimate
cw_e e vss 20f $ estimate
cw_bp bp vss 30f $ estimate
cw_lp lp vss 30f $ estimate
cw_fb fb vss 20f $ estimate
cw_vcm vcm vss 40f $ estimate
cw_nref nref vss 10f $ estimate
cw_pref pref vss 10f $ estimate
cw_ibk1 ibk1 vss 10f $ estimate
cw_ibk2 ibk2 vss 10f $ estimate
cw_ibbq ibbq vss 10f $ estimate
cw_ibsf ibsf vss 10f $ estimate
.ends
