# VDTA k2 layout

source [file join [file dirname [info script]] vdta_unit.tcl]

# Place the bias and the units in one row
vdta::cell rufion_vdta_k2 {vp vn z xn vcm ib vdd vss} {
    {xz vp vn z}
    {xn1 vcm z xn}
    {xn2 vcm z xn}
}

quit -noprompt
