# Biquad core VDTA layout

source [file join [file dirname [info script]] vdta_unit.tcl]

# Place the halves common-centroid around the bias
vdta::cell rufion_vdta_bq {vp vn z xn xp vcm ib vdd vss} {
    {xza vp vn z}
    {xna vcm z xn}
    {xpa z vcm xp}
    {xpb z vcm xp}
    {xnb vcm z xn}
    {xzb vp vn z}
}

quit -noprompt
