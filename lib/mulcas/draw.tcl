# Magic drawing helpers

# Source this inside Magic after the kit's sky130A.tcl, whose via procs the helpers call
namespace eval ::mulcas::draw {
    namespace export half wire_names ongrid place rect hline vline mcon via1 via2 via3 pin cell_rects extent cluster

    # Wire half widths in um
    # Routes take their layer's width unless a drawing names another, and each generator adds
    # its own names with wire_names.
    variable wires {
        metal2        0.2
        metal3        0.2
        metal4        0.3
        guard_cut     0.13
        pin           0.2
    }
}

# Half width of a named wire
proc ::mulcas::draw::half {name} {
    variable wires
    return [dict get $wires $name]
}

# Add a drawing's own wire names, half widths in um
proc ::mulcas::draw::wire_names {pairs} {
    variable wires
    set wires [dict merge $wires $pairs]
}

# Snap a length to the grid
proc ::mulcas::draw::ongrid {value} {
    set grid [::mulcas::kit::fact grid]
    return [expr {round($value / $grid) * $grid}]
}

# Set the box to a rectangle given in um
proc ::mulcas::draw::place {x0 y0 x1 y1} {
    set grid [::mulcas::kit::fact grid]
    set corners [list [expr {min($x0, $x1)}] [expr {min($y0, $y1)}] [expr {max($x0, $x1)}] [expr {max($y0, $y1)}]]
    box values {*}[lmap value $corners {expr {int(round($value / $grid))}}]
}

# Paint a rectangle
proc ::mulcas::draw::rect {layer x0 y0 x1 y1} {
    place $x0 $y0 $x1 $y1
    paint $layer
}

# Paint a horizontal wire, by default at the layer's own half width
proc ::mulcas::draw::hline {layer y x0 x1 {half ""}} {
    set half [wire_half $layer $half]
    rect $layer [expr {min($x0, $x1) - $half}] [expr {$y - $half}] [expr {max($x0, $x1) + $half}] [expr {$y + $half}]
}

# Paint a vertical wire, by default at the layer's own half width
proc ::mulcas::draw::vline {layer x y0 y1 {half ""}} {
    set half [wire_half $layer $half]
    rect $layer [expr {$x - $half}] [expr {min($y0, $y1) - $half}] [expr {$x + $half}] [expr {max($y0, $y1) + $half}]
}

# Half width of a wire, checked against the kit's least width
proc ::mulcas::draw::wire_half {layer half} {
    if {$half eq ""} {
        set half [half $layer]
    }
    if {2.0 * $half < [::mulcas::kit::fact width_$layer] - 1e-9} {
        error "a $layer wire of [expr {2.0 * $half}] um is under the kit's [::mulcas::kit::fact width_$layer] um"
    }
    return $half
}

# Set the box to a square cut centred on the grid
proc ::mulcas::draw::cut {x y name} {
    set x [ongrid $x]
    set y [ongrid $y]
    set side [::mulcas::kit::fact cut_$name]
    set half [expr {$side / 2.0}]
    place [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Draw one contact or via with the kit's own pads
proc ::mulcas::draw::mcon {x y} { cut $x $y mcon; sky130::mcon_draw }
proc ::mulcas::draw::via1 {x y} { cut $x $y via1; sky130::via1_draw }
proc ::mulcas::draw::via2 {x y} { cut $x $y via2; sky130::via2_draw }
proc ::mulcas::draw::via3 {x y} { cut $x $y via3; sky130::via3_draw }

# Paint a port with its label
proc ::mulcas::draw::pin {name layer x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    label $name FreeSans 0.3um 0 0 0 c $layer
    port make
}

# Rectangles of one layer in a saved cell, in um
proc ::mulcas::draw::cell_rects {cell layer} {
    set channel [open $cell.mag r]
    set text [read $channel]
    close $channel

    # Read coordinates as grid steps at magscale 1 2, and as lambda of two steps where Magic
    # wrote no scale, which it does when every coordinate is a whole lambda
    set grid [::mulcas::kit::fact grid]
    if {[regexp -line {^magscale (\d+) (\d+)$} $text -> numerator denominator]} {
        if {$numerator != 1 || $denominator != 2} {
            error "$cell.mag is at magscale $numerator $denominator, not 1 2"
        }
    } else {
        set grid [expr {2.0 * $grid}]
    }
    set rects {}
    set current ""
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>$} $line -> current]} {
            continue
        }
        if {$current eq $layer && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x0 y0 x1 y1]} {
            lappend rects [lmap value [list $x0 $y0 $x1 $y1] {expr {$value * $grid}}]
        }
    }
    return $rects
}

# Bounding box of some rectangles
proc ::mulcas::draw::extent {rects} {
    set x0 1e9; set y0 1e9; set x1 -1e9; set y1 -1e9
    foreach rect $rects {
        lassign $rect a b c d
        set x0 [expr {min($x0, $a)}]; set y0 [expr {min($y0, $b)}]
        set x1 [expr {max($x1, $c)}]; set y1 [expr {max($y1, $d)}]
    }
    return [list $x0 $y0 $x1 $y1]
}

# Centres of groups of values that lie closer than a gap
proc ::mulcas::draw::cluster {values {gap 0.4}} {
    set groups {}
    foreach value [lsort -real $values] {
        if {[llength $groups] > 0 && $value - [lindex $groups end end] < $gap} {
            lset groups end [linsert [lindex $groups end] end $value]
        } else {
            lappend groups [list $value]
        }
    }
    return [lmap group $groups {expr {([lindex $group 0] + [lindex $group end]) / 2.0}}]
}
