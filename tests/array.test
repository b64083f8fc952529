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
    ::mulcas::array::plan [dict create rows $rows per_row $per_row rs_units $rows rd_units [expr {$rows * $per_row}]]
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

test array-2.1 {unit counts that do not fill the rows fail} -body {
    failure {::mulcas::array::plan [dict create rows 2 per_row 12 rs_units 2 rd_units 23]}
} -result {unit counts do not fill the rows}

test array-2.2 {an empty array fails} -body {
    failure {::mulcas::array::plan [dict create rows 0 per_row 12 rs_units 0 rd_units 0]}
} -match glob -result {an array needs*}

cleanupTests
