* rufion: shadow bandpass with Q-improvement, three VDTAs, constant-gm bias and follower
.subckt rufion in out trim0 trim1 trim2 vdd vss

* bias
xref trim0 trim1 trim2 nref pref vdd vss rufion_ref
xmir nref pref ibk1 ibk2 ibbq ibsf iblead vcm vdd vss rufion_mirrors

* input coupling
* Cc is large against VDTA II's gate capacitance, which is nonlinear and would otherwise add second harmonic.
xcc1 in inac sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ Cc, six of 1.85 pF, against about 2 pF of VDTA II's gates
xcc2 in inac sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc3 in inac sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc4 in inac sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc5 in inac sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc6 in inac sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrb1 inac vcm vss sky130_fd_pr__res_high_po_0p35 l=250 $ Rb 250 kohm, Rb Cc near 2.8 us so that inac reaches vcm soon after start-up

* VDTA II, e = k2 (inac - fb)
xk2 inac fb e e vcm ibk2 vdd vss rufion_vdta_k2
xce e vss sky130_fd_pr__cap_mim_m3_1 w=28.3 l=28.3 $ Ce 1.6 pF, X- loop margin of VDTA II

* VDTA III, biquad
xbq e lp bp bp lp vcm ibbq vdd vss rufion_vdta_bq
xc1a bp bpc sky130_fd_pr__cap_mim_m3_1 w=28.6 l=28.6 $ C1, seven of 1.68 pF, sets fc with gm5, sized with power at 5.0 MHz against noise
xc1b bp bpc sky130_fd_pr__cap_mim_m3_1 w=28.6 l=28.6
xc1c bp bpc sky130_fd_pr__cap_mim_m3_1 w=28.6 l=28.6
xc1d bp bpc sky130_fd_pr__cap_mim_m3_1 w=28.6 l=28.6
xc1e bp bpc sky130_fd_pr__cap_mim_m3_1 w=28.6 l=28.6
xc1f bp bpc sky130_fd_pr__cap_mim_m3_1 w=28.6 l=28.6
xc1g bp bpc sky130_fd_pr__cap_mim_m3_1 w=28.6 l=28.6
xc2a lp lpc sky130_fd_pr__cap_mim_m3_1 w=28.6 l=28.6 $ C2, equal to C1
xc2b lp lpc sky130_fd_pr__cap_mim_m3_1 w=28.6 l=28.6
xc2c lp lpc sky130_fd_pr__cap_mim_m3_1 w=28.6 l=28.6
xc2d lp lpc sky130_fd_pr__cap_mim_m3_1 w=28.6 l=28.6
xc2e lp lpc sky130_fd_pr__cap_mim_m3_1 w=28.6 l=28.6
xc2f lp lpc sky130_fd_pr__cap_mim_m3_1 w=28.6 l=28.6
xc2g lp lpc sky130_fd_pr__cap_mim_m3_1 w=28.6 l=28.6

* Q leads
* A triode nfet at the grounded end of C1 and of C2 puts a zero at gds/C that cancels the units'
* excess phase. Its gate comes from a D-density diode, so gds stays a fixed multiple of gm after trimming.
XMLEAD iblead iblead vss vss sky130_fd_pr__nfet_01v8 W=48 L=4 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ four D at ib, the input pair's density
XQL1 bpc iblead vss vss sky130_fd_pr__nfet_01v8 W=186.5 L=2 ad=54.085 as=54.085 pd=373.58 ps=373.58 $ width centres Q on the extracted VDTAs, a narrower lead lowers Q by about 0.01 per um
XQL2 lpc iblead vss vss sky130_fd_pr__nfet_01v8 W=186.5 L=2 ad=54.085 as=54.085 pd=373.58 ps=373.58 $ equal lead, keeps C1 and C2 alike

* VDTA I, fb = k1 (lp - bp)
xk1 lp bp fb fb vcm ibk1 vdd vss rufion_vdta_k1
xcf fb vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ Cf 0.8 pF, X- loop margin of VDTA I

* output
xbuf bp out ibsf vdd vss rufion_buffer

* wire loads (estimates)
cw_inac inac vss 20f $ estimate
cw_e e vss 20f $ estimate
cw_bp bp vss 40f $ estimate
cw_lp lp vss 40f $ estimate
cw_bpc bpc vss 20f $ estimate
cw_lpc lpc vss 20f $ estimate
cw_fb fb vss 20f $ estimate
cw_vcm vcm vss 40f $ estimate
cw_nref nref vss 10f $ estimate
cw_pref pref vss 10f $ estimate
cw_ibk1 ibk1 vss 10f $ estimate
cw_ibk2 ibk2 vss 10f $ estimate
cw_ibbq ibbq vss 10f $ estimate
cw_ibsf ibsf vss 10f $ estimate
cw_iblead iblead vss 10f $ estimate
.ends
