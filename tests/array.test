# Resistor array plan tests

source [file join [file dirname [file normalize [info script]]] common.tcl]

# Walk a chain of one role from one net to another, unit by unit
proc walk {plan role from to} {
    set units [lsearch -all -inline -index 5 [lmap unit [dict get $plan units] {
        list [dict get $unit row] [dict get $unit column] [dict get $unit bottom] [dict get $unit top] [dict get $unit name] [dict get $unit role]
    }] $role]
    set net $from
    set count 0
    set used {}
    while {$net ne $to} {
        set next ""
        foreach unit $units {
            lassign $unit row column bottom top name
            if {$name in $used} {
                continue
            }
            if {$bottom eq $net} {
                set next $top
            } elseif {$top eq $net} {
                set next $bottom
            } else {
                continue
            }
            lappend used $name
            break
        }
        if {$next eq ""} {
            return "broken at $net after $count units"
        }
        set net $next
        incr count
    }
    return $count
}

proc plan_of {rows per_row} {
    ::mulcas::column_amp::array::plan [dict create rows $rows per_row $per_row rs_units $rows rd_units [expr {$rows * $per_row}]]
}

test array-1.1 {two rows of twelve: RD runs OUT to VDD through 24 units, RS S to VSS through 2} -body {
    set plan [plan_of 2 12]
    list [dict get $plan columns] [walk $plan rd OUT VDD] [walk $plan rs S VSS] \
         [llength [lsearch -all -index 5 [lmap u [dict get $plan units] {list 0 0 0 0 0 [dict get $u role]}] dummy]]
} -result {15 24 2 4}

test array-1.2 {an odd row length climbs by stacks, an even one by risers} -body {
    set odd [plan_of 3 11]
    set even [plan_of 3 12]
    list [walk $odd rd OUT VDD] [walk $even rd OUT VDD] \
         [lsort -unique [lmap link [dict get $odd links] {if {[dict get $link net] eq "S" || [string match RS* [dict get $link net]]} continue; dict get $link kind}]] \
         [lsort -unique [lmap link [dict get $even links] {dict get $link kind}]]
} -result {33 36 {jumper stack} {jumper riser stack}}

test array-1.3 {dummies sit at both ends of every row, tied to VSS} -body {
    set plan [plan_of 2 12]
    set ends {}
    foreach unit [dict get $plan units] {
        if {[dict get $unit role] eq "dummy"} {
            lappend ends [list [dict get $unit row] [dict get $unit column] [dict get $unit bottom] [dict get $unit top]]
        }
    }
    lsort $ends
} -result {{0 0 VSS VSS} {0 14 VSS VSS} {1 0 VSS VSS} {1 14 VSS VSS}}

test array-1.4 {RD steps over the RS column on metal 2 only} -body {
    set plan [plan_of 2 12]
    set rs [dict get $plan rs_column]
    set layers {}
    foreach link [dict get $plan links] {
        if {[dict get $link kind] eq "jumper"} {
            set low [expr {min([dict get $link from], [dict get $link to])}]
            set high [expr {max([dict get $link from], [dict get $link to])}]
            lappend layers [expr {$low < $rs && $rs < $high ? [dict get $link layer] : "-"}]
        }
    }
    lsort -unique $layers
} -result {- metal2}

test array-1.5 {a spare place at the end of the last row becomes a dummy tied to the end dummy} -body {
    set plan [::mulcas::column_amp::array::plan [dict create rows 2 per_row 12 rs_units 2 rd_units 23]]
    set dummies {}
    foreach unit [dict get $plan units] {
        if {[dict get $unit role] eq "dummy"} {
            lappend dummies [list [dict get $unit row] [dict get $unit column] [dict get $unit name]]
        }
    }
    set ties [lmap link [dict get $plan links] {
        if {[dict get $link net] ne "VSS"} continue
        list [dict get $link side] [dict get $link from] [dict get $link to]
    }]
    list [walk $plan rd OUT VDD] [dict get $plan spares] [lsort $dummies] $ties [dict get $plan ends VDD]
} -result {23 1 {{0 0 XRDUM0} {0 14 XRDUM1} {1 0 XRDUM2} {1 1 XRDUM4} {1 14 XRDUM3}} {{bottom 1 0} {top 1 0}} {1 2 top}}

test array-1.6 {on an even last row the spares sit at the right end} -body {
    set plan [::mulcas::column_amp::array::plan [dict create rows 1 per_row 12 rs_units 1 rd_units 10]]
    set ties [lmap link [dict get $plan links] {
        if {[dict get $link net] ne "VSS"} continue
        list [dict get $link side] [dict get $link from] [dict get $link to]
    }]
    list [walk $plan rd OUT VDD] [dict get $plan spares] $ties
} -result {10 2 {{bottom 12 14} {top 12 14}}}

test array-1.7 {one RD unit per row in two or four rows runs OUT to VDD} -body {
    lmap rows {1 2 3 4} {
        set plan [plan_of $rows 1]
        list [walk $plan rd OUT VDD] [walk $plan rs S VSS] [dict get $plan spares]
    }
} -result {{1 1 0} {2 2 0} {3 3 0} {4 4 0}}

test array-2.1 {unit counts beyond the rows, or leaving the last row empty, fail} -body {
    list [failure {::mulcas::column_amp::array::plan [dict create rows 2 per_row 12 rs_units 2 rd_units 25]}] \
         [failure {::mulcas::column_amp::array::plan [dict create rows 2 per_row 12 rs_units 2 rd_units 12]}] \
         [failure {::mulcas::column_amp::array::plan [dict create rows 2 per_row 12 rs_units 1 rd_units 24]}]
} -result {{unit counts do not fill the rows} {unit counts do not fill the rows} {unit counts do not fill the rows}}

test array-2.2 {an empty array fails} -body {
    failure {::mulcas::column_amp::array::plan [dict create rows 0 per_row 12 rs_units 0 rd_units 0]}
} -match glob -result {an array needs*}

test array-2.3 {spares that would reach past the RS column fail} -body {
    failure {::mulcas::column_amp::array::plan [dict create rows 1 per_row 12 rs_units 1 rd_units 6]}
} -result {6 spare places would reach past the RS column}

# Centroid offset of RD from RS, in columns and rows
proc offset {plan} {
    set match [::mulcas::column_amp::array::matching $plan]
    lassign [dict get $match rs] rs_column rs_row
    lassign [dict get $match rd] rd_column rd_row
    return [list [format %.3f [expr {$rd_column - $rs_column}]] [format %.3f [expr {$rd_row - $rs_row}]]]
}

# A plan without one of its dummies
proc without {plan name} {
    dict set plan units [lmap unit [dict get $plan units] {
        if {[dict get $unit name] eq $name} continue
        set unit
    }]
    return $plan
}

test array-3.1 {RS and RD centroids lie within one unit pitch for five array shapes} -body {
    set shapes {{1 12 12} {1 13 13} {2 12 23} {3 7 21} {4 5 19}}
    lmap shape $shapes {
        lassign $shape rows per_row units
        lassign [offset [::mulcas::column_amp::array::plan [dict create rows $rows per_row $per_row rs_units $rows rd_units $units]]] dx dy
        expr {abs($dx) <= 1.0 && abs($dy) <= 1.0}
    }
} -result {1 1 1 1 1}

test array-3.2 {two rows of twelve with one spare: centroids by hand} -body {
    set plan [::mulcas::column_amp::array::plan [dict create rows 2 per_row 12 rs_units 2 rd_units 23]]
    set match [::mulcas::column_amp::array::matching $plan]
    list [dict get $match rs] [lmap value [dict get $match rd] {format %.4f $value}] [dict get $match dummies]
} -result {{7.0 0.5} {7.2609 0.4783} 4}

test array-3.3 {a plan with a dummy missing fails, at either end} -body {
    set plan [plan_of 2 12]
    list [failure {::mulcas::column_amp::array::matching [without $plan XRDUM1]}] \
         [failure {::mulcas::column_amp::array::matching [without $plan XRDUM2]}]
} -result {{row 0 has no dummy at its right end} {row 1 has no dummy at its left end}}

test array-3.4 {a plan without RS units or without its units fails} -body {
    set plan [plan_of 1 12]
    dict set plan units [lmap unit [dict get $plan units] {
        if {[dict get $unit role] eq "rs"} continue
        set unit
    }]
    list [failure {::mulcas::column_amp::array::matching $plan}] \
         [failure {::mulcas::column_amp::array::matching [dict remove [plan_of 1 12] units]}]
} -match glob -result {{the plan has no rs unit} {key "units" not known*}}

cleanupTests
