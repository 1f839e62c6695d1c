proc um {value} {
    return [format %.3fum [expr {round($value * 200) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# metals and cuts from one layer up to another over one rectangle
set stack_layers {li m1 m2 m3 m4 m5}
set stack_cuts {mcon m2c m3c via3 via4}
set cut_inset {0.06 0.06 0.06 0.06 0.2}
proc stack {from to x1 y1 x2 y2} {
    global stack_layers stack_cuts cut_inset
    set low [lsearch $stack_layers $from]
    set high [lsearch $stack_layers $to]
    for {set i $low} {$i <= $high} {incr i} {
        rect [lindex $stack_layers $i] $x1 $y1 $x2 $y2
    }
    for {set i $low} {$i < $high} {incr i} {
        set d [lindex $cut_inset $i]
        rect [lindex $stack_cuts $i] [expr {min($x1, $x2) + $d}] [expr {min($y1, $y2) + $d}] \
            [expr {max($x1, $x2) - $d}] [expr {max($y1, $y2) - $d}]
    }
}

proc place {cell x y {orientation ""}} {
    box values 0 0 0 0
    if {$orientation eq ""} {
        getcell $cell child 0 0 parent [um $x] [um $y]
    } else {
        getcell $cell $orientation child 0 0 parent [um $x] [um $y]
    }
}

proc tap_strip {kind x1 x2 y} {
    set tap [expr {$kind eq "mv" ? "mvpsd" : "psd"}]
    set contact [expr {$kind eq "mv" ? "mvpsc" : "psc"}]
    rect $tap $x1 $y $x2 [expr {$y + 0.5}]
    rect li [expr {$x1 + 0.1}] [expr {$y + 0.08}] [expr {$x2 - 0.1}] [expr {$y + 0.42}]
    rect $contact [expr {$x1 + 0.2}] [expr {$y + 0.165}] [expr {$x2 - 0.2}] [expr {$y + 0.335}]
}

# source and drain strips of one cascode placed at xc, yc, the drains on the side s points to
proc cascode_strips {xc yc s n pitch half source_edge} {
    set first [expr {$xc - $n * $pitch / 2.0}]
    set last [expr {$xc + $n * $pitch / 2.0}]
    set inner [expr {$yc - $s * 0.4}]
    set inner_end [expr {$yc - $s * ($half - 0.2)}]
    set outer [expr {$yc + $s * 0.4}]
    set outer_end [expr {$yc + $s * ($half - 0.2)}]
    rect m2 [expr {$first - 0.13}] $inner [expr {$last + 0.13}] $inner_end
    rect m2 [expr {$first - 0.13}] $outer [expr {$last + 0.13}] $outer_end
    for {set k 0} {$k <= $n} {incr k} {
        set xs [expr {$first + $k * $pitch}]
        if {$k % 2} {
            rect m2c [expr {$xs - 0.13}] $inner [expr {$xs + 0.13}] $inner_end
        } else {
            rect m2c [expr {$xs - 0.13}] $outer [expr {$xs + 0.13}] $outer_end
        }
    }
    set left [expr {$first - 0.145}]
    set right [expr {$last + 0.145}]
    rect m3 $left $inner $right [expr {$s * ($source_edge - 0.5)}]
    rect m3 $left $outer $right $outer_end
    rect m3c $first [expr {$inner - $s * 0.05}] $last [expr {$inner_end + $s * 0.05}]
    rect m3c $first [expr {$outer + $s * 0.05}] $last [expr {$outer_end - $s * 0.05}]
    rect via3 $first [expr {$outer + $s * 0.05}] $last [expr {$outer_end - $s * 0.05}]
    return [list $first $last]
}

# drain and source strips of one common-source group, the drains toward side s
proc thin_strips {first n s pitch half drain_edge} {
    set last [expr {$first + $n * $pitch}]
    set inner 0.3
    set outer [expr {$half - 0.2}]
    rect m2 [expr {$first - 0.13}] [expr {$s * $inner}] [expr {$last + 0.13}] [expr {$s * $outer}]
    rect m2 [expr {$first - 0.13}] [expr {-$s * $inner}] [expr {$last + 0.13}] [expr {-$s * $outer}]
    for {set k 0} {$k <= $n} {incr k} {
        set xs [expr {$first + $k * $pitch}]
        set y [expr {$k % 2 ? $s : -$s}]
        rect m2c [expr {$xs - 0.13}] [expr {$y * $inner}] [expr {$xs + 0.13}] [expr {$y * $outer}]
    }
    set left [expr {$first - 0.145}]
    set right [expr {$last + 0.145}]
    rect m3 $left [expr {$s * $inner}] $right [expr {$s * ($drain_edge + 0.5)}]
    rect m3 $left [expr {-$s * $inner}] $right [expr {-$s * $outer}]
    rect m3c $first [expr {$s * ($inner + 0.05)}] $last [expr {$s * ($outer - 0.05)}]
    rect m3c $first [expr {-$s * ($inner + 0.05)}] $last [expr {-$s * ($outer - 0.05)}]
    rect via3 $first [expr {-$s * ($inner + 0.05)}] $last [expr {-$s * ($outer - 0.05)}]
}

# tap strips mirrored about the centre line, each tied to both spines
proc substrate_taps {rows left_spine right_inner spine_width} {
    set right_spine [expr {$right_inner + $spine_width}]
    foreach row $rows {
        lassign $row kind y
        foreach s {1 -1} {
            set y1 [expr {$s > 0 ? $y : -$y - 0.5}]
            tap_strip $kind $left_spine $right_spine $y1
            foreach x1 [list $left_spine $right_inner] {
                stack li m3 [expr {$x1 + 0.5}] $y1 [expr {$x1 + $spine_width - 0.5}] [expr {$y1 + 0.5}]
            }
        }
    }
}

# finger pitch of the kit generators, gate plus one contacted diffusion
# The offsets of 0.145, 0.16 and 0.39 um in the drawing scripts are where these generators put
# the diffusion edge and the gate contacts, so the straps and gate bars land on their metal.
proc thin_pitch {length} {
    return [expr {max($length, 0.185) + 0.295}]
}
proc cascode_pitch {length} {
    return [expr {$length + 0.29}]
}
