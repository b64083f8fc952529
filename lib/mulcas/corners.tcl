# Corner list from the locked limits

namespace eval ::mulcas::corners {}

# Tables of a limits file, each as its kind and keys, the first line among them
proc ::mulcas::corners::tables {path} {
    if {![file readable $path]} {
        return -code error -errorcode {MULCAS CORNERS} "$path: cannot read the limits"
    }
    set channel [open $path r]
    set lines [split [::read $channel] \n]
    close $channel

    set tables {}
    set kind ""
    set current [dict create]
    set number 0
    foreach line [concat $lines {{[[end]]}}] {
        incr number
        set body [string trim [regsub {#.*$} $line {}]]
        if {$body eq ""} {
            continue
        }

        # Close the table before a new one starts
        if {[regexp {^\[\[?([A-Za-z_]+)\]\]?$} $body -> name]} {
            if {$kind ne ""} {
                lappend tables [list $kind $current]
            }
            set kind $name
            set current [dict create line $number]
            continue
        }
        if {$kind ni {corner spec}} {
            continue
        }

        # Keep the keys that sizing needs
        if {[regexp {^([A-Za-z_]+)\s*=\s*"([^"]*)"$} $body -> key text]} {
            dict set current $key $text
        } elseif {[regexp {^([A-Za-z_]+)\s*=\s*(\S+)$} $body -> key text] && $key in {min max temp vdd}} {
            if {![string is double -strict $text]} {
                return -code error -errorcode {MULCAS CORNERS} "$path:$number: unreadable $key '$text'"
            }
            dict set current $key $text
        } elseif {[regexp {^([A-Za-z_]+)\s*=\s*(true|false)$} $body -> key text]} {
            dict set current $key [expr {$text eq "true"}]
        } elseif {[regexp {^at\s*=\s*\{\s*temp\s*=\s*\[([^\]]*)\]\s*\}$} $body -> list]} {
            set values {}
            foreach item [split $list ,] {
                set item [string trim $item]
                if {![string is double -strict $item]} {
                    return -code error -errorcode {MULCAS CORNERS} "$path:$number: unreadable temperature '$item'"
                }
                lappend values $item
            }
            dict set current at $values
        }
    }
    return $tables
}

# Corners of a limits file, swept over the temperatures of one row, in that file or another
proc ::mulcas::corners::read {path {row gain} {rows_path ""}} {
    if {$rows_path eq ""} {
        set rows_path $path
    }
    set corners {}
    foreach table [tables $path] {
        lassign $table kind current
        if {$kind eq "corner"} {
            lappend corners [finish $path $current]
        }
    }
    set temperatures {}
    foreach table [tables $rows_path] {
        lassign $table kind current
        if {$kind eq "spec" && [dict exists $current name]
                && [dict get $current name] eq $row && [dict exists $current at]} {
            set temperatures [dict get $current at]
        }
    }
    if {[llength $corners] == 0} {
        return -code error -errorcode {MULCAS CORNERS} "$path: no \[\[corner\]\] tables"
    }
    if {[llength $temperatures] == 0} {
        return -code error -errorcode {MULCAS CORNERS} "$rows_path: row '$row' gives no temperatures"
    }

    # Expand every corner over the temperatures
    set points {}
    foreach corner $corners {
        foreach temperature $temperatures {
            lappend points [dict merge $corner [dict create temp $temperature \
                point "[dict get $corner name]_[string map {- m} $temperature]"]]
        }
    }
    return $points
}

# Bounds of the binding rows that sizing aims inside, by row name
proc ::mulcas::corners::rows {path} {
    set rows [dict create]
    foreach table [tables $path] {
        lassign $table kind current
        if {$kind ne "spec" || ![dict exists $current name]} {
            continue
        }
        if {[dict exists $current stretch] && [dict get $current stretch]} {
            continue
        }
        set row [dict create line [dict get $current line]]
        foreach key {min max unit} {
            if {[dict exists $current $key]} {
                dict set row $key [dict get $current $key]
            }
        }
        dict set rows [dict get $current name] $row
    }
    return $rows
}

# One bound of a row, in the unit that the sizing expects
proc ::mulcas::corners::bound {path rows name key unit} {
    if {![dict exists $rows $name]} {
        return -code error -errorcode {MULCAS CORNERS} "$path: no binding row '$name'"
    }
    set row [dict get $rows $name]
    if {![dict exists $row $key]} {
        return -code error -errorcode {MULCAS CORNERS} "$path:[dict get $row line]: row '$name' has no $key"
    }
    set given [expr {[dict exists $row unit] ? [dict get $row unit] : ""}]
    if {$given ne $unit} {
        return -code error -errorcode {MULCAS CORNERS} \
            "$path:[dict get $row line]: row '$name' is in '$given', expected '$unit'"
    }
    return [dict get $row $key]
}

# Check one corner table and name its RC corner
proc ::mulcas::corners::finish {path corner} {
    foreach key {name process} {
        if {![dict exists $corner $key]} {
            return -code error -errorcode {MULCAS CORNERS} \
                "$path:[dict get $corner line]: corner without $key"
        }
    }
    set res nom
    set cap nom
    if {[dict exists $corner res]} {
        set res [dict get $corner res]
    }
    if {[dict exists $corner cap]} {
        set cap [dict get $corner cap]
    }
    if {$res ne $cap || $res ni {nom high low}} {
        return -code error -errorcode {MULCAS CORNERS} \
            "$path:[dict get $corner line]: res '$res' and cap '$cap' must be both high or both low"
    }
    return [dict create name [dict get $corner name] process [dict get $corner process] rc $res]
}

# The typical point: process tt, nominal RC, 27 C
proc ::mulcas::corners::typical {points} {
    foreach point $points {
        if {[dict get $point process] eq "tt" && [dict get $point rc] eq "nom"
            && [dict get $point temp] == 27} {
            return $point
        }
    }
    return -code error -errorcode {MULCAS CORNERS} "no typical point (tt, nominal RC, 27 C)"
}
