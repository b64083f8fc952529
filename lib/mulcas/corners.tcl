# Corner list from the locked limits

namespace eval ::mulcas::corners {}

# Read [[corner]] tables and the temperatures of one row from a limits file
proc ::mulcas::corners::read {path {row gain}} {
    if {![file readable $path]} {
        return -code error -errorcode {MULCAS CORNERS} "$path: cannot read the limits"
    }
    set channel [open $path r]
    set lines [split [::read $channel] \n]
    close $channel

    set corners {}
    set temperatures {}
    set table ""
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
            if {$table eq "corner"} {
                lappend corners [finish $path $current]
            } elseif {$table eq "spec" && [dict exists $current name]
                      && [dict get $current name] eq $row && [dict exists $current at]} {
                set temperatures [dict get $current at]
            }
            set table $name
            set current [dict create line $number]
            continue
        }
        if {$table ni {corner spec}} {
            continue
        }

        # Keep the keys that sizing needs
        if {[regexp {^([A-Za-z_]+)\s*=\s*"([^"]*)"$} $body -> key text]} {
            dict set current $key $text
        } elseif {[regexp {^([A-Za-z_]+)\s*=\s*([-+]?[0-9.]+)$} $body -> key text]} {
            dict set current $key $text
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
    if {[llength $corners] == 0} {
        return -code error -errorcode {MULCAS CORNERS} "$path: no \[\[corner\]\] tables"
    }
    if {[llength $temperatures] == 0} {
        return -code error -errorcode {MULCAS CORNERS} "$path: row '$row' gives no temperatures"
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
