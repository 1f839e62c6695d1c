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
