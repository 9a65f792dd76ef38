# VDTA k1 layout

source [file join [file dirname [info script]] vdta_unit.tcl]

# Place the bias and the units in one row
vdta::cell rufion_vdta_k1 {vp vn z xn vcm ib vdd vss} {
    {xz vp vn z}
    {xn vcm z xn}
}

quit -noprompt
