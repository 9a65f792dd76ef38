# VDTA unit and bias layout

# Rows and bus heights in um, shared by the bias and every unit
namespace eval vdta {
    variable cache
    array set cache {}
    variable count 0
    variable reach
    array set reach {}

    # row centres
    variable pair_y -6
    variable cascode_y 4.8
    variable nrow_y 22.5
    variable prow_y 57.5
    variable res_y 88.5

    # Put the tail bus between the fold buses, because the two fold nodes swing
    # in opposite directions and their coupling counts twice in the unit's lag.
    variable pair_folda 11
    variable pair_foldb 13
    variable pair_tail 12
    variable gate_inp -17
    variable gate_inn -18

    # Keep the pair drain buses and the cascode gate inside the p-well, below
    # the cascodes, so that no fold net comes near the input gates.
    variable pair_drainb 1
    variable pair_draina 2
    variable gate_vbcn 3

    # buses of the NMOS row
    variable gate_ib 15
    variable gate_diode 16
    variable gate_vbnc 17
    variable n_bus {28 29 30 31 32 33}
    variable vss_bus 29

    # buses of the PMOS row
    variable gate_vbp 35
    variable gate_vbpc 36
    variable p_bus {80 81 82 83}

    # buses of the vbl leg, bias only
    variable n_vbl 27
    variable gate_vbl 37
    variable p_vbl 84
    variable p_vbcn 85

    # buses of the vbcn stack under the bias
    variable low_y -3
    variable low_vcn 4
    variable low_srccn 5
    variable low_vdd 6
    variable low_vbcn -10
    variable low_vcm -11

    # supply and ports
    variable vdd_bus 94.5
    variable tap_low 14
    variable tap_high 34
    variable ntap_y 79.1
    variable port_y
    array set port_y {vp 96.5 vn 97.5 z 98.5 xn 99.5 xp 100.5 vcm 101.5}

    # Space the halves 53 um apart, so that their deep n-wells keep 6.3 um (dnwell.3)
    variable half_width 53
    variable gap 2
}

proc vdta::fmt {value} {
    return [format "%.3fum" $value]
}

proc vdta::rect {layer x1 y1 x2 y2} {
    box [fmt $x1] [fmt $y1] [fmt $x2] [fmt $y2]
    paint $layer
}

# Record every via on a bus row, so that local buses end at their last via
proc vdta::touch {x y} {
    variable reach
    lappend reach([format %.3f $y]) $x
}

proc vdta::via1 {x y} {
    touch $x $y
    box [fmt [expr {$x - 0.16}]] [fmt [expr {$y - 0.16}]] [fmt [expr {$x + 0.16}]] [fmt [expr {$y + 0.16}]]
    sky130::via1_draw
}

proc vdta::via2 {x y} {
    touch $x $y
    box [fmt [expr {$x - 0.16}]] [fmt [expr {$y - 0.16}]] [fmt [expr {$x + 0.16}]] [fmt [expr {$y + 0.16}]]
    sky130::via2_draw
}

# Draw a horizontal metal2 bus
proc vdta::bus {x1 x2 y} {
    rect metal2 $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
}

# Draw a local bus from its first via to its last one inside x1 to x2
proc vdta::local_bus {x1 x2 y} {
    variable reach
    set inside {}
    foreach x $reach([format %.3f $y]) {
        if {$x > $x1 && $x < $x2} {lappend inside $x}
    }
    set inside [lsort -real $inside]
    bus [expr {[lindex $inside 0] - 0.3}] [expr {[lindex $inside end] + 0.3}] $y
}

# Draw a metal3 trunk with a via2 on every listed bus
proc vdta::trunk {x ys} {
    set ys [lsort -real $ys]
    rect metal3 [expr {$x - 0.23}] [expr {[lindex $ys 0] - 0.21}] [expr {$x + 0.23}] [expr {[lindex $ys end] + 0.21}]
    foreach y $ys {
        via2 $x $y
    }
}

# Stack via1 and via2
proc vdta::stack {x y} {
    via1 $x $y
    via2 $x $y
}

# Generate a device once per size and place a copy of it
proc vdta::device {name type width length x y args} {
    variable cache
    variable count
    set key [list $type $width $length {*}$args]
    if {![info exists cache($key)]} {
        incr count
        box 0 0 0 0
        eval magic::gencell sky130::$type generated$count $args
        set cache($key) [instance list celldef generated$count]
        select cell generated$count
        delete
    }
    box 0 0 0 0
    getcell $cache($key) child 0 0 parent [fmt $x] [fmt $y]
    identify $name
}

proc vdta::mos {name type width length x y} {
    device $name sky130_fd_pr__$type $width $length $x $y \
        w $width l $length nf 1 guard 0 topc 0 botc 1
}

# Find the strip top and gate pad of a generated device
proc vdta::strip_top {type width y} {
    if {$type eq "pfet_01v8"} {
        return [expr {$y + $width / 2.0 + 0.18}]
    }
    return [expr {$y + $width / 2.0 + 0.155}]
}

proc vdta::gate_top {type width y} {
    if {$type eq "pfet_01v8"} {
        return [expr {$y - $width / 2.0 - 0.025}]
    }
    return [expr {$y - $width / 2.0 - 0.005}]
}

# Run a strip up to its bus and drop a via1 there
proc vdta::rise {x from y} {
    rect metal1 [expr {$x - 0.22}] [expr {$from - 0.4}] [expr {$x + 0.22}] [expr {$y + 0.21}]
    via1 $x $y
}

# Run a gate pad down to its bus
proc vdta::fall {x from y} {
    rect metal1 [expr {$x - 0.22}] [expr {$y - 0.21}] [expr {$x + 0.22}] $from
    via1 $x $y
}

# Place one transistor and wire it to its buses
proc vdta::wired_mos {name type width length x y left right gate} {
    mos $name $type $width $length $x $y
    set offset [expr {$length / 2.0 + 0.145}]
    set top [strip_top $type $width $y]
    if {$left ne ""} {
        rise [expr {$x - $offset}] $top $left
    }
    if {$right ne ""} {
        rise [expr {$x + $offset}] $top $right
    }
    fall $x [gate_top $type $width $y] $gate
}

# Place and wire a fold resistor
proc vdta::resistor {name length x from} {
    variable res_y
    variable vdd_bus
    device $name sky130_fd_pr__res_high_po_0p69 0.69 $length $x $res_y l $length viagb 0
    set reach [expr {$length / 2.0}]
    rect metal1 [expr {$x - 0.22}] [expr {$from - 0.4}] [expr {$x + 0.22}] [expr {$res_y - $reach}]
    rect metal1 [expr {$x - 0.22}] [expr {$res_y + $reach}] [expr {$x + 0.22}] [expr {$vdd_bus + 0.21}]
    via1 $x $vdd_bus
}

# Paint a substrate tap line
proc vdta::ptap_line {x1 x2 y} {
    box [fmt $x1] [fmt [expr {$y - 0.1}]] [fmt $x2] [fmt [expr {$y + 0.1}]]
    sky130::subconn_draw
    box [fmt [expr {$x1 + 0.1}]] [fmt [expr {$y - 0.085}]] [fmt [expr {$x2 - 0.1}]] [fmt [expr {$y + 0.085}]]
    sky130::mcon_draw
    rect metal1 $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
}

# Paint an n-well tap line
proc vdta::ntap_line {x1 x2 y} {
    rect nsc $x1 [expr {$y - 0.1}] $x2 [expr {$y + 0.1}]
    rect li [expr {$x1 - 0.08}] [expr {$y - 0.1}] [expr {$x2 + 0.08}] [expr {$y + 0.1}]
    rect nsd [expr {$x1 - 0.12}] [expr {$y - 0.225}] [expr {$x2 + 0.12}] [expr {$y + 0.225}]
}

# Paint an n-well tap column
proc vdta::ntap_column {x} {
    variable prow_y
    variable ntap_y
    set bottom [expr {$prow_y - 20}]
    rect nsc [expr {$x - 0.1}] $bottom [expr {$x + 0.1}] $ntap_y
    rect li [expr {$x - 0.1}] [expr {$bottom - 0.08}] [expr {$x + 0.1}] $ntap_y
    rect nsd [expr {$x - 0.225}] [expr {$bottom - 0.12}] [expr {$x + 0.225}] $ntap_y
}

# Contact the n-well tap line
proc vdta::ntap_contact {x} {
    variable ntap_y
    variable vdd_bus
    box [fmt [expr {$x - 0.3}]] [fmt [expr {$ntap_y - 0.085}]] [fmt [expr {$x + 0.3}]] [fmt [expr {$ntap_y + 0.085}]]
    sky130::mcon_draw
    rect metal1 [expr {$x - 0.3}] [expr {$ntap_y - 0.25}] [expr {$x + 0.3}] [expr {$ntap_y + 0.25}]
    stack $x $ntap_y
    trunk $x [list $ntap_y $vdd_bus]
}

# Draw a deep n-well 2.2 um around a p-well ring and tie its n-well ring to the bus at net_y
proc vdta::deep_nwell_ring {x1 y1 x2 y2 net_y} {
    set dnw_x1 [expr {$x1 - 2.2}]
    set dnw_y1 [expr {$y1 - 2.2}]
    box [fmt $dnw_x1] [fmt $dnw_y1] [fmt [expr {$x2 + 2.2}]] [fmt [expr {$y2 + 2.2}]]
    sky130::deep_nwell_draw
    set tap_x [expr {$dnw_x1 + 1.2}]
    set tap_y [expr {$dnw_y1 - 0.03}]
    box [fmt [expr {$tap_x - 0.3}]] [fmt [expr {$tap_y - 0.085}]] \
        [fmt [expr {$tap_x + 0.3}]] [fmt [expr {$tap_y + 0.085}]]
    sky130::mcon_draw
    stack $tap_x $tap_y
    trunk $tap_x [list $tap_y $net_y]
}

# Place a minimum-length nfet with its drain led up to a bus and its source
# led sideways on a bar, because its strips are too close for two stems.
# The source stem at x + side * 1.0 is left to the caller. Returns the bar top.
proc vdta::short_nmos {name width x y side drain_bus gate_bus} {
    mos $name nfet_01v8 $width 0.15 $x $y
    set bottom [expr {$y - $width / 2.0 + 0.155}]
    set top [expr {$y + $width / 2.0 + 0.155}]

    # source bar
    set near [expr {$x + $side * 0.105}]
    set far [expr {$x + $side * 1.22}]
    rect metal1 [expr {min($near, $far)}] $bottom [expr {max($near, $far)}] [expr {$bottom + 0.45}]

    # drain, narrow beside the source strip and full width above it
    set drain_x [expr {$x - $side * 0.22}]
    rect metal1 [expr {$drain_x - 0.115}] [expr {$top - 0.4}] [expr {$drain_x + 0.115}] [expr {$top + 0.2}]
    rect metal1 [expr {$drain_x - 0.22}] [expr {$top + 0.15}] [expr {$drain_x + 0.22}] [expr {$drain_bus + 0.21}]
    via1 $drain_x $drain_bus

    fall $x [gate_top nfet_01v8 $width $y] $gate_bus
    return [expr {$bottom + 0.45}]
}

# Draw one half of a transconductor unit at x0, with inp, inn and out on port buses
proc vdta::half {prefix x0 inp inn out} {
    variable pair_y
    variable cascode_y
    variable nrow_y
    variable prow_y
    variable pair_drainb
    variable pair_draina
    variable gate_vbcn
    variable pair_folda
    variable pair_foldb
    variable pair_tail
    variable gate_inp
    variable gate_inn
    variable gate_ib
    variable gate_diode
    variable gate_vbnc
    variable n_bus
    variable gate_vbp
    variable gate_vbpc
    variable p_bus
    variable tap_low
    variable tap_high
    variable port_y
    variable half_width

    # device sizes
    set input_w 12
    set input_l 4
    set icasc_w 2
    set tail_w 8
    set tail_l 2
    set fold_w 40
    set fold_l 1
    set fold_res_l 2
    set pcasc_w 40
    set pcasc_l 0.35
    set ncasc_w 8
    set ncasc_l 0.5
    set mirror_w 2
    set mirror_l 2

    # pitches and row starts
    set pair_pitch 5
    set n_pitch 3
    set p_pitch 2.4
    set column_gap 1.6
    set pair_x [expr {$x0 + 9}]
    set n_x [expr {$x0 + 15}]
    set p_x [expr {$x0 + 16.5}]

    # Keep the diode buses and trunk away from the output, because every
    # femtofarad there adds excess phase at 5 MHz.
    lassign $n_bus bus_tail bus_vss bus_diode bus_mirra bus_mirrb bus_out
    lassign $p_bus bus_pdiode bus_folda bus_foldb bus_pout

    # input pair, ABBA ABBA in its own p-well
    set pairs {
        A draina tail inp
        B tail drainb inn
        B drainb tail inn
        A tail draina inp
        A draina tail inp
        B tail drainb inn
        B drainb tail inn
        A tail draina inp
    }
    set bus_of [dict create draina $pair_draina drainb $pair_drainb inp $gate_inp inn $gate_inn]
    set fold_of [dict create draina $pair_folda drainb $pair_foldb]
    set offset [expr {$input_l / 2.0 + 0.145}]
    set top [strip_top nfet_01v8 $input_w $pair_y]
    set index 0
    set tail_stems {}
    foreach {side net_left net_right gate} $pairs {
        set x [expr {$pair_x + $index * $pair_pitch}]
        incr index
        mos ${prefix}_in$index nfet_01v8 $input_w $input_l $x $pair_y
        fall $x [gate_top nfet_01v8 $input_w $pair_y] [dict get $bus_of $gate]
        foreach net [list $net_left $net_right] sign {-1 1} {
            set stem [expr {$x + $sign * $offset}]
            if {$net eq "tail"} {
                rise $stem $top $pair_tail
                lappend tail_stems $stem
                continue
            }

            # Put each side's cascode straight above its pair device and run the
            # drain stem into the cascode source, to keep draina and drainb small.
            set bar_top [short_nmos ${prefix}_ic$index $icasc_w \
                             [expr {$stem - $sign * 1.0}] $cascode_y $sign \
                             [dict get $fold_of $net] $gate_vbcn]
            rect metal1 [expr {$stem - 0.22}] [expr {$top - 0.4}] [expr {$stem + 0.22}] $bar_top
            via1 $stem [dict get $bus_of $net]
        }
    }
    set pair_last [expr {$pair_x + ($index - 1) * $pair_pitch}]
    set half [expr {$input_l / 2.0 + 0.29}]
    set ring_x1 [expr {$pair_x - $half - 1.2}]
    set ring_x2 [expr {$pair_last + $half + 1.2}]
    set ring_y1 [expr {$pair_y - $input_w / 2.0 - 1.3}]
    set ring_y2 [expr {$cascode_y + 2.5}]

    # tie the p-well ring to the tail where its stems cross
    box [fmt $ring_x1] [fmt $ring_y1] [fmt $ring_x2] [fmt $ring_y2]
    sky130::subconn_guard_draw
    foreach x $tail_stems {
        rect mcon [expr {$x - 0.085}] [expr {$ring_y2 - 0.085}] \
            [expr {$x + 0.085}] [expr {$ring_y2 + 0.085}]
    }

    # Tie the deep n-well ring to the tail and not to vdd, because the p-well
    # junction at zero bias then carries no supply ripple into the tail.
    deep_nwell_ring $ring_x1 $ring_y1 $ring_x2 $ring_y2 $pair_tail

    # NMOS row, mirror and cascodes between the tail pairs
    set nrow {
        t tail tail vss ib
        t tail vss tail ib
        nca ncasc diode mirra vbnc
        na mirror mirra vss diode
        nb mirror vss mirrb diode
        ncb ncasc mirrb out vbnc
        t tail tail vss ib
        t tail vss tail ib
    }
    set bus_of [dict create tail $bus_tail vss $bus_vss mirra $bus_mirra mirrb $bus_mirrb \
                    diode $bus_diode out $bus_out]
    set gate_bus [dict create ib $gate_ib vbnc $gate_vbnc diode $gate_diode]
    set index 0
    foreach {role kind net_left net_right gate} $nrow {
        set x [expr {$n_x + $index * $n_pitch}]
        incr index
        wired_mos ${prefix}_${role}$index nfet_01v8 [set ${kind}_w] [set ${kind}_l] $x $nrow_y \
            [dict get $bus_of $net_left] [dict get $bus_of $net_right] [dict get $gate_bus $gate]
    }

    # PMOS row, cascodes between the fold pairs
    set prow {
        fa fold source folda
        fb fold source foldb
        ca pcasc folda pdiode
        cb pcasc foldb pout
        cb pcasc foldb pout
        ca pcasc folda pdiode
        fb fold source foldb
        fa fold source folda
    }
    set bus_of [dict create folda $bus_folda foldb $bus_foldb pdiode $bus_pdiode pout $bus_pout]
    set index 0
    set pmos_x {}
    foreach {role kind net_left net_right} $prow {
        set x [expr {$p_x + $index * $p_pitch + ($index >= 2) * $column_gap + ($index >= 6) * $column_gap}]
        incr index
        set name ${prefix}_${role}$index
        if {$kind eq "fold"} {
            wired_mos $name pfet_01v8 $fold_w $fold_l $x $prow_y "" [dict get $bus_of $net_right] $gate_vbp
            set source_x [expr {$x - $fold_l / 2.0 - 0.145}]
            resistor ${name}_r $fold_res_l $source_x [strip_top pfet_01v8 $fold_w $prow_y]
        } else {
            wired_mos $name pfet_01v8 $pcasc_w $pcasc_l $x $prow_y \
                [dict get $bus_of $net_left] [dict get $bus_of $net_right] $gate_vbpc
        }
        lappend pmos_x $x
    }

    # Bring the inputs up outside the pair, because a trunk across the pair
    # would cross the fold buses.
    trunk [expr {$x0 + 2}] [list $gate_inp $port_y($inp)]
    trunk [expr {$x0 + 3}] [list $gate_inn $port_y($inn)]

    # join the half's nets between rows, tail trunk between the fold trunks
    trunk [expr {$x0 + 22}] [list $pair_folda $bus_folda]
    trunk [expr {$x0 + 23.5}] [list $pair_tail $bus_tail]
    trunk [expr {$x0 + 25.6}] [list $pair_foldb $bus_foldb]
    trunk [expr {$x0 + 27.5}] [list $gate_diode $bus_diode $bus_pdiode]
    trunk [expr {$x0 + 31}] [list $bus_out $bus_pout $port_y($out)]

    # substrate taps and n-well contacts
    set vss_x [expr {$x0 + 48}]
    stack $vss_x $tap_low
    stack $vss_x $tap_high
    trunk $vss_x [list $tap_low $bus_vss $tap_high]
    set first_p [lindex $pmos_x 0]
    ntap_contact [expr {$first_p - 1.8}]

    # local buses
    foreach y [list $gate_inp $gate_inn $pair_draina $pair_drainb $pair_folda $pair_foldb $pair_tail $gate_diode \
                   $bus_tail $bus_mirra $bus_mirrb $bus_diode $bus_out \
                   $bus_folda $bus_foldb $bus_pdiode $bus_pout] {
        local_bus $x0 [expr {$x0 + $half_width}] $y
    }

    # Put n-well tap columns beside each PMOS pair and the cascodes, because
    # the tap line alone leaves the middle of the 40 um devices more than 15 um away (LU.3).
    ntap_column [expr {$first_p - 1.8}]
    ntap_column [expr {[lindex $pmos_x 1] + 2.16}]
    ntap_column [expr {[lindex $pmos_x 5] + 1.84}]
    ntap_column [expr {[lindex $pmos_x end] + 2.2}]
}

# Place two fold resistors in series and run the pair's far end to vdd
proc vdta::series_resistor {name length x_a x_b from} {
    variable res_y
    variable vdd_bus
    device ${name}A sky130_fd_pr__res_high_po_0p69 0.69 $length $x_a $res_y l $length viagb 0
    device ${name}B sky130_fd_pr__res_high_po_0p69 0.69 $length $x_b $res_y l $length viagb 0
    set reach [expr {$length / 2.0}]
    set top [expr {$res_y + $reach}]
    set bottom [expr {$res_y - $reach}]

    # source to the first resistor, link across the tops
    rect metal1 [expr {$x_a - 0.22}] [expr {$from - 0.4}] [expr {$x_a + 0.22}] $bottom
    rect metal1 [expr {$x_a - 0.22}] $top [expr {$x_a + 0.22}] [expr {$top + 0.7}]
    rect metal1 [expr {$x_b - 0.22}] $top [expr {$x_b + 0.22}] [expr {$top + 0.7}]
    rect metal1 [expr {$x_a - 0.22}] [expr {$top + 0.26}] [expr {$x_b + 0.22}] [expr {$top + 0.7}]

    # Take the second resistor's bottom end up to vdd on metal2, because the
    # metal1 link already blocks the straight path over the tops.
    set low [expr {$bottom - 1.2}]
    rect metal1 [expr {$x_b - 0.22}] [expr {$low - 0.21}] [expr {$x_b + 0.22}] $bottom
    via1 $x_b $low
    rect metal2 [expr {$x_b - 0.25}] [expr {$low - 0.25}] [expr {$x_b + 0.25}] [expr {$vdd_bus + 0.25}]
}

# Draw the bias section at x0
proc vdta::bias {x0} {
    variable nrow_y
    variable prow_y
    variable gate_ib
    variable gate_vbnc
    variable gate_vbcn
    variable p_vbcn
    variable low_y
    variable low_vcn
    variable low_srccn
    variable low_vdd
    variable low_vbcn
    variable low_vcm
    variable port_y
    variable n_bus
    variable n_vbl
    variable gate_vbp
    variable gate_vbpc
    variable gate_vbl
    variable p_bus
    variable p_vbl
    variable tap_low
    variable tap_high
    variable vdd_bus

    # device sizes
    set nt_w 8
    set nt_l 2
    set half_nt_w 4
    set quarter_ncasc_w 2
    set quarter_ncasc_l 0.5
    set replica_n_w 0.42
    set replica_n_l 5
    set fold_w 40
    set fold_l 1
    set replica_half_w 23
    set quarter_pcasc_w 20
    set quarter_pcasc_l 0.35
    set replica_p_w 1.75
    set replica_p_l 1
    set fold_res_l 2
    set srccn_w 2.67
    set srccn_l 2
    set follower_w 4
    set follower_l 4
    set vcn_w 0.42
    set vcn_l 8
    set replica_c_w 0.67
    set bypass_w 5
    set bypass_l 10

    set width 33
    lassign $n_bus bus_ib bus_vss bus_vbp bus_vbpc bus_vbnc bus_srcnc
    lassign $p_bus bus_pvbp bus_pvbpc bus_pvbnc bus_srcpc

    # NMOS references, the ib diode split to both ends
    wired_mos XMB1A nfet_01v8 $nt_w $nt_l [expr {$x0 + 3}] $nrow_y $bus_ib $bus_vss $gate_ib
    wired_mos XMB2 nfet_01v8 $nt_w $nt_l [expr {$x0 + 6.2}] $nrow_y $bus_vbp $bus_vss $gate_ib
    wired_mos XMB4 nfet_01v8 $half_nt_w $nt_l [expr {$x0 + 9.4}] $nrow_y $bus_vbpc $bus_vss $gate_ib
    wired_mos XMB8 nfet_01v8 $half_nt_w $nt_l [expr {$x0 + 12.6}] $nrow_y $n_vbl $bus_vss $gate_ib
    wired_mos XMB7 nfet_01v8 $quarter_ncasc_w $quarter_ncasc_l [expr {$x0 + 15.4}] $nrow_y \
        $bus_vbnc $bus_srcnc $gate_vbnc
    wired_mos XQB8 nfet_01v8 $replica_n_w $replica_n_l [expr {$x0 + 19.7}] $nrow_y \
        $bus_srcnc $bus_vss $gate_vbnc
    wired_mos XMB1B nfet_01v8 $nt_w $nt_l [expr {$x0 + 25.9}] $nrow_y $bus_ib $bus_vss $gate_ib

    # PMOS references and their degeneration
    set x [expr {$x0 + 3}]
    wired_mos XMB3 pfet_01v8 $replica_half_w $fold_l $x $prow_y "" $bus_pvbp $gate_vbp
    set source [expr {$x - $fold_l / 2.0 - 0.145}]
    series_resistor XRB3 $fold_res_l $source [expr {$source + 2.4}] [strip_top pfet_01v8 $replica_half_w $prow_y]
    wired_mos XMB5 pfet_01v8 $quarter_pcasc_w $quarter_pcasc_l [expr {$x0 + 6}] $prow_y \
        $bus_srcpc $bus_pvbpc $gate_vbpc
    set x [expr {$x0 + 9}]
    wired_mos XQB9 pfet_01v8 $replica_p_w $replica_p_l $x $prow_y "" $bus_srcpc $gate_vbpc
    set source [expr {$x - $replica_p_l / 2.0 - 0.145}]
    series_resistor XRB5 [expr {2 * $fold_res_l}] $source [expr {$source + 2.4}] \
        [strip_top pfet_01v8 $replica_p_w $prow_y]

    # vbl diode and the vbnc source, three fold units each off vdd
    set index 0
    foreach name {XMB9A XMB9B XMB9C} {
        wired_mos $name pfet_01v8 $fold_w $fold_l [expr {$x0 + 14 + $index * 2.4}] $prow_y $vdd_bus $p_vbl $gate_vbl
        incr index
    }
    foreach name {XMB6A XMB6B XMB6C} {
        wired_mos $name pfet_01v8 $fold_w $fold_l [expr {$x0 + 14 + $index * 2.4}] $prow_y $vdd_bus $bus_pvbnc $gate_vbl
        incr index
    }

    # vbcn source and its tail copy
    wired_mos XMB10 pfet_01v8 $fold_w $fold_l [expr {$x0 + 14 + $index * 2.4}] $prow_y $vdd_bus $p_vbcn $gate_vbl
    set bus_srccn $bus_srcnc
    wired_mos XMB14 nfet_01v8 $srccn_w $srccn_l [expr {$x0 + 29.1}] $nrow_y $bus_srccn $bus_vss $gate_ib

    # vbcn stack under the rows, in its own p-well
    wired_mos XMB13 nfet_01v8 $follower_w $follower_l [expr {$x0 + 7}] $low_y $low_vdd $low_srccn $low_vcm
    wired_mos XQB12 nfet_01v8 $vcn_w $vcn_l [expr {$x0 + 16}] $low_y $low_vcn $low_srccn $low_vbcn
    set x [expr {$x0 + 24}]
    set bar_top [short_nmos XMB11 $replica_c_w $x $low_y -1 $gate_vbcn $low_vbcn]
    set bottom [expr {$low_y - $replica_c_w / 2.0 + 0.155}]
    rect metal1 [expr {$x - 1.22}] $bottom [expr {$x - 0.78}] [expr {$low_vcn + 0.21}]
    via1 [expr {$x - 1.0}] $low_vcn

    # Draw the vbcn bypass as two fingers of W = 5 um on the substrate above the
    # stack, because a single 10 um finger does not fit between the deep n-well and tap_low.
    set x [expr {$x0 + 15}]
    set y 10
    device XCB1 sky130_fd_pr__nfet_01v8 $bypass_w $bypass_l $x $y \
        w $bypass_w l $bypass_l nf 2 guard 0 topc 0 botc 1

    # run the strips up into tap_low
    set top [strip_top nfet_01v8 $bypass_w $y]
    foreach side {-1 0 1} {
        set strip_x [expr {$x + $side * ($bypass_l + 0.29)}]
        rect metal1 [expr {$strip_x - 0.22}] [expr {$top - 0.4}] [expr {$strip_x + 0.22}] [expr {$tap_low + 0.25}]
    }

    # join the gate pads and drop them to vbcn
    set pad [expr {[gate_top nfet_01v8 $bypass_w $y] - 0.23}]
    rect metal1 [expr {$x - $bypass_l - 0.125}] [expr {$pad - 0.3}] [expr {$x + $bypass_l + 0.125}] [expr {$pad + 0.1}]
    fall [expr {$x - $bypass_l / 2.0 - 0.145}] $pad $gate_vbcn

    # tie the p-well ring to srccn where its stems cross
    set ring_x1 [expr {$x0 + 3.5}]
    set ring_x2 [expr {$x0 + 26}]
    set ring_y1 [expr {$low_y - $follower_w / 2.0 - 1.3}]
    set ring_y2 [expr {$low_y + $follower_w / 2.0 + 1.5}]
    box [fmt $ring_x1] [fmt $ring_y1] [fmt $ring_x2] [fmt $ring_y2]
    sky130::subconn_guard_draw
    foreach x [list [expr {$x0 + 7 + $follower_l / 2.0 + 0.145}] [expr {$x0 + 16 + $vcn_l / 2.0 + 0.145}]] {
        rect mcon [expr {$x - 0.085}] [expr {$ring_y2 - 0.085}] [expr {$x + 0.085}] [expr {$ring_y2 + 0.085}]
    }

    # Tie this deep n-well ring to srccn as well, for the same reason as the halves' rings.
    deep_nwell_ring $ring_x1 $ring_y1 $ring_x2 $ring_y2 $low_srccn

    # join the vbcn stack to the rows and the ports
    trunk [expr {$x0 + 1.7}] [list $low_vcm $port_y(vcm)]
    trunk [expr {$x0 + 7 - $follower_l / 2.0 - 0.145}] [list $low_vdd $vdd_bus]
    trunk [expr {$x0 + 25.2}] [list $low_vbcn $gate_vbcn $p_vbcn]
    trunk [expr {$x0 + 27.2}] [list $low_srccn $bus_srccn]

    # join the bias nets between rows
    trunk [expr {$x0 + 18}] [list $gate_ib $bus_ib]
    trunk [expr {$x0 + 19}] [list $bus_vbp $gate_vbp $bus_pvbp]
    trunk [expr {$x0 + 20}] [list $bus_vbpc $gate_vbpc $bus_pvbpc]
    trunk [expr {$x0 + 21}] [list $gate_vbnc $bus_vbnc $bus_pvbnc]
    trunk [expr {$x0 + 22}] [list $n_vbl $gate_vbl $p_vbl]
    set vss_x [expr {$x0 + 23}]
    stack $vss_x $tap_low
    stack $vss_x $tap_high
    trunk $vss_x [list $tap_low $bus_vss $tap_high]

    # n-well taps, a column past the last fold unit for LU.3
    ntap_contact [expr {$x0 + 0.7}]
    ntap_column [expr {$x0 + 0.7}]
    ntap_column [expr {$x0 + 11.5}]
    ntap_column [expr {$x0 + 30.6}]

    # local buses
    foreach y [list $bus_ib $bus_vbp $bus_vbpc $bus_vbnc $n_vbl \
                   $bus_pvbp $bus_pvbpc $bus_pvbnc $bus_srcpc $p_vbl $gate_vbl $p_vbcn \
                   $low_vcn $low_srccn $low_vdd $low_vbcn $low_vcm] {
        local_bus $x0 [expr {$x0 + $width}] $y
    }

    # Draw srcnc and srccn as two local buses, because they share one height.
    local_bus $x0 [expr {$x0 + 24}] $bus_srcnc
    local_bus [expr {$x0 + 24}] [expr {$x0 + $width}] $bus_srccn
}

# Draw a VDTA from its halves, each given as {name inp inn out} in placement order
proc vdta::cell {cell ports halves} {
    variable gate_ib
    variable gate_vbnc
    variable gate_vbcn
    variable vss_bus
    variable gate_vbp
    variable gate_vbpc
    variable vdd_bus
    variable tap_low
    variable tap_high
    variable ntap_y
    variable port_y
    variable prow_y
    variable half_width
    variable gap

    load $cell -silent
    box 0 0 0 0

    # Put the bias in the middle of the row, so that its gate buses reach
    # both ends in half the length and the halves stay symmetric about it.
    set middle [expr {[llength $halves] / 2}]
    set x 0
    set index 0
    foreach spec $halves {
        if {$index == $middle} {
            set x [expr {$x + $gap}]
            bias $x

            # Start the next half past whatever the bias drew, so that its width can change
            select top cell
            units microns
            set x [expr {[lindex [box values] 2] + $gap}]
            units internal
        }
        incr index
        lassign $spec name inp inn out
        half $name $x $inp $inn $out
        set x [expr {$x + $half_width}]
    }
    set cell_width $x

    # shared buses and tap lines
    set left 0.2
    set right [expr {$cell_width - 0.2}]
    foreach y [list $gate_ib $gate_vbnc $gate_vbcn $vss_bus $gate_vbp $gate_vbpc $vdd_bus] {
        bus $left $right $y
    }
    foreach port $ports {
        if {[info exists port_y($port)]} {
            bus $left $right $port_y($port)
        }
    }
    ptap_line $left $right $tap_low
    ptap_line $left $right $tap_high

    # one n-well under every PMOS with its tap line at the top
    rect nwell 0 [expr {$prow_y - 20.6}] $cell_width [expr {$ntap_y + 0.6}]
    ntap_line 0.3 [expr {$cell_width - 0.3}] $ntap_y

    # label the ports on their buses
    set label_y [dict create ib $gate_ib vdd $vdd_bus vss $vss_bus]
    set order 0
    foreach port $ports {
        incr order
        if {[info exists port_y($port)]} {
            set y $port_y($port)
        } else {
            set y [dict get $label_y $port]
        }
        set x [expr {1 + $order}]
        box [fmt $x] [fmt [expr {$y - 0.1}]] [fmt [expr {$x + 0.2}]] [fmt [expr {$y + 0.1}]]
        label $port c metal2
        port make $order
    }

    # Write the GDS before any DRC in this session, because a GDS written after
    # drc(full) lost the resistor marker (86/20) in an earlier cell.
    select top cell
    writeall force
    cif ostyle gdsii
    gds write ../../gds/$cell.gds
}
