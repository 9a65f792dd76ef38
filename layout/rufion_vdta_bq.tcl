# Biquad core VDTA layout

source [file join [file dirname [info script]] vdta_unit.tcl]

# Place the bias and the units in one row
vdta::cell rufion_vdta_bq {vp vn z xn xp vcm ib vdd vss} {
    {xz vp vn z}
    {xn vcm z xn}
    {xp z vcm xp}
}

quit -noprompt
