# device sizes of the schematic
set finger_width 5.0
set finger_length 0.15
set main_fingers 72
set aux_fingers 96
set cascode_finger_width 10.0
set cascode_length 0.5
set cascode_fingers 120
set cascode_groups 4
set shift_main_units 2
set shift_aux_units 2
set shift_unit_width 30.0
set shift_unit_length 25.0
set neutral_size 11.0
set decap_size 29.0
set feed_width 3.0
set feed_length 1.4
set load_width 4.0
set load_length 41.6
set middle_size 25.0
set snubber_size 10.0
set snubber_length 8.32

# wire sizing
# The kit gives no electromigration limits, so the output buses use 1.5 mA/um on met4 and
# 2.3 mA/um on met5, values estimated for this aluminium stack, against the 90 mA drain peak.
set drain_peak_ma 90.0
set met4_ma_per_um 1.5
set met5_ma_per_um 2.3
set output_bus [expr {ceil($drain_peak_ma / ($met4_ma_per_um + $met5_ma_per_um))}]
set cascode_source 6.0
set gate_trunk 2.0
set load_rms_ma 5.0
set load_wire [expr {max(2.0, ceil($load_rms_ma / $met5_ma_per_um))}]

# row pattern, each device in four groups
set thin_row {main_p aux_n main_n aux_p main_n aux_p main_p aux_n aux_n main_p aux_p main_n aux_p main_n aux_n main_p}
foreach total [list $main_fingers $aux_fingers] {
    if {$total % 4} {error "$total fingers do not split into four groups"}
}
set group_fingers(main) [expr {$main_fingers / 4}]
set group_fingers(aux) [expr {$aux_fingers / 4}]

# drawing procedures shared with the other drawn block
source [file join [file dirname [info script]] drawing.tcl]
set thin_pitch [thin_pitch $finger_length]
set cascode_pitch [cascode_pitch $cascode_length]

cellname create titra_output_stage
load titra_output_stage

# heights above the row centre, mirrored below for the negative side
set half [expr {$finger_width / 2.0}]
set thin_tap [expr {$half + 0.75}]
set aux_trunk_low [expr {$half + 1.7}]
set main_trunk_low [expr {$aux_trunk_low + $gate_trunk + 0.4}]
set trunk_top [expr {$main_trunk_low + $gate_trunk}]
set cascode_source_low [expr {$trunk_top + 0.4}]
set cascode_source_high [expr {$cascode_source_low + $cascode_source}]
set cascode_half [expr {$cascode_finger_width / 2.0}]
set cascode_centre [expr {$cascode_source_high + 1.0 + $cascode_half}]
set cascode_edge [expr {$cascode_centre + $cascode_half}]
set cell_top [expr {$cascode_centre + 0.4 + $output_bus}]

# main and auxiliary rows
set thin_cell [dict create]
foreach kind {main aux} {
    dict set thin_cell $kind [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
        w $finger_width l $finger_length nf $group_fingers($kind) guard 0]
}
set x 0.0
foreach code $thin_row {
    lassign [split $code _] kind side
    set s [expr {$side eq "p" ? 1 : -1}]
    set n $group_fingers($kind)
    set first [expr {$x + 0.6}]
    set last [expr {$first + $n * $thin_pitch}]
    place [dict get $thin_cell $kind] [expr {($first + $last) / 2.0}] 0

    # gate contacts alternate, odd fingers below and even fingers above
    set top_end [expr {$first + (($n / 2) * 2 - 0.5) * $thin_pitch + 0.145}]
    set bottom_end [expr {$first + ((($n - 1) / 2) * 2 + 0.5) * $thin_pitch + 0.145}]
    rect m1 $x [expr {$half + 0.16}] $top_end [expr {$half + 0.39}]
    rect m1 $x [expr {-$half - 0.16}] $bottom_end [expr {-$half - 0.39}]
    set trunk [expr {$kind eq "main" ? $main_trunk_low : $aux_trunk_low}]
    rect m1 $x [expr {-$s * ($half + 0.39)}] [expr {$x + 0.3}] [expr {$s * ($trunk + $gate_trunk)}]
    rect m2c [expr {$x + 0.02}] [expr {$s * ($trunk + 0.2)}] [expr {$x + 0.28}] \
        [expr {$s * ($trunk + $gate_trunk - 0.2)}]

    # drains to the cascode sources of this side, sources to vss
    thin_strips $first $n $s $thin_pitch $half $cascode_source_low
    set x [expr {$last + 0.3}]
}
set row_width $x

# cross-coupled neutralization beyond the right end of the rows
# Each unit sits on its own side with its top plate on that side's cascode sources, and its
# bottom plate reaches the other side's main trunk on metal 3 under the vss band.
set neutral_cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $neutral_size l $neutral_size]
set neutral_half [expr {$neutral_size / 2.0 + 0.93}]
set neutral_centre [expr {$trunk_top + 1.0 + $neutral_size / 2.0}]
set neutral_first [expr {$row_width + 2.0 + $neutral_half}]
set neutral_second [expr {$neutral_first + 2 * $neutral_half + 2.0}]
# The strap to the top plate stays 0.6 um below the link pads, whatever the unit's size.
set neutral_strap [expr {min($neutral_centre, $cascode_source_high + 1.1 - 3.0)}]
foreach {xn s} [list $neutral_first 1 $neutral_second -1] {
    set yn [expr {$s * $neutral_centre}]
    set ys [expr {$s * $neutral_strap}]
    place $neutral_cell $xn $yn
    rect m4 [expr {$row_width - 3.0}] [expr {$ys - 3.0}] [expr {$xn - 2.0}] [expr {$ys + 3.0}]
    rect via3 [expr {$row_width - 2.8}] [expr {$s * max($neutral_centre - 2.8, $cascode_source_low + 0.2)}] \
        [expr {$row_width - 0.2}] [expr {$s * min($neutral_centre + 2.8, $cascode_source_high - 0.2)}]
    rect m3 [expr {$xn - 1.5}] [expr {$s * ($neutral_centre - $neutral_size / 2.0)}] [expr {$xn + 1.5}] \
        [expr {-$s * $trunk_top}]
    rect m2 $row_width [expr {-$s * $main_trunk_low}] [expr {$xn + 1.5}] [expr {-$s * $trunk_top}]
    rect m3c [expr {$xn - 1.3}] [expr {-$s * ($main_trunk_low + 0.2)}] [expr {$xn + 1.3}] \
        [expr {-$s * ($trunk_top - 0.2)}]
}

# vss spines at both ends of the rows, with the band over the main and auxiliary row
set spine_width 5.0
set spine_gap 2.0
set left_spine [expr {-$spine_gap - $spine_width}]
set right_inner [expr {$neutral_second + $neutral_half + 2.0}]
set right_spine [expr {$right_inner + $spine_width}]
set spine_top [expr {$cascode_edge + 2.0}]
foreach x1 [list $left_spine $right_inner] {
    stack m3 m5 $x1 [expr {-$spine_top}] [expr {$x1 + $spine_width}] $spine_top
}
stack m4 m5 $left_spine [expr {-$trunk_top}] $right_spine $trunk_top

# substrate taps along every row, tied to the spines
set tap_rows [list [list lv $thin_tap] [list mv [expr {$cascode_edge + 1.5}]] \
    [list mv [expr {$cascode_centre - $cascode_half - 2.0}]]]
substrate_taps $tap_rows $left_spine $right_inner $spine_width

# cascodes above the positive drains and below the negative ones
set decap_cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $decap_size l $decap_size]
set decap_half [expr {$decap_size / 2.0 + 0.93}]
set gate_bar 2.0
set rail_width 1.5
set gate_plate_low [expr {$cell_top + 0.5}]
set gate_plate_end [expr {$cell_top + 4.0}]
# metal 5 keeps 1.6 um from the output bus
set gate_landing [expr {$cell_top + 1.6}]
set return_low [expr {$gate_plate_end + 0.5}]
set return_high [expr {$return_low + 2.5}]
set decap_centre [expr {$return_high + $decap_half}]
# the turned unit's top plate reaches this far toward the stage
set decap_plate [expr {$decap_size / 2.0 - 0.93}]
# link pads between the cascode source strap and the output bus, clear of the neutralization
set link_width 12.0
set link_low [expr {$cascode_source_high + 1.7}]
set link_high [expr {$cascode_centre - 0.1}]
set base [expr {$cascode_fingers / $cascode_groups}]
set extra [expr {$cascode_fingers % $cascode_groups}]
for {set g 0} {$g < $cascode_groups} {incr g} {
    set n [expr {$base + ($g < $extra ? 1 : 0)}]
    set cascode_cell($g) [magic::gencell_makecell sky130::sky130_fd_pr__nfet_g5v0d10v5 \
        w $cascode_finger_width l $cascode_length nf $n guard 0 topc 1 botc 1]
    set cascode_count($g) $n
}
foreach s {1 -1} {
    set yc [expr {$s * $cascode_centre}]
    for {set g 0} {$g < $cascode_groups} {incr g} {
        set n $cascode_count($g)
        set xc [expr {$row_width * ($g + 0.5) / $cascode_groups}]
        place $cascode_cell($g) $xc $yc
        cascode_strips $xc $yc $s $n $cascode_pitch $cascode_half $cascode_source_high
    }

    # gate rails and decoupling of each group
    # Two narrow straps at the group's ends run under the output bus to a plate beyond it. A
    # plate under the bus would be drain-gate capacitance, and 230 fF more of it took mu below one.
    set plates {}
    for {set g 0} {$g < $cascode_groups} {incr g} {
        set xc [expr {$row_width * ($g + 0.5) / $cascode_groups}]
        set span [expr {$cascode_count($g) * $cascode_pitch / 2.0}]
        set left [expr {$xc - $span - 0.6 - $gate_bar}]
        set right [expr {$xc + $span + 0.6 + $gate_bar}]
        lappend plates $left $right
        set inner_rail [expr {$yc - $s * ($cascode_half + 0.16)}]
        set outer_rail [expr {$yc + $s * ($cascode_half + 0.16)}]
        set inner_edge [expr {$inner_rail - $s * $rail_width}]
        rect m1 $left $inner_rail $right $inner_edge
        stack m1 m2 $left $outer_rail $right [expr {$outer_rail + $s * $rail_width}]
        foreach x1 [list $left [expr {$right - $gate_bar}]] {
            rect m1 $x1 $inner_edge [expr {$x1 + $gate_bar}] $outer_rail
            stack m1 m2 $x1 $outer_rail [expr {$x1 + $gate_bar}] [expr {$s * $gate_plate_end}]
        }
        stack m1 m4 $left [expr {$s * $gate_plate_low}] $right [expr {$s * $gate_plate_end}]

        # unit beyond the return bar, reached on metal 5 over its bottom-plate strip
        set yd [expr {$s * $decap_centre}]
        place $decap_cell $xc $yd [expr {$s > 0 ? "90" : "270"}]
        stack m4 m5 [expr {$left + 1.0}] [expr {$s * $gate_landing}] [expr {$right - 1.0}] \
            [expr {$s * $gate_plate_end}]
        stack m4 m5 [expr {$xc - 12.0}] [expr {$yd - $s * ($decap_plate - 0.6)}] [expr {$xc + 12.0}] \
            [expr {$yd - $s * ($decap_plate - 4.0)}]
        rect m5 [expr {$xc - 12.0}] [expr {$s * $gate_landing}] [expr {$xc + 12.0}] \
            [expr {$yd - $s * ($decap_plate - 4.0)}]
    }

    # decoupling return
    # Each unit's bottom-plate strip faces the stage and sits on one bar, and links in the gaps
    # between the gate plates take the bar under the output bus to metal 4 pads just above the
    # cascode source strap, so that every unit returns toward the main sources within about 40 um.
    set first_link [expr {$left_spine + $spine_width + 2.5}]
    set last_link [expr {$row_width - 3.3}]
    set links [list $first_link [expr {[lindex $plates 0] - 1.0}]]
    for {set g 1} {$g < $cascode_groups} {incr g} {
        set middle [expr {([lindex $plates [expr {2 * $g - 1}]] + [lindex $plates [expr {2 * $g}]]) / 2.0}]
        lappend links [expr {$middle - $link_width / 2.0}] [expr {$middle + $link_width / 2.0}]
    }
    lappend links [expr {[lindex $plates end] + 0.5}] $last_link
    rect m3 $first_link [expr {$s * $return_low}] $last_link [expr {$s * $return_high}]
    foreach {x1 x2} $links {
        rect m3 $x1 [expr {$s * $link_low}] $x2 [expr {$s * $return_low}]
        stack m3 m4 $x1 [expr {$s * $link_low}] $x2 [expr {$s * $link_high}]
    }

    # cascode sources and output bus
    stack m2 m3 0 [expr {$s * $cascode_source_low}] $row_width [expr {$s * $cascode_source_high}]
    stack m4 m5 0 [expr {$yc + $s * 0.4}] $row_width [expr {$s * $cell_top}]
}

# stabilizing load in a column beyond the right spine
# The generator ends each body in a 2.15 um contact head, and the two inner heads meet on the
# centre line as the floating midpoint.
set load_cell [magic::gencell_makecell sky130::sky130_fd_pr__res_generic_po \
    w $load_width l $load_length guard 0]
set load_head 2.15
set load_gap 1.0
set load_x [expr {$right_spine + 4.0 + $load_width / 2.0}]
set load_left [expr {$load_x - $load_width / 2.0}]
set load_right [expr {$load_x + $load_width / 2.0}]
set load_inner [expr {$load_gap / 2.0 + $load_head}]
set load_outer [expr {$load_inner + $load_length + $load_head}]
foreach s {1 -1} {
    place $load_cell $load_x [expr {$s * ($load_gap / 2.0 + $load_head + $load_length / 2.0)}]
    stack m1 m5 $load_left [expr {$s * ($load_outer - $load_head)}] $load_right [expr {$s * $load_outer}]
    rect m5 [expr {$row_width - $load_wire}] [expr {$s * ($load_outer - $load_wire)}] \
        $load_right [expr {$s * $load_outer}]
}
rect m1 $load_left [expr {-$load_inner}] $load_right $load_inner
box values [um $load_left] [um -1.0] [um $load_right] [um 1.0]
label stabilize c m1

# common-mode bypass of the load's midpoint, beside the column with its strip facing away
# The bottom plate returns on a metal 5 tongue of the vss band that crosses over the column.
set middle_cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $middle_size l $middle_size]
set middle_half [expr {$middle_size / 2.0 + 0.93}]
set middle_x [expr {$load_right + 1.5 + $middle_half}]
place $middle_cell $middle_x 0
stack m1 m4 $load_left -1.5 $load_right 1.5
rect m4 $load_right -1.5 [expr {$middle_x - $middle_size / 2.0 + 2.27}] 1.5
stack m4 m5 [expr {$middle_x + $middle_half - 0.5}] -6.0 [expr {$middle_x + $middle_half + 2.5}] 6.0
rect m5 $right_inner -6.0 [expr {$middle_x + $middle_half + 2.5}] 6.0

# damping halves from each drain to the midpoint, a snubber unit on each side of the bypass
# Each unit's top plate meets the bypass's top plate on metal 4, its strip faces away, and the
# resistor above it reaches the output wire.
set snubber_cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $snubber_size l $snubber_size]
set snubber_half [expr {$snubber_size / 2.0 + 0.93}]
set snubber_resistor [magic::gencell_makecell sky130::sky130_fd_pr__res_generic_po \
    w $load_width l $snubber_length guard 0]
set middle_edge [expr {$middle_size / 2.0 + 0.2}]
foreach s {1 -1} {
    set ys [expr {$s * ($middle_edge + 1.5 + $snubber_half)}]
    place $snubber_cell $middle_x $ys [expr {$s > 0 ? "270" : "90"}]
    rect m4 [expr {$middle_x - 3.0}] [expr {$s * ($middle_edge - 3.0)}] [expr {$middle_x + 3.0}] \
        [expr {$ys - $s * ($snubber_size / 2.0 - 3.5)}]
    set strip [expr {$ys + $s * $snubber_half}]
    set body_low [expr {$strip + $s * (1.0 + $load_head)}]
    set body_high [expr {$body_low + $s * $snubber_length}]
    place $snubber_resistor $middle_x [expr {($body_low + $body_high) / 2.0}]
    set head_left [expr {$middle_x - $load_width / 2.0}]
    set head_right [expr {$middle_x + $load_width / 2.0}]
    stack m1 m3 $head_left [expr {$body_low - $s * $load_head}] $head_right $body_low
    rect m3 $head_left [expr {$strip - $s * 0.8}] $head_right [expr {$body_low - $s * $load_head}]
    stack m1 m5 $head_left $body_high $head_right [expr {$body_high + $s * $load_head}]
    rect m5 $head_left $body_high $head_right [expr {$s * $load_outer}]
    rect m5 $load_right [expr {$s * ($load_outer - $load_wire)}] $head_right [expr {$s * $load_outer}]
}

# gate trunks from the level-shift capacitors across the rows
set shift_half [expr {$shift_unit_width / 2.0 + 0.93}]
set shift_height [expr {$shift_unit_length + 0.4}]
set shift_cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 \
    w $shift_unit_width l $shift_unit_length]
set feed_cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p69 \
    w $feed_width l $feed_length]
set feed_pad [expr {$feed_length / 2.0 + 0.9975}]
set feed_pitch [expr {$feed_width + 2.5}]
set feed_first [expr {$left_spine - 2.5}]
set shift_right [expr {$feed_first - 3 * $feed_pitch - 2.5}]
set units [concat [lrepeat $shift_aux_units aux] [lrepeat $shift_main_units main]]
set shift_left [expr {$shift_right - [llength $units] * ($shift_half * 2 + 1.5) + 1.5}]
# The vb_aux line stays 8 um below the trunk centre, where the first 6 um feeds ended, and the
# shorter feeds reach it on metal 1.
set aux_line [expr {abs($aux_trunk_low + $gate_trunk / 2.0 - 7.995)}]

foreach s {1 -1} {
    set reach(main) $row_width
    set reach(aux) $row_width
    set i 0
    foreach kind $units {
        set xu [expr {$shift_right - $shift_half - $i * ($shift_half * 2 + 1.5)}]
        set low [expr {$trunk_top + 0.8}]
        set yu [expr {$s * ($low + $shift_height / 2.0)}]
        place $shift_cell $xu $yu
        set trunk [expr {$kind eq "main" ? $main_trunk_low : $aux_trunk_low}]
        rect m3 [expr {$xu - 4.0}] [expr {$s * $trunk}] [expr {$xu + 4.0}] [expr {$s * ($low + 0.5)}]
        rect m3c [expr {$xu - 3.8}] [expr {$s * ($trunk + 0.2)}] [expr {$xu + 3.8}] \
            [expr {$s * ($trunk + $gate_trunk - 0.2)}]
        rect m4 [expr {$xu - 4.0}] [expr {$s * ($low + $shift_height - 1.5)}] [expr {$xu + 4.0}] \
            [expr {$s * ($low + $shift_height + 2.2)}]
        set reach($kind) [expr {$xu - 4.5}]
        incr i
    }
    set bar [expr {$low + $shift_height + 1.2}]
    rect m4 $shift_left [expr {$s * $bar}] $shift_right [expr {$s * ($bar + 2.0)}]
    foreach kind {main aux} {
        set trunk [expr {$kind eq "main" ? $main_trunk_low : $aux_trunk_low}]
        rect m2 $reach($kind) [expr {$s * $trunk}] $row_width [expr {$s * ($trunk + $gate_trunk)}]
    }

    # gate feeds from vb_main and vb_aux
    foreach {kind column} {main 0 aux 2} {
        set xr [expr {$feed_first - ($column + ($s > 0 ? 0 : 1)) * $feed_pitch}]
        set trunk [expr {$kind eq "main" ? $main_trunk_low : $aux_trunk_low}]
        set centre [expr {$s * ($trunk + $gate_trunk / 2.0 - $feed_pad)}]
        place $feed_cell $xr $centre
        rect m2c [expr {$xr - 0.3}] [expr {$s * ($trunk + 0.3)}] [expr {$xr + 0.3}] \
            [expr {$s * ($trunk + $gate_trunk - 0.3)}]
        set free [expr {$centre - $s * $feed_pad}]
        set line [expr {$kind eq "main" ? 0.0 : -$s * $aux_line}]
        set line_end [expr {$line + ($line < $free ? -0.45 : 0.45)}]
        rect m1 [expr {$xr - 0.45}] $free [expr {$xr + 0.45}] $line_end
        rect m2c [expr {$xr - 0.3}] [expr {$line - 0.3}] [expr {$xr + 0.3}] [expr {$line + 0.3}]
        rect m2 $shift_left [expr {$line - 0.4}] [expr {$xr + 0.45}] [expr {$line + 0.4}]
    }
}
rect m3 $shift_left [expr {-$aux_line - 0.4}] [expr {$shift_left + 1.0}] [expr {$aux_line + 0.4}]
foreach s {1 -1} {
    stack m2 m3 $shift_left [expr {$s * $aux_line - 0.4}] [expr {$shift_left + 1.0}] [expr {$s * $aux_line + 0.4}]
}

# ports on metal, in the schematic's order
set ports [list \
    g_p m4 [expr {$shift_left + 1.0}] $bar \
    g_n m4 [expr {$shift_left + 1.0}] [expr {-$bar - 2.0}] \
    vb_main m2 [expr {$shift_left + 2.0}] -0.4 \
    vb_aux m2 [expr {$shift_left + 2.0}] [expr {$aux_line - 0.4}] \
    out_p m5 [expr {$row_width / 2.0 - 1.0}] [expr {$cell_top - 2.0}] \
    out_n m5 [expr {$row_width / 2.0 - 1.0}] [expr {-$cell_top}] \
    vss m5 $left_spine -1.0]
set cascode_ports {}
foreach {side s} {p 1 n -1} {
    for {set g 0} {$g < $cascode_groups} {incr g} {
        set y1 [expr {$s > 0 ? $cell_top + 0.5 : -$cell_top - 2.5}]
        lappend cascode_ports cas_$side[expr {$g + 1}] m4 \
            [expr {$row_width * ($g + 0.5) / $cascode_groups - 1.0}] $y1
    }
}
foreach {side s} {p 1 n -1} {
    lappend cascode_ports cas_return_$side m4 [expr {[lindex $links 2] + 1.0}] \
        [expr {$s > 0 ? $link_low + 0.5 : -$link_low - 2.5}]
}
set ports [linsert $ports 16 {*}$cascode_ports]
set index 1
foreach {name layer x1 y1} $ports {
    set height [expr {$layer eq "m2" ? 0.8 : 2.0}]
    box values [um $x1] [um $y1] [um [expr {$x1 + 2.0}]] [um [expr {$y1 + $height}]]
    label $name c $layer
    port make $index
    incr index
}

select top cell
gds write build/layout/titra_output_stage.gds
quit -noprompt
