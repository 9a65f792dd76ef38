Rufion loop product k1 k2 gm5/gm6 at the centre frequency
.include ../spice/rufion.sp

* supply
vsupply vdd 0 dc {vdd}

* trim drive, set by the trim search
rt0h trim0 vdd 1e9
rt0l trim0 0 1
rt1h trim1 vdd 1e9
rt1l trim1 0 1
rt2h trim2 vdd 1e9
rt2l trim2 0 1

* whole filter, k1 and k2 read in circuit
vsig src 0 dc 0.9 ac 1
rsrc src in 1k
xdut in out trim0 trim1 trim2 vdd 0 rufion
cload out 0 2p

* second bias chain on the same trim code for a VDTA III copy
xref2 trim0 trim1 trim2 nref2 pref2 vdd 0 rufion_ref
xmir2 nref2 pref2 ibl1 ibl2 ibq ibl4 ibl5 vcm2 vdd 0 rufion_mirrors
xload5 ibl5 ibl5 0 0 sky130_fd_pr__nfet_01v8 W=6 L=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
xload1 vcm2 outl1 ibl1 vdd 0 rufion_buffer
xload2 vcm2 outl2 ibl2 vdd 0 rufion_buffer
xload4 vcm2 outl4 ibl4 vdd 0 rufion_buffer

* VDTA III copy, inputs at vcm, z and the outputs held by sources
vgp qp vcm2 dc 0 ac 1
xbq2 qp vcm2 qz qxn qxp vcm2 ibq vdd 0 rufion_vdta_bq
vqz qz vcm2 dc 0 ac 0
vqxn qxn vcm2 dc 0
vqxp qxp vcm2 dc 0

.include trim_search.inc

.control
set num_threads=1

* centre frequency at the corner
ac dec 400 2e6 12e6
meas ac fpk max_at vdb(out)
set fsig = "$&fpk"

* k1, k2 in circuit and gm5 of the copy (its z held quiet)
ac lin 1 $fsig $fsig
let k1 = v(xdut.fb) / (v(xdut.lp) - v(xdut.bp))
let k2 = v(xdut.e) / (v(xdut.inac) - v(xdut.fb))
let gm5 = i(vqz)
let k1_mag = mag(k1)
let k1_deg = 180 / pi * ph(k1)
let k2_mag = mag(k2)
let k2_deg = 180 / pi * ph(k2)
let gm5_mag = mag(gm5)
let gm5_deg = 180 / pi * ph(gm5)
set k1_mag = "$&k1_mag"
set k1_deg = "$&k1_deg"
set k2_mag = "$&k2_mag"
set k2_deg = "$&k2_deg"
set gm5_mag = "$&gm5_mag"
set gm5_deg = "$&gm5_deg"

* gm6 of the copy, z driven and the X- output held
alter vgp ac = 0
alter vqz ac = 1
alter vsig ac = 0
ac lin 1 $fsig $fsig
let gm6 = -i(vqxn)
let ratio_mag = $gm5_mag / mag(gm6)
let ratio_deg = $gm5_deg - 180 / pi * ph(gm6)
let product = $k1_mag * $k2_mag * ratio_mag
let product_deg = $k1_deg + $k2_deg + ratio_deg
let fsig_mhz = $fsig / 1e6
let gm5_us = $gm5_mag * 1e6
let gm6_us = mag(gm6) * 1e6
echo "fsig_mhz = $&fsig_mhz"
echo "k1 = $k1_mag"
echo "k1_phase_deg = $k1_deg"
echo "k2 = $k2_mag"
echo "k2_phase_deg = $k2_deg"
echo "gm5_us = $&gm5_us"
echo "gm5_phase_deg = $gm5_deg"
echo "gm6_us = $&gm6_us"
echo "gm_ratio = $&ratio_mag"
echo "gm_ratio_phase_deg = $&ratio_deg"
echo "product = $&product"
echo "product_phase_deg = $&product_deg"
.endc
.end
