# VDTA k1 layout

source [file join [file dirname [info script]] vdta_unit.tcl]

# Place the halves common-centroid around the bias
vdta::cell rufion_vdta_k1 {vp vn z xn vcm ib vdd vss} {
    {xza vp vn z}
    {xna vcm z xn}
    {xnb vcm z xn}
    {xzb vp vn z}
}

quit -noprompt
