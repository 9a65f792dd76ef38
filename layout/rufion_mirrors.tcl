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
set replica_w 12
set replica_l 4
set replica_fingers 4
set triode_w 8
set triode_l 2
set trim_triode_w 1
set trim_triode_l 2
set pref_res_l 42
set nt_res_l 65
set cap_side 30
set bypass_count 17
set gate_cap_w 30
set gate_cap_l 20
set gate_cap_count 4
set vcm_res_l 350
set switch_p_w 10
set switch_p_fingers 2
set switch_n_w 4
set switch_l 0.15
set timer_l 15
set pull_up_w 0.42
set pull_up_l 20
set inverter_w 1
set inverter_l 1

# Row centres, tap lines and wells in um. The rows hold PMOS fingers up to
# 20 um and NMOS fingers up to 12 um, so larger fingers need these moved.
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
set ngate [dict create vntf 8 vref 9 vnw 10 vnt 11]
set nbus [dict create vss 22.5 vnt 23.5 vnw 24.5 vcp 25.5 vr 26.5 vref 27.5]
set pgate [dict create pfilt 32.5 vcp 33.5]
set pbus [dict create vdd 59.5 vnt 60.5 vnw 61.5 sk1 62.5 sk2 63.5 sbq 64.5 ssf 65.5 \
              sld 66.5 vref 67.5 vcp 68.5]
set cgate 70
set csource 96.8
set cdrain 97.8

namespace eval mirrors {}

proc mirrors::via3 {x y} {
    box [vdta::fmt [expr {$x - 0.16}]] [vdta::fmt [expr {$y - 0.16}]] \
        [vdta::fmt [expr {$x + 0.16}]] [vdta::fmt [expr {$y + 0.16}]]
    sky130::via3_draw
}

# Stack metal1 up to metal4 with a metal3 landing large enough for met3.6
proc mirrors::drop {x y} {
    vdta::stack $x $y
    vdta::rect metal3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    via3 $x $y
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

# Lead a short-channel device's strips out at its top, each to its own side,
# because the strips sit too close for two stems side by side
proc mirrors::fork {x top left right} {
    set inner 0.105
    set outer 0.335
    vdta::rect metal1 [expr {$x - 1.22}] [expr {$top - 0.45}] [expr {$x - $inner}] $top
    vdta::rect metal1 [expr {$x - 1.22}] [expr {$top - 0.45}] [expr {$x - 0.78}] [expr {$left + 0.21}]
    vdta::via1 [expr {$x - 1.0}] $left
    vdta::rect metal1 [expr {$x + $inner}] [expr {$top - 0.1}] [expr {$x + $outer}] [expr {$top + 0.95}]
    vdta::rect metal1 [expr {$x + $inner}] [expr {$top + 0.5}] [expr {$x + 1.22}] [expr {$top + 0.95}]
    vdta::rect metal1 [expr {$x + 0.78}] [expr {$top + 0.5}] [expr {$x + 1.22}] [expr {$right + 0.21}]
    vdta::via1 [expr {$x + 1.0}] $right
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
        lappend row [list XMV${copy}_$finger vcm vref]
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
    [list XQ1 $triode_w $triode_l [expr {$vcm_centre - 12}] vss vr vntf] \
    [list XQ2 $triode_w $triode_l [expr {$vcm_centre + 12}] vr vss vntf] \
    [list XQ3 $trim_triode_w $trim_triode_l [expr {$vcm_centre + 15}] vr vss vntf]]
set replica_pitch 5
set finger_x [expr {$vcm_centre - 1.5 * $replica_pitch}]
for {set finger 1} {$finger <= $replica_fingers} {incr finger} {
    if {$finger % 2} {
        lappend nrow [list XMVR$finger $replica_w $replica_l $finger_x vr vref vref]
    } else {
        lappend nrow [list XMVR$finger $replica_w $replica_l $finger_x vref vr vref]
    }
    set finger_x [expr {$finger_x + $replica_pitch}]
}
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
set slots [dict create {0 0} {XCNT vntf vss} {0 1} {XCPF1 pfilt vdd} \
               {1 0} {XCTM1 tm vss} {1 1} {XCTM2 tm vss}]
set count 0
for {set column 0} {$column < $columns} {incr column} {
    for {set row_index 0} {$row_index < $rows} {incr row_index} {
        if {[dict exists $slots [list $column $row_index]]} continue
        incr count
        dict set slots [list $column $row_index] [list XCV$count vcm vss]
    }
}
if {$count != $bypass_count} {
    error "the array holds $count bypass caps, the schematic $bypass_count"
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

# Keep the vcm strip low enough that its metal3 landings clear the caps by 1.34 um (capm.11)
set bottom_y [expr {$cap_y0 - 17}]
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
        if {$other_top eq $top} {
            vdta::rect metal4 [expr {$cx - 2}] [expr {$cy + 14}] [expr {$cx + 2}] [expr {$cy + $cap_pitch_y - 14}]
        }
    } elseif {$top eq "vcm"} {
        vdta::rect metal4 [expr {$cx - 2}] [expr {$cy + 14}] [expr {$cx + 2}] [expr {$top_y + 0.5}]
    }
    if {$row_index == 0 && $top eq "vcm"} {
        vdta::rect metal4 [expr {$cx - 2}] [expr {$bottom_y - 0.5}] [expr {$cx + 2}] [expr {$cy - 14}]
    }
}
vdta::rect metal4 [expr {$cap_x0 - 2}] [expr {$top_y - 0.5}] \
    [expr {$cap_x0 + ($columns - 1) * $cap_pitch_x + 2}] [expr {$top_y + 0.5}]

# place the gate capacitors under the first vcm caps of the bottom row
set gate_cap_columns {}
for {set column 0} {$column < $columns} {incr column} {
    if {[lindex [dict get $slots [list $column 0]] 1] eq "vcm" && [llength $gate_cap_columns] < $gate_cap_count} {
        lappend gate_cap_columns $column
    }
}
set ring_y 15.63
set index 0
foreach column $gate_cap_columns {
    incr index
    set cx [expr {$cap_x0 + $column * $cap_pitch_x}]
    set cy $cap_y0
    vdta::device XCVN$index sky130_fd_pr__nfet_01v8 $gate_cap_w $gate_cap_l $cx $cy \
        w $gate_cap_w l $gate_cap_l nf 1 guard 1 topc 0 botc 1

    # tie source, drain and ring to the bottom plates
    set strip [expr {$gate_cap_l / 2.0 + 0.145}]
    foreach x [list [expr {$cx - $strip}] [expr {$cx + $strip}]] {
        vdta::rect metal1 [expr {$x - 0.115}] [expr {$cy + $gate_cap_w / 2.0}] \
            [expr {$x + 0.115}] [expr {$cy + $ring_y + 0.17}]
        vdta::rect mcon [expr {$x - 0.085}] [expr {$cy + $ring_y - 0.085}] \
            [expr {$x + 0.085}] [expr {$cy + $ring_y + 0.085}]
    }
    box [vdta::fmt [expr {$cx - 0.3}]] [vdta::fmt [expr {$cy + $ring_y - 0.085}]] \
        [vdta::fmt [expr {$cx + 0.3}]] [vdta::fmt [expr {$cy + $ring_y + 0.085}]]
    sky130::mcon_draw
    vdta::rect metal1 [expr {$cx - 0.3}] [expr {$cy + $ring_y - 0.2}] [expr {$cx + 0.3}] [expr {$cy + $ring_y + 0.2}]
    vdta::stack $cx [expr {$cy + $ring_y}]

    # drop the gate to the vcm strip below the array
    vdta::rect metal1 [expr {$cx - 0.22}] [expr {$bottom_y - 0.21}] [expr {$cx + 0.22}] [expr {$cy - $gate_cap_w / 2.0 - 0.2}]
    mirrors::drop $cx $bottom_y
}
set vcm_columns {}
for {set column 0} {$column < $columns} {incr column} {
    if {[lindex [dict get $slots [list $column 0]] 1] eq "vcm"} {lappend vcm_columns $column}
}
set strip_left [expr {$cap_x0 + [lindex $vcm_columns 0] * $cap_pitch_x - 2}]

# fold the filter resistors under the rows and the array
set vcm_head [expr {$vcm_res_l / 2.0 + 1.0}]
set chain_left 36
set chain_x [expr {$chain_left + $vcm_head}]
set chain_right [expr {$chain_x + $vcm_head}]
set chain_y {-1.5 -4 -6.5}
foreach name {XRV1 XRV2 XRV3} y $chain_y {
    mirrors::turned $name sky130_fd_pr__res_high_po_0p35 $chain_x $y l $vcm_res_l viagb 0
    mirrors::head $chain_left $y
    mirrors::head $chain_right $y
}
lassign $chain_y first_y second_y third_y
vdta::rect metal1 [expr {$chain_right - 0.3}] $second_y [expr {$chain_right + 0.3}] $first_y
vdta::rect metal1 [expr {$chain_left - 0.3}] $third_y [expr {$chain_left + 0.3}] $second_y
vdta::stack $chain_left $first_y
vdta::trunk $chain_left [list $first_y [dict get $pbus vref]]
vdta::stack $chain_right $third_y
vdta::rect metal3 [expr {$chain_right - 0.23}] [expr {$third_y - 0.21}] [expr {$chain_right + 0.23}] $bottom_y
mirrors::drop $chain_right $bottom_y
vdta::rect metal4 $strip_left [expr {$bottom_y - 0.5}] [expr {$chain_right + 0.3}] [expr {$bottom_y + 0.5}]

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

# Run tm to its caps in the gap between the first two rows, because the
# vcm caps above and the plate contacts on the right close every other way.
set tm_x 148
set tm_y [expr {$cap_y0 + $cap_pitch_y / 2.0}]
mirrors::via3 $tm_x $tm_y
vdta::rect metal4 [expr {$tm_x - 0.3}] [expr {$tm_y - 0.5}] [expr {$cap_x0 + $cap_pitch_x + 2}] [expr {$tm_y + 0.5}]

# draw the start-up bypass above the PR row, beside the cascodes
set startup_left 109
set startup_right 150
set cluster [dict create sb_gate 72 tm_gate 73 vss 79 sb 80 st 81 vref 82 vcm 83 vref_top 97 vcm_top 98]
set nswitch_y 76
set timer_rows {86 89 92}
set pull_up_source 112
set pfilt_x 118
set vdd_x 110.5
set vss_x [expr {$wide_x - 8}]
set tm_drain_x 128.5
set vref_x 130
set sb_x 134
set st_x 136
set vcm_x 146.5

# place the inverters and the NMOS switch
vdta::wired_mos XQTN nfet_01v8 $inverter_w $inverter_l 112 $nswitch_y \
    [dict get $cluster sb] [dict get $cluster vss] [dict get $cluster tm_gate]
vdta::wired_mos XQTS nfet_01v8 $inverter_w $inverter_l 115 $nswitch_y \
    [dict get $cluster st] [dict get $cluster vss] [dict get $cluster sb_gate]
vdta::mos XQSN nfet_01v8 $switch_n_w $switch_l 121 $nswitch_y
mirrors::fork 121 [vdta::strip_top nfet_01v8 $switch_n_w $nswitch_y] \
    [dict get $cluster vref] [dict get $cluster vcm]
vdta::fall 121 [vdta::gate_top nfet_01v8 $switch_n_w $nswitch_y] [dict get $cluster sb_gate]
vdta::ptap_line $startup_left [expr {$vss_x + 0.5}] 70.9
vdta::stack $vss_x 70.9

# stack the timer and pull-ups in a well on vdd, sources joined at the tap column
set pull_ups [list [list XQTM $timer_l $tm_drain_x] [list XQTP $pull_up_l $sb_x] [list XQTQ $pull_up_l $st_x]]
foreach device $pull_ups y $timer_rows {
    lassign $device name length drain_x
    set x [expr {$pull_up_source + $length / 2.0 + 0.145}]
    vdta::mos $name pfet_01v8 $pull_up_w $length $x $y
    set top [vdta::strip_top pfet_01v8 $pull_up_w $y]
    vdta::rect metal1 $vdd_x [expr {$top - 0.42}] [expr {$pull_up_source + 0.115}] $top
    set drain [expr {$x + $length / 2.0 + 0.145}]
    vdta::rect metal1 [expr {$drain - 0.115}] [expr {$top - 0.42}] [expr {$drain_x + 0.3}] $top
    vdta::stack $drain_x [expr {$top - 0.21}]
    vdta::fall $pfilt_x [vdta::gate_top pfet_01v8 $pull_up_w $y] [expr {$y - 1.2}]
    vdta::via2 $pfilt_x [expr {$y - 1.2}]
}
set well_bottom [expr {[lindex $timer_rows 0] - 0.6}]
set well_top [expr {[lindex $timer_rows end] + 1.0}]
vdta::rect nwell [expr {$vdd_x - 0.6}] $well_bottom [expr {$sb_x + 0.5}] $well_top
mirrors::ntap_column $vdd_x [expr {$well_bottom + 0.4}] [expr {$well_top - 0.4}]
mirrors::ntap_column [expr {$sb_x - 0.2}] [expr {$well_bottom + 0.4}] [expr {$well_top - 0.4}]
box [vdta::fmt [expr {$vdd_x - 0.085}]] [vdta::fmt [expr {$well_bottom + 0.5}]] \
    [vdta::fmt [expr {$vdd_x + 0.085}]] [vdta::fmt [expr {$well_top - 0.5}]]
sky130::mcon_draw
vdta::rect metal1 [expr {$vdd_x - 0.22}] [expr {$well_bottom + 0.3}] [expr {$vdd_x + 0.22}] [expr {$well_top - 0.3}]
vdta::stack $vdd_x [expr {$well_bottom + 0.5}]

# place the PMOS switch in its own well on vref
set pswitch_y 89.5
set pswitch_x {}
for {set finger 0} {$finger < $switch_p_fingers} {incr finger} {
    lappend pswitch_x [expr {139.5 + 4 * $finger}]
}
set finger 0
foreach x $pswitch_x {
    incr finger
    vdta::mos XQSP_$finger pfet_01v8 $switch_p_w $switch_l $x $pswitch_y
    mirrors::fork $x [vdta::strip_top pfet_01v8 $switch_p_w $pswitch_y] \
        [dict get $cluster vref_top] [dict get $cluster vcm_top]
    vdta::fall $x [vdta::gate_top pfet_01v8 $switch_p_w $pswitch_y] [dict get $cluster st]
}
set tap_y [expr {$pswitch_y + $switch_p_w / 2.0 + 1.2}]
vdta::rect nwell [expr {[lindex $pswitch_x 0] - 1.6}] [expr {$pswitch_y - $switch_p_w / 2.0 - 0.6}] \
    [expr {[lindex $pswitch_x end] + 1.6}] [expr {$tap_y + 0.6}]
vdta::ntap_line [expr {[lindex $pswitch_x 0] - 1.3}] [expr {[lindex $pswitch_x end] + 1.3}] $tap_y
foreach x $pswitch_x {
    vdta::rect mcon [expr {$x - 1.085}] [expr {$tap_y - 0.085}] [expr {$x - 0.915}] [expr {$tap_y + 0.085}]
}

# join the start-up nets to the rows and the caps
vdta::trunk $vdd_x [list [dict get $pbus vdd] [expr {$well_bottom + 0.5}]]
vdta::trunk $vss_x [list [dict get $nbus vss] 70.9 [dict get $cluster vss]]
vdta::trunk $pfilt_x [concat [list [dict get $pgate pfilt]] [lmap y $timer_rows {expr {$y - 1.2}}]]
vdta::trunk $vref_x [list [dict get $pbus vref] [dict get $cluster vref] [dict get $cluster vref_top]]
vdta::trunk $tm_drain_x [list [dict get $cluster tm_gate] [expr {[vdta::strip_top pfet_01v8 $pull_up_w [lindex $timer_rows 0]] - 0.21}]]
vdta::trunk $sb_x [list [dict get $cluster sb_gate] [dict get $cluster sb] [expr {[vdta::strip_top pfet_01v8 $pull_up_w [lindex $timer_rows 1]] - 0.21}]]
vdta::trunk $st_x [list [dict get $cluster st] [expr {[vdta::strip_top pfet_01v8 $pull_up_w [lindex $timer_rows 2]] - 0.21}]]
vdta::trunk $tm_x [list $tm_y [dict get $cluster tm_gate]]
vdta::trunk $vcm_x [list [dict get $cluster vcm] [dict get $cluster vcm_top]]
mirrors::via3 $vcm_x [dict get $cluster vcm_top]
mirrors::tab [expr {$vcm_x - 0.3}] [expr {$top_left + 0.5}] [dict get $cluster vcm_top] metal4

# join each net's buses with metal3 trunks
vdta::stack 8 $res_y
vdta::trunk 8 [list $res_y [dict get $ngate vnt] [dict get $nbus vnt] [dict get $pbus vnt]]
vdta::stack 2.5 [expr {$pref_res_y - $pref_head}]
vdta::trunk 2.5 [list [expr {$pref_res_y - $pref_head}] [dict get $pgate pfilt]]
vdta::trunk [expr {$vcm_centre + 1.5}] [list [dict get $ngate vref] [dict get $nbus vref] [dict get $pbus vref]]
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
foreach y [dict values $cluster] {
    vdta::local_bus $startup_left $startup_right $y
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
mirrors::port_label vcm 8 [expr {$vcm_x - 1}] [dict get $cluster vcm]
mirrors::port_label vdd 9 [expr {$gap_x - 1.5}] [dict get $pbus vdd]
mirrors::port_label vss 10 16 [dict get $nbus vss]

# Write the GDS before any DRC in this session, because a GDS written after
# drc(full) lost the resistor marker (86/20) in an earlier cell.
select top cell
writeall force
cif ostyle gdsii
gds write ../../gds/rufion_mirrors.gds

quit -noprompt
