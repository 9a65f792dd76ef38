Rufion VDTA k1, gm of the Z unit at 5 MHz from an ideal bias

.param vcm_level=1.0

* supply and bias
vsupply vdd 0 dc {vdd}
iib vdd ib dc 10u
vvcm vcm 0 dc {vcm_level}

* differential drive, outputs held at vcm
vvp vp vcm dc 0 ac 0.5
vvn vn vcm dc 0 ac -0.5
vz z vcm dc 0
vxn xn vcm dc 0
xdut vp vn z xn vcm ib vdd 0 rufion_vdta_k1

.control
set num_threads=1
ac lin 1 5meg 5meg
let gm_us = 1e6 * mag(i(vz))
echo "gm_us = $&gm_us"
let lag_deg = -180 / pi * cph(i(vz))
echo "lag_deg = $&lag_deg"
.endc
.end
