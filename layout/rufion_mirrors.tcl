# Mirror bank layout

source [file join [file dirname [info script]] vdta_unit.tcl]

# device sizes in um
set pr_w 20
set pr_l 4
set vcm_w 40
set vcm_l 7.5
set vcm_fingers 2
set casc_w 80
set casc_l 1
set casc_fingers 4
set bias_p_w 2
set bias_p_l 7
set nt_diode_w 4
set nt_diode_l 2
set wide_diode_w 16
set wide_diode_l 2
set wide_diode_fingers 2
set bias_n_w 4
set bias_n_l 2
set replica_w 9
set replica_l 4
set triode_w 8
set triode_l 2
set trim_triode_w 1
set trim_triode_l 2
set pref_res_l 42
set nt_res_l 65
set cap_side 30
set bypass_count 17

# Row centres, tap lines and wells in um. The rows hold PMOS fingers up to
# 20 um and NMOS fingers up to 9 um, so larger fingers need these moved.
set res_y 2.5
set ptap_low 6.5
set nrow_y 16.5
set ptap_high 29
set pwell_bottom 30.5
set ntap_pr_low 31.3
set prow_y 46.5
set ntap_pr_high 57.5
set pwell_top 58.2
set cwell_bottom 71
set ntap_c_low 72
set crow_y 84
set ntap_c_high 95
set cwell_top 95.8

# bus heights
set ngate [dict create vntf 8 vcm 9 vnw 10 vnt 11]
set nbus [dict create vss 22.5 vnt 23.5 vnw 24.5 vcp 25.5 vr 26.5 vcm 27.5]
set pgate [dict create pfilt 32.5 vcp 33.5]
set pbus [dict create vdd 59.5 vnt 60.5 vnw 61.5 sk1 62.5 sk2 63.5 sbq 64.5 ssf 65.5 \
              sld 66.5 vcm 67.5 vcp 68.5]
set cgate 70
set csource 96.8
set cdrain 97.8

namespace eval mirrors {}

proc mirrors::via3 {x y} {
    box [vdta::fmt [expr {$x - 0.16}]] [vdta::fmt [expr {$y - 0.16}]] \
        [vdta::fmt [expr {$x + 0.16}]] [vdta::fmt [expr {$y + 0.16}]]
    sky130::via3_draw
}

# Paint a vertical n-tap column
proc mirrors::ntap_column {x y1 y2} {
    vdta::rect nsc [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2
    vdta::rect li [expr {$x - 0.1}] [expr {$y1 - 0.08}] [expr {$x + 0.1}] [expr {$y2 + 0.08}]
    vdta::rect nsd [expr {$x - 0.225}] [expr {$y1 - 0.12}] [expr {$x + 0.225}] [expr {$y2 + 0.12}]
}

# Draw an n-well with a tap ring and contact it at its top left corner
proc mirrors::tapped_well {x1 y1 x2 y2 low high} {
    vdta::rect nwell $x1 $y1 $x2 $y2
    set left [expr {$x1 + 0.6}]
    set right [expr {$x2 - 0.6}]
    vdta::ntap_line $left $right $low
    vdta::ntap_line $left $right $high
    ntap_column $left $low $high
    ntap_column $right $low $high
}

proc mirrors::tap_contact {x y bus} {
    box [vdta::fmt [expr {$x - 0.085}]] [vdta::fmt [expr {$y - 0.085}]] \
        [vdta::fmt [expr {$x + 0.085}]] [vdta::fmt [expr {$y + 0.085}]]
    sky130::mcon_draw
    vdta::rect metal1 [expr {$x - 0.22}] [expr {$y - 0.25}] [expr {$x + 0.22}] [expr {$bus + 0.21}]
    vdta::via1 $x $bus
}

# Place a generated cell turned by a quarter
proc mirrors::turned {name type x y args} {
    box 0 0 0 0
    eval magic::gencell sky130::$type turned_$name $args
    set def [instance list celldef turned_$name]
    select cell turned_$name
    delete
    box 0 0 0 0
    getcell $def 90 child 0 0 parent [vdta::fmt $x] [vdta::fmt $y]
    identify $name
}

# Paint a metal1 pad on a resistor head
proc mirrors::head {x y} {
    vdta::rect metal1 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
}

# Paint a short horizontal tab
proc mirrors::tab {x1 x2 y layer} {
    vdta::rect $layer $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
}

proc mirrors::port_label {name order x y} {
    vdta::rect metal2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    magic::label $name c metal2
    port make $order
}

load rufion_mirrors -silent
box 0 0 0 0

# PR row, the five output pairs mirrored about the vcm copies
set row {{XMTR pr vnt}}
foreach {name net} {K1 sk1 K2 sk2 BQ sbq SF ssf LD sld} {
    lappend row [list XM${name}A pr $net]
}
set copies {1 2 3 4}
for {set finger 1} {$finger <= $vcm_fingers} {incr finger} {
    foreach copy $copies {
        lappend row [list XMV${copy}_$finger vcm vcm]
    }
    set copies [lreverse $copies]
}
foreach {name net} {LD sld SF ssf BQ sbq K2 sk2 K1 sk1} {
    lappend row [list XM${name}B pr $net]
}
lappend row {XMWR pr vnw}

set pr_finger_w $pr_w
set vcm_finger_w [expr {$vcm_w / double($vcm_fingers)}]
set half [expr {[llength $row] / 2}]
set index 0
set row_x {}
foreach entry $row {
    lassign $entry name kind net
    set length [set ${kind}_l]
    set width [set ${kind}_finger_w]
    if {$index == 0} {
        set x 10
    } else {
        set x [expr {$x + ($previous_l + $length) / 2.0 + 1.0}]
    }
    set drain [dict get $pbus $net]
    set source [dict get $pbus vdd]
    if {$index < $half} {
        vdta::wired_mos $name pfet_01v8 $width $length $x $prow_y $source $drain [dict get $pgate pfilt]
    } else {
        vdta::wired_mos $name pfet_01v8 $width $length $x $prow_y $drain $source [dict get $pgate pfilt]
    }
    dict set row_x $name $x
    set previous_l $length
    incr index
}
set vcm_centre [expr {([dict get $row_x XMV1_1] + [dict get $row_x XMV1_$vcm_fingers]) / 2.0}]
set wide_x [dict get $row_x XMWR]

# cascode bias diode at the end of the row
set bias_x [expr {$x + ($pr_l + $bias_p_l) / 2.0 + 1.0}]
vdta::wired_mos XMBP pfet_01v8 $bias_p_w $bias_p_l $bias_x $prow_y \
    [dict get $pbus vdd] [dict get $pbus vcp] [dict get $pgate vcp]

# PR well on vdd with its tap ring
set well_left [expr {10 - $pr_l / 2.0 - 0.29 - 1.6}]
set well_right [expr {$bias_x + $bias_p_l / 2.0 + 0.29 + 1.6}]
mirrors::tapped_well $well_left $pwell_bottom $well_right $pwell_top $ntap_pr_low $ntap_pr_high
mirrors::tap_contact [expr {$well_left + 0.6}] $ntap_pr_high [dict get $pbus vdd]
mirrors::tap_contact [expr {$well_right - 0.6}] $ntap_pr_high [dict get $pbus vdd]

# cascodes, each in its own well on its source
set finger_w [expr {$casc_w / double($casc_fingers)}]
set pitch 2.4
set span [expr {($casc_fingers - 1) * $pitch}]
set well_w [expr {$span + $casc_l + 0.58 + 4.4}]
set well_gap 1.6
set cascodes {{K1 sk1 ibk1} {K2 sk2 ibk2} {BQ sbq ibbq} {SF ssf ibsf} {LD sld iblead}}
set total [expr {[llength $cascodes] * $well_w + ([llength $cascodes] - 1) * $well_gap}]
set well_x [expr {$vcm_centre - $total / 2.0}]
set casc_x {}
foreach cascode $cascodes {
    lassign $cascode name source drain
    set first [expr {$well_x + 1.6 + $casc_l / 2.0 + 0.29}]
    for {set finger 0} {$finger < $casc_fingers} {incr finger} {
        set fx [expr {$first + $finger * $pitch}]
        if {$finger % 2 == 0} {
            vdta::wired_mos XM${name}C_$finger pfet_01v8 $finger_w $casc_l $fx $crow_y $csource $cdrain $cgate
        } else {
            vdta::wired_mos XM${name}C_$finger pfet_01v8 $finger_w $casc_l $fx $crow_y $cdrain $csource $cgate
        }
    }
    set well_end [expr {$well_x + $well_w}]
    mirrors::tapped_well $well_x $cwell_bottom $well_end $cwell_top $ntap_c_low $ntap_c_high
    mirrors::tap_contact [expr {$well_end - 0.6}] $ntap_c_high $csource
    dict set casc_x $name [list $well_x $well_end $first]
    set well_x [expr {$well_end + $well_gap}]
}

# NMOS row, the replica between its triode pair
set nrow [list \
    [list XMTD $nt_diode_w $nt_diode_l 12 vss vnt vnt] \
    [list XQ1 $triode_w $triode_l [expr {$vcm_centre - 4}] vss vr vntf] \
    [list XMVR $replica_w $replica_l $vcm_centre vr vcm vcm] \
    [list XQ2 $triode_w $triode_l [expr {$vcm_centre + 4}] vr vss vntf] \
    [list XQ3 $trim_triode_w $trim_triode_l [expr {$vcm_centre + 7}] vr vss vntf]]
set finger_x [expr {$wide_x - 3 * ($wide_diode_fingers - 1)}]
set wide_finger_w [expr {$wide_diode_w / double($wide_diode_fingers)}]
for {set finger 0} {$finger < $wide_diode_fingers} {incr finger} {
    if {$finger % 2 == 0} {
        lappend nrow [list XMWD_$finger $wide_finger_w $wide_diode_l $finger_x vss vnw vnw]
    } else {
        lappend nrow [list XMWD_$finger $wide_finger_w $wide_diode_l $finger_x vnw vss vnw]
    }
    set finger_x [expr {$finger_x + 3}]
}
lappend nrow [list XMBN $bias_n_w $bias_n_l $finger_x vss vcp vnw]
foreach device $nrow {
    lassign $device name width length dx left right gate
    vdta::wired_mos $name nfet_01v8 $width $length $dx $nrow_y \
        [dict get $nbus $left] [dict get $nbus $right] [dict get $ngate $gate]
}
set bias_n_x $finger_x

# resistors, the pref filter beside the rows and the vnt filter below them
set pref_res_y 34
vdta::device XRPF sky130_fd_pr__res_high_po_0p35 0.35 $pref_res_l 2.5 $pref_res_y l $pref_res_l viagb 0
set pref_head [expr {$pref_res_l / 2.0 + 1.0}]
set nt_head [expr {$nt_res_l / 2.0 + 1.0}]
set nt_res_x [expr {8 + $nt_head}]
mirrors::turned XRNT sky130_fd_pr__res_high_po_0p35 $nt_res_x $res_y l $nt_res_l viagb 0
mirrors::head 2.5 [expr {$pref_res_y - $pref_head}]
mirrors::head 2.5 [expr {$pref_res_y + $pref_head}]
mirrors::head 8 $res_y
mirrors::head [expr {$nt_res_x + $nt_head}] $res_y

# capacitor array beside the rows
set gap_x 152
set cap_pitch_x 34
set cap_pitch_y 33
set cap_x0 [expr {$gap_x + 4 + 15.93}]
set cap_y0 20.5
set columns 7
set rows 3
set slots [dict create {0 0} {XCNT vntf vss} {0 1} {XCPF1 pfilt vdd}]
set count 0
for {set column 0} {$column < $columns} {incr column} {
    for {set row_index 0} {$row_index < $rows} {incr row_index} {
        if {[dict exists $slots [list $column $row_index]]} continue
        if {$count == $bypass_count} continue
        if {$column == $columns - 1 && $row_index < $rows - 1} continue
        incr count
        dict set slots [list $column $row_index] [list XCV$count vcm vss]
    }
}
dict for {slot spec} $slots {
    lassign $slot column row_index
    lassign $spec name top bottom
    set cx [expr {$cap_x0 + $column * $cap_pitch_x}]
    set cy [expr {$cap_y0 + $row_index * $cap_pitch_y}]
    vdta::device $name sky130_fd_pr__cap_mim_m3_1 $cap_side $cap_side $cx $cy w $cap_side l $cap_side
}

# join the bottom plates in metal3 and the top plates in metal4
set plate_x 15.93
set plate_y 15.2
set top_y [expr {$cap_y0 + ($rows - 1) * $cap_pitch_y + 16.5}]
dict for {slot spec} $slots {
    lassign $slot column row_index
    lassign $spec name top bottom
    set cx [expr {$cap_x0 + $column * $cap_pitch_x}]
    set cy [expr {$cap_y0 + $row_index * $cap_pitch_y}]
    set right [list [expr {$column + 1}] $row_index]
    if {[dict exists $slots $right] && [lindex [dict get $slots $right] 2] eq $bottom} {
        vdta::rect metal3 [expr {$cx + $plate_x - 0.1}] [expr {$cy - 4}] \
            [expr {$cx + $cap_pitch_x - $plate_x + 0.1}] [expr {$cy + 4}]
    }
    set above [list $column [expr {$row_index + 1}]]
    if {[dict exists $slots $above]} {
        lassign [dict get $slots $above] other other_top other_bottom
        if {$other_bottom eq $bottom} {
            vdta::rect metal3 [expr {$cx - 6}] [expr {$cy + $plate_y - 0.1}] \
                [expr {$cx + 6}] [expr {$cy + $cap_pitch_y - $plate_y + 0.1}]
        }
        if {$other_top eq "vcm" && $top eq "vcm"} {
            vdta::rect metal4 [expr {$cx - 2}] [expr {$cy + 14}] [expr {$cx + 2}] [expr {$cy + $cap_pitch_y - 14}]
        }
    } elseif {$top eq "vcm"} {
        vdta::rect metal4 [expr {$cx - 2}] [expr {$cy + 14}] [expr {$cx + 2}] [expr {$top_y + 0.5}]
    }
}
vdta::rect metal4 [expr {$cap_x0 - 2}] [expr {$top_y - 0.5}] \
    [expr {$cap_x0 + ($columns - 1) * $cap_pitch_x + 2}] [expr {$top_y + 0.5}]

# tie the array to the row buses in the gap
set plate_left [expr {$cap_x0 - $plate_x + 0.1}]
set top_left [expr {$cap_x0 - 15.2}]
set nt_end [expr {$nt_res_x + $nt_head}]
vdta::bus [expr {min($gap_x - 1.3, $nt_end - 0.3)}] [expr {max($gap_x - 0.7, $nt_end + 0.3)}] $res_y
vdta::via1 [expr {$nt_res_x + $nt_head}] $res_y
set vntf_x [expr {$gap_x - 1}]
vdta::trunk $vntf_x [list $res_y [dict get $ngate vntf]]
vdta::rect metal3 [expr {$vntf_x - 0.23}] [dict get $ngate vntf] [expr {$vntf_x + 0.23}] 10.3
mirrors::via3 $vntf_x 10
mirrors::tab [expr {$vntf_x - 0.3}] $top_left 10 metal4

vdta::via2 $gap_x [dict get $nbus vss]
mirrors::tab [expr {$gap_x - 0.3}] $plate_left [dict get $nbus vss] metal3

vdta::trunk $gap_x [list [dict get $pgate pfilt]]
vdta::rect metal3 [expr {$gap_x - 0.23}] [dict get $pgate pfilt] [expr {$gap_x + 0.23}] 40.3
mirrors::via3 $gap_x 40
mirrors::tab [expr {$gap_x - 0.3}] $top_left 40 metal4

vdta::via2 $gap_x [dict get $pbus vdd]
mirrors::tab [expr {$gap_x - 0.3}] $plate_left [dict get $pbus vdd] metal3

set vcm_x [expr {$gap_x + 1}]
vdta::via2 $vcm_x [dict get $pbus vcm]
vdta::rect metal3 [expr {$vcm_x - 0.23}] [expr {[dict get $pbus vcm] - 0.21}] [expr {$vcm_x + 0.23}] 75.3
mirrors::via3 $vcm_x 75
mirrors::tab [expr {$vcm_x - 0.3}] $top_left 75 metal4

# join each net's buses with metal3 trunks
vdta::stack 8 $res_y
vdta::trunk 8 [list $res_y [dict get $ngate vnt] [dict get $nbus vnt] [dict get $pbus vnt]]
vdta::stack 2.5 [expr {$pref_res_y - $pref_head}]
vdta::trunk 2.5 [list [expr {$pref_res_y - $pref_head}] [dict get $pgate pfilt]]
vdta::trunk [expr {$vcm_centre + 1.5}] [list [dict get $ngate vcm] [dict get $nbus vcm] [dict get $pbus vcm]]
vdta::trunk [expr {$wide_x + 1.5}] [list [dict get $ngate vnw] [dict get $nbus vnw] [dict get $pbus vnw]]
vdta::trunk [expr {$bias_x + 1.5}] [list [dict get $nbus vcp] [dict get $pgate vcp] [dict get $pbus vcp] $cgate]
foreach cascode $cascodes {
    lassign $cascode name source drain
    lassign [dict get $casc_x $name] x1 x2 first
    vdta::trunk [expr {$first + 1.2 * ($casc_fingers - 1)}] [list [dict get $pbus $source] $csource]
}

# substrate taps
set tap_left 5
set tap_right [expr {$gap_x - 2}]
vdta::ptap_line $tap_left $tap_right $ptap_low
vdta::ptap_line $tap_left $tap_right $ptap_high
foreach x [list 20 [expr {$vcm_centre - 10}] [expr {$vcm_centre + 14}] [expr {$wide_x - 8}] [expr {$tap_right - 1}]] {
    vdta::stack $x $ptap_low
    vdta::stack $x $ptap_high
    vdta::trunk $x [list $ptap_low [dict get $nbus vss] $ptap_high]
}

# local buses
set reach_right [expr {$gap_x + 2}]
foreach y [concat [dict values $ngate] [dict values $nbus] [dict values $pgate] [dict values $pbus] $cgate] {
    vdta::local_bus 0 $reach_right $y
}
foreach cascode $cascodes {
    lassign $cascode name source drain
    lassign [dict get $casc_x $name] x1 x2 first
    vdta::local_bus $x1 $x2 $csource
    vdta::local_bus $x1 $x2 $cdrain
}

# pref head and ports
set pref_y [expr {$pref_res_y + $pref_head}]
vdta::via1 2.5 $pref_y
vdta::rect metal2 2.2 [expr {$pref_y - 0.3}] 2.8 [expr {$pref_y + 0.3}]
vdta::rect metal2 1.5 97.5 2.1 98.1
mirrors::port_label nref 1 1.8 97.8
mirrors::port_label pref 2 2.5 $pref_y
set order 2
foreach cascode $cascodes {
    lassign $cascode name source drain
    lassign [dict get $casc_x $name] x1 x2 first
    incr order
    mirrors::port_label $drain $order [expr {$first + 1.2}] $cdrain
}
mirrors::port_label vcm 8 [expr {$vcm_x - 1.5}] [dict get $pbus vcm]
mirrors::port_label vdd 9 [expr {$gap_x - 1.5}] [dict get $pbus vdd]
mirrors::port_label vss 10 16 [dict get $nbus vss]

# Write the GDS before any DRC in this session, because a GDS written after
# drc(full) lost the resistor marker (86/20) in an earlier cell.
select top cell
writeall force
cif ostyle gdsii
gds write ../../gds/rufion_mirrors.gds

quit -noprompt
