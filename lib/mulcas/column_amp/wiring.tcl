# Extracted wiring on a net

namespace eval ::mulcas::column_amp::wiring {}

# Capacitors on one net of an extracted netlist, summed by the other net
proc ::mulcas::column_amp::wiring::extracted {path net} {
    if {![file readable $path]} {
        return -code error -errorcode {MULCAS WIRING} "$path is missing: run signoff with pex first"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel
    set parts [dict create]
    set found 0
    foreach line [split $text \n] {
        if {![regexp -nocase {^C\S*\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $line -> a b value]} {
            continue
        }
        if {![string is double -strict $value] || $value < 0} {
            return -code error -errorcode {MULCAS WIRING} "$path: unreadable capacitor '$line'"
        }
        if {$a eq $net} {
            set other $b
        } elseif {$b eq $net} {
            set other $a
        } else {
            continue
        }
        set found 1
        # Lump the array's inner nodes together
        if {[string match net_* $other]} {
            set other array
        }
        if {[dict exists $parts $other]} {
            set value [expr {[dict get $parts $other] + $value}]
        }
        dict set parts $other $value
    }
    if {!$found} {
        return -code error -errorcode {MULCAS WIRING} "$path: no capacitor on $net"
    }
    return $parts
}

# Text of the committed wiring file
proc ::mulcas::column_amp::wiring::format_parts {parts generator source} {
    set lines [list "# Written by $generator from $source" \
                    "# Capacitance on OUT in the extracted netlist, by the net on its other side"]
    set total 0.0
    foreach other [lsort [dict keys $parts]] {
        set value [dict get $parts $other]
        lappend lines [format "%-8s %.4e" $other $value]
        set total [expr {$total + $value}]
    }
    lappend lines [format "%-8s %.4e" total $total]
    return "[join $lines \n]\n"
}

# Read a wiring file back; the total must equal its parts
proc ::mulcas::column_amp::wiring::read {path} {
    set channel [open $path r]
    set text [::read $channel]
    close $channel
    set parts [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set body [string trim [regsub {#.*$} $line {}]]
        if {$body eq ""} {
            continue
        }
        if {![regexp {^(\S+)\s+(\S+)$} $body -> name value] || ![string is double -strict $value] || $value < 0} {
            return -code error -errorcode {MULCAS WIRING} "$path:$number: unreadable line"
        }
        dict set parts $name $value
    }
    if {![dict exists $parts total]} {
        return -code error -errorcode {MULCAS WIRING} "$path: no total"
    }
    set sum 0.0
    dict for {name value} $parts {
        if {$name ne "total"} {
            set sum [expr {$sum + $value}]
        }
    }
    if {abs($sum - [dict get $parts total]) > 1e-3 * [dict get $parts total]} {
        return -code error -errorcode {MULCAS WIRING} "$path: the parts do not add up to the total"
    }
    return $parts
}
