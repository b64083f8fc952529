# Resistor array plan

namespace eval ::mulcas::column_amp::array {}

# Units and their connections, shared by the netlist and the layout
proc ::mulcas::column_amp::array::plan {sizes} {
    set rows [dict get $sizes rows]
    set per_row [dict get $sizes per_row]
    set total [dict get $sizes rd_units]
    if {$rows < 1 || $per_row < 1} {
        return -code error -errorcode {MULCAS ARRAY} "an array needs at least one row and one RD unit per row"
    }
    if {[dict get $sizes rs_units] != $rows || $total > $rows * $per_row || $total <= ($rows - 1) * $per_row} {
        return -code error -errorcode {MULCAS ARRAY} "unit counts do not fill the rows"
    }

    # Columns: dummy, RD left of RS, RS, RD right of RS, dummy
    set left [expr {$per_row / 2}]
    set columns [expr {$per_row + 3}]
    set rs_column [expr {$left + 1}]
    set rd_columns {}
    for {set column 1} {$column < $columns - 1} {incr column} {
        if {$column != $rs_column} {
            lappend rd_columns $column
        }
    }

    # Spare places at the end of the last row become dummies too
    set spares [expr {$rows * $per_row - $total}]
    set last_row [expr {$rows - 1}]
    set reach [expr {$last_row % 2 == 0 ? $per_row - $left : $left}]
    if {$spares > 0 && $spares >= $reach} {
        return -code error -errorcode {MULCAS ARRAY} "$spares spare places would reach past the RS column"
    }

    # Rows from the bottom up
    set walk [dict create rows $rows total $total units {} links {} net OUT count 0 spare 0 arrival bottom vdd_end {}]
    for {set row 0} {$row < $rows} {incr row} {
        set walk [row_frame $walk $row $columns $rs_column]
        set order $rd_columns
        if {$row % 2 == 1} {
            set order [lreverse $rd_columns]
        }
        set walk [serpentine $walk $row $order]
    }
    set links [dict get $walk links]

    # Tie the spares to the end dummy on both sides
    if {$spares > 0} {
        set inner [lindex $order end-[expr {$spares - 1}]]
        set end [expr {$last_row % 2 == 0 ? $columns - 1 : 0}]
        foreach side {bottom top} {
            lappend links [dict create kind jumper net VSS row $last_row side $side from $inner to $end layer metal1]
        }
    }
    set first [lindex $rd_columns 0]
    return [dict create columns $columns rows $rows rs_column $rs_column units [dict get $walk units] links $links \
        spares $spares \
        ends [dict create OUT [list 0 $first bottom] S [list 0 $rs_column bottom] \
                          VDD [dict get $walk vdd_end] VSS [list $last_row $rs_column top]]]
}

# Dummies at both ends of one row, and its RS unit in the middle column
proc ::mulcas::column_amp::array::row_frame {walk row columns rs_column} {
    set rows [dict get $walk rows]

    # Tie the end dummies to VSS
    foreach column [list 0 [expr {$columns - 1}]] {
        dict lappend walk units [dict create row $row column $column role dummy \
            name "XRDUM[expr {2 * $row + ($column > 0)}]" bottom VSS top VSS]
    }

    # Stack RS one unit a row
    set below [expr {$row == 0 ? "S" : "RS$row"}]
    set above [expr {$row == $rows - 1 ? "VSS" : "RS[expr {$row + 1}]"}]
    dict lappend walk units [dict create row $row column $rs_column role rs \
        name "XRS[expr {$row + 1}]" bottom $below top $above]
    if {$row > 0} {
        dict lappend walk links [dict create kind stack net $below row [expr {$row - 1}] column $rs_column]
    }
    return $walk
}

# RD units of one row in the order given, each joined to the one before
proc ::mulcas::column_amp::array::serpentine {walk row order} {
    dict with walk {
        set enter bottom
        set previous ""
        foreach column $order {
            # Fill the places past the last RD unit with dummies
            if {$count == $total} {
                lappend units [dict create row $row column $column role dummy \
                    name "XRDUM[expr {2 * $rows + $spare}]" bottom VSS top VSS]
                incr spare
                continue
            }
            incr count
            set leave [expr {$enter eq "bottom" ? "top" : "bottom"}]
            set next [expr {$count == $total ? "VDD" : "RD$count"}]
            lappend units [dict create row $row column $column role rd \
                name "XRD$count" $enter $net $leave $next]

            # Join along the row, or up from the row below
            if {$previous ne ""} {
                set skip [expr {abs($column - $previous) > 1}]
                lappend links [dict create kind jumper net $net row $row side $enter \
                    from $previous to $column layer [expr {$skip ? "metal2" : "metal1"}]]
            } elseif {$row > 0} {
                if {$arrival eq "top"} {
                    lappend links [dict create kind stack net $net row [expr {$row - 1}] column $column]
                } else {
                    lappend links [dict create kind riser net $net row [expr {$row - 1}] column $column]
                }
            }
            set net $next
            set previous $column
            set enter $leave
            set arrival $leave
            set vdd_end [list $row $column $leave]
        }
    }
    return $walk
}

# Centroids of RS and RD in unit places, and the dummies at both ends of every row
proc ::mulcas::column_amp::array::matching {plan} {
    set columns [dict get $plan columns]
    set rows [dict get $plan rows]

    # Dummies
    set ends {}
    foreach unit [dict get $plan units] {
        if {[dict get $unit role] eq "dummy"} {
            dict set ends [dict get $unit row] [dict get $unit column] 1
        }
    }
    for {set row 0} {$row < $rows} {incr row} {
        foreach column [list 0 [expr {$columns - 1}]] side {left right} {
            if {![dict exists $ends $row $column]} {
                return -code error -errorcode {MULCAS ARRAY} "row $row has no dummy at its $side end"
            }
        }
    }

    # Centroids
    set result [dict create dummies [expr {2 * $rows}]]
    foreach role {rs rd} {
        set count 0
        set column_sum 0.0
        set row_sum 0.0
        foreach unit [dict get $plan units] {
            if {[dict get $unit role] eq $role} {
                incr count
                set column_sum [expr {$column_sum + [dict get $unit column]}]
                set row_sum [expr {$row_sum + [dict get $unit row]}]
            }
        }
        if {$count == 0} {
            return -code error -errorcode {MULCAS ARRAY} "the plan has no $role unit"
        }
        dict set result $role [list [expr {$column_sum / $count}] [expr {$row_sum / $count}]]
    }
    return $result
}
