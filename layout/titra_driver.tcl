# device sizes of the schematic
set finger_width 5.0
set finger_length 0.15
set pair_fingers 20
set pair_groups 2
set cascode_finger_width 10.0
set cascode_length 0.5
set cascode_fingers 12
set coupling_units 2
set coupling_width 25.0
set coupling_length 20.0
set filter_units 2
set filter_size 30.0
set termination_width 5.0
set termination_length 5.19
set feed_width 1.0
set feed_length 8.0
set filter_resistor_length 2.1

# wire sizing
# The kit gives no electromigration limits, so the drains use the 1.5 mA/um on met4 that the
# output stage takes for this aluminium stack, against 7 mA of bias and the tank's swing.
set drain_peak_ma 9.0
set met4_ma_per_um 1.5
set output_bus [expr {ceil($drain_peak_ma / $met4_ma_per_um)}]
# The cascode source bus is over 3 um tall, so the drain columns and the cascode's source strap
# join one large metal 3 shape and leave no narrow notch beside it.
set cascode_source 4.0
set gate_trunk 1.0

# row pattern, each device in two groups about the row's centre
set pair_row {p n n p}
if {$pair_fingers % $pair_groups} {error "$pair_fingers fingers do not split into $pair_groups groups"}
set group_fingers [expr {$pair_fingers / $pair_groups}]

# drawing procedures shared with the other drawn block
source [file join [file dirname [info script]] drawing.tcl]
set thin_pitch [thin_pitch $finger_length]
set cascode_pitch [cascode_pitch $cascode_length]

cellname create titra_driver
load titra_driver

# heights above the row centre, mirrored below for the negative side
set half [expr {$finger_width / 2.0}]
set thin_tap [expr {$half + 0.75}]
set trunk_low [expr {$half + 1.7}]
set trunk_top [expr {$trunk_low + $gate_trunk}]
set cascode_source_low [expr {$trunk_top + 0.4}]
set cascode_source_high [expr {$cascode_source_low + $cascode_source}]
set cascode_half [expr {$cascode_finger_width / 2.0}]
set cascode_centre [expr {$cascode_source_high + 1.0 + $cascode_half}]
set cascode_edge [expr {$cascode_centre + $cascode_half}]
set cell_top [expr {$cascode_centre + 0.4 + $output_bus}]

# common-source row
set pair_cell [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
    w $finger_width l $finger_length nf $group_fingers guard 0]
set x 0.0
foreach side $pair_row {
    set s [expr {$side eq "p" ? 1 : -1}]
    set n $group_fingers
    set first [expr {$x + 0.6}]
    set last [expr {$first + $n * $thin_pitch}]
    place $pair_cell [expr {($first + $last) / 2.0}] 0

    # gate contacts alternate, odd fingers below and even fingers above
    set top_end [expr {$first + (($n / 2) * 2 - 0.5) * $thin_pitch + 0.145}]
    set bottom_end [expr {$first + ((($n - 1) / 2) * 2 + 0.5) * $thin_pitch + 0.145}]
    rect m1 $x [expr {$half + 0.16}] $top_end [expr {$half + 0.39}]
    rect m1 $x [expr {-$half - 0.16}] $bottom_end [expr {-$half - 0.39}]
    rect m1 $x [expr {-$s * ($half + 0.39)}] [expr {$x + 0.3}] [expr {$s * $trunk_top}]
    rect m2c [expr {$x + 0.02}] [expr {$s * ($trunk_low + 0.15)}] [expr {$x + 0.28}] \
        [expr {$s * ($trunk_top - 0.15)}]

    # drains to the cascode source of this side, sources to vss
    thin_strips $first $n $s $thin_pitch $half $cascode_source_low
    set x [expr {$last + 0.3}]
}
set row_width $x

# vss spines at both ends of the row, with the band over it
set spine_width 5.0
set spine_gap 2.0
set left_spine [expr {-$spine_gap - $spine_width}]
set right_inner [expr {$row_width + $spine_gap}]
set right_spine [expr {$right_inner + $spine_width}]
set spine_top [expr {$cascode_edge + 2.0}]
foreach x1 [list $left_spine $right_inner] {
    stack m3 m4 $x1 [expr {-$spine_top}] [expr {$x1 + $spine_width}] $spine_top
}
rect m4 $left_spine [expr {-$trunk_top}] $right_spine $trunk_top

# substrate taps along the row and both cascodes, tied to the spines
set tap_rows [list [list lv $thin_tap] [list mv [expr {$cascode_edge + 1.5}]] \
    [list mv [expr {$cascode_centre - $cascode_half - 2.0}]]]
substrate_taps $tap_rows $left_spine $right_inner $spine_width

# cascode gate filter capacitors beyond the right spine, bottom-plate strips facing it
set filter_cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $filter_size l $filter_size]
set filter_half [expr {$filter_size / 2.0 + 0.93}]
set filter_x [expr {$right_spine + $filter_half + 0.5}]
set filter_pitch [expr {$filter_size + 0.4 + 1.5}]
set cascode_gate_x [expr {$filter_x + $filter_half + 2.0}]
set filter_reach 0.0
for {set i 0} {$i < $filter_units} {incr i} {
    set y [expr {($i - ($filter_units - 1) / 2.0) * $filter_pitch}]
    place $filter_cell $filter_x $y h
    rect m3 [expr {$right_spine - 0.1}] [expr {$y - $filter_size / 2.0}] [expr {$right_spine + 0.6}] \
        [expr {$y + $filter_size / 2.0}]
    rect m4 [expr {$filter_x + $filter_size / 2.0 - 4.0}] [expr {$y - 5.0}] \
        [expr {$cascode_gate_x + 2.0}] [expr {$y + 5.0}]
    set filter_reach [expr {max($filter_reach, abs($y) + 5.0)}]
}
set gate_reach [expr {max($filter_reach, $cascode_edge + 1.16)}]
stack m1 m4 $cascode_gate_x [expr {-$gate_reach}] [expr {$cascode_gate_x + 2.0}] $gate_reach

# cascodes above the positive drains and below the negative ones
set cascode_cell [magic::gencell_makecell sky130::sky130_fd_pr__nfet_g5v0d10v5 \
    w $cascode_finger_width l $cascode_length nf $cascode_fingers guard 0 topc 1 botc 1]
foreach s {1 -1} {
    set yc [expr {$s * $cascode_centre}]
    set n $cascode_fingers
    set xc [expr {$row_width / 2.0}]
    place $cascode_cell $xc $yc
    lassign [cascode_strips $xc $yc $s $n $cascode_pitch $cascode_half $cascode_source_high] first last

    # both gate contact rows run to the cascode gate spine beyond the filter capacitors
    foreach edge [list 1 -1] {
        set y1 [expr {$yc + $edge * ($cascode_half + 0.16)}]
        set y2 [expr {$yc + $edge * ($cascode_half + 1.16)}]
        rect m1 $first $y1 [expr {$cascode_gate_x + 2.0}] $y2
    }

    # cascode source and drain bus
    stack m2 m3 0 [expr {$s * $cascode_source_low}] $row_width [expr {$s * $cascode_source_high}]
    stack m4 m5 0 [expr {$yc + $s * 0.4}] $row_width [expr {$s * $cell_top}]
}

# cascode gate filter resistor on the centre line, cas above and vb_cas below
set filter_resistor_cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p69 \
    w $feed_width l $filter_resistor_length]
set filter_resistor_pad [expr {$filter_resistor_length / 2.0 + 0.9975}]
set filter_resistor_x [expr {$cascode_gate_x + 2.0 + 1.5 + 1.275}]
place $filter_resistor_cell $filter_resistor_x 0
rect m1 [expr {$cascode_gate_x + 1.0}] 1.0 [expr {$filter_resistor_x + 0.45}] \
    [expr {$filter_resistor_pad + 1.05}]
stack m1 m2 [expr {$filter_resistor_x - 0.45}] [expr {-$filter_resistor_pad - 1.05}] \
    [expr {$filter_resistor_x + 0.45}] -1.0

# vdd pad beyond the filter resistor, a port of the level above with nothing on it here
set supply_x [expr {$filter_resistor_x + 1.275 + 1.5}]
rect m4 $supply_x -5.0 [expr {$supply_x + 2.0}] 5.0

# gate feeds between the coupling capacitors and the left spine
# Each feed's top head reaches the gate trunk on metal 2, and the bottom heads of both halves
# meet on the centre line as vb_drv.
set feed_cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p69 \
    w $feed_width l $feed_length]
set feed_pad [expr {$feed_length / 2.0 + 0.9975}]
set feed_half 1.275
set feed_x [expr {$left_spine - 1.5 - $feed_half}]
set feed_centre [expr {0.4 + $feed_length / 2.0 + 2.0 * 0.9975 + 0.85}]
foreach s {1 -1} {
    set centre [expr {$s * $feed_centre}]
    place $feed_cell $feed_x $centre
    set top [expr {$centre + $s * $feed_pad}]
    stack m1 m2 [expr {$feed_x - 0.45}] [expr {$top - $s * 1.0}] [expr {$feed_x + 0.45}] $top
    rect m2 [expr {$feed_x - 0.45}] [expr {$s * $trunk_low}] [expr {$feed_x + 0.45}] $top
}
set feed_free [expr {$feed_centre - $feed_pad}]
rect m1 [expr {$feed_x - 0.45}] [expr {-$feed_free - 0.5}] [expr {$feed_x + 0.45}] [expr {$feed_free + 0.5}]
stack m1 m2 [expr {$feed_x - 0.45}] -0.4 [expr {$feed_x + 0.45}] 0.4

# input coupling capacitors beyond the gate feeds, gate trunks from their bottom plates
set coupling_cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 \
    w $coupling_width l $coupling_length]
set coupling_half [expr {$coupling_width / 2.0 + 0.93}]
set coupling_height [expr {$coupling_length + 0.4}]
set coupling_pitch [expr {2.0 * $coupling_half + 1.5}]
set coupling_right [expr {$feed_x - $feed_half - 1.5}]
set coupling_left [expr {$coupling_right - $coupling_units * $coupling_pitch + 1.5}]
set coupling_low [expr {$trunk_top + 0.8}]
set bar [expr {$coupling_low + $coupling_height + 1.2}]
foreach s {1 -1} {
    for {set i 0} {$i < $coupling_units} {incr i} {
        set xu [expr {$coupling_right - $coupling_half - $i * $coupling_pitch}]
        place $coupling_cell $xu [expr {$s * ($coupling_low + $coupling_height / 2.0)}]
        rect m3 [expr {$xu - 4.0}] [expr {$s * $trunk_low}] [expr {$xu + 4.0}] \
            [expr {$s * ($coupling_low + 0.5)}]
        rect m3c [expr {$xu - 3.8}] [expr {$s * ($trunk_low + 0.2)}] [expr {$xu + 3.8}] \
            [expr {$s * ($trunk_top - 0.2)}]
        rect m4 [expr {$xu - 4.0}] [expr {$s * ($coupling_low + $coupling_height - 1.5)}] \
            [expr {$xu + 4.0}] [expr {$s * ($bar + 2.0)}]
    }
    rect m2 [expr {$coupling_left + 2.0}] [expr {$s * $trunk_low}] $row_width [expr {$s * $trunk_top}]
}

# termination halves beyond the coupling capacitors, their midpoint on the vss band
set termination_cell [magic::gencell_makecell sky130::sky130_fd_pr__res_generic_po \
    w $termination_width l $termination_length guard 0]
set termination_head 2.15
set termination_x [expr {$coupling_left - 1.5 - $termination_width / 2.0}]
set termination_left [expr {$termination_x - $termination_width / 2.0}]
set termination_right [expr {$termination_x + $termination_width / 2.0}]
set termination_inner [expr {0.5 + $termination_head}]
set termination_outer [expr {$termination_inner + $termination_length + $termination_head}]
foreach s {1 -1} {
    place $termination_cell $termination_x [expr {$s * ($termination_inner + $termination_length / 2.0)}]
    stack m1 m4 $termination_left [expr {$s * ($termination_outer - $termination_head)}] \
        $termination_right [expr {$s * $termination_outer}]
    rect m4 $termination_left [expr {$s * ($termination_outer - $termination_head)}] \
        $termination_right [expr {$s * ($bar + 2.0)}]
    rect m4 $termination_left [expr {$s * $bar}] [expr {$coupling_right - 4.0}] [expr {$s * ($bar + 2.0)}]
}
rect m1 $termination_left [expr {-$termination_inner}] $termination_right $termination_inner
stack m1 m4 $termination_left -1.5 $termination_right 1.5
rect m4 $termination_left -2.5 $left_spine 2.5

# ports on metal, in the schematic's order
set ports [list \
    in_p m4 $termination_left [expr {$bar}] \
    in_n m4 $termination_left [expr {-$bar - 2.0}] \
    out_p m5 [expr {$row_width / 2.0 - 1.0}] [expr {$cell_top - 2.0}] \
    out_n m5 [expr {$row_width / 2.0 - 1.0}] [expr {-$cell_top}] \
    vb_drv m2 [expr {$feed_x - 0.45}] -0.4 \
    vb_cas m2 [expr {$filter_resistor_x - 0.45}] [expr {-$filter_resistor_pad - 1.05}] \
    vdd m4 $supply_x -1.0 \
    vss m4 $left_spine -1.0]
set index 1
foreach {name layer x1 y1} $ports {
    set width [expr {$layer eq "m2" ? 0.9 : 2.0}]
    set height [expr {$layer eq "m2" ? 0.8 : 2.0}]
    box values [um $x1] [um $y1] [um [expr {$x1 + $width}]] [um [expr {$y1 + $height}]]
    label $name c $layer
    port make $index
    incr index
}

select top cell
gds write build/layout/titra_driver.gds
quit -noprompt
