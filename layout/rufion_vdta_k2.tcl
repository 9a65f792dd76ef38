# VDTA k2 layout

source [file join [file dirname [info script]] vdta_unit.tcl]

# Place the halves common-centroid around the bias
vdta::cell rufion_vdta_k2 {vp vn z xn vcm ib vdd vss} {
    {xza vp vn z}
    {xn1a vcm z xn}
    {xn2a vcm z xn}
    {xn2b vcm z xn}
    {xn1b vcm z xn}
    {xzb vp vn z}
}

quit -noprompt
