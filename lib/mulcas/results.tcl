# Sign-off results reader

namespace eval ::mulcas::results {}

# Whether a text is a finite number, since Tcl reads nan and inf as doubles
proc ::mulcas::results::finite {value} {
    return [expr {[string is double -strict $value] && ![regexp -nocase {nan|inf} $value]}]
}

# Point name of a corner and temperature, as the sizing names it
proc ::mulcas::results::point {corner temperature} {
    return "${corner}_[string map {- m} $temperature]"
}

# Figures of values.csv: row -> point -> value, with the unit of each row
proc ::mulcas::results::values {path} {
    package require csv
    if {![file readable $path]} {
        return -code error -errorcode {MULCAS RESULTS} "$path is missing: run signoff first"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        return -code error -errorcode {MULCAS RESULTS} "$path does not start with the header of values.csv"
    }
    set result [dict create]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [::csv::split $line]
        if {[llength $fields] != 5} {
            return -code error -errorcode {MULCAS RESULTS} "$path:$number: not five fields"
        }
        lassign $fields row where value unit netlist
        if {![finite $value]} {
            return -code error -errorcode {MULCAS RESULTS} "$path:$number: value '$value' is not a number"
        }

        # Name a corner and temperature as the sizing does, and keep any other place as written
        if {[regexp {^(\S+) temp=(-?[0-9.]+)$} $where -> corner temperature]} {
            set where [point $corner $temperature]
        }
        dict set result $row points $where $value
        dict set result $row unit $unit
        dict set result $row netlist $netlist
    }
    return $result
}

# Parsed report.json of a sign-off run
proc ::mulcas::results::report {path} {
    package require json
    if {![file readable $path]} {
        return -code error -errorcode {MULCAS RESULTS} "$path is missing: run signoff first"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {[catch {::json::json2dict $text} report]} {
        return -code error -errorcode {MULCAS RESULTS} "$path is not JSON: $report"
    }
    foreach key {verdict checks} {
        if {![dict exists $report $key]} {
            return -code error -errorcode {MULCAS RESULTS} "$path has no $key"
        }
    }
    return $report
}

# Figure of one row at one point, or an error naming what is missing
proc ::mulcas::results::figure {values row point} {
    if {![dict exists $values $row points $point]} {
        return -code error -errorcode {MULCAS RESULTS} "values.csv has no $row at $point"
    }
    return [dict get $values $row points $point]
}

# Every name and value that a run log prints as 'name = value', the last print of each
proc ::mulcas::results::printed {path} {
    if {![file readable $path]} {
        return -code error -errorcode {MULCAS RESULTS} "$path is missing: run signoff first"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    set printed [dict create]
    foreach line $lines {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            dict set printed $name $value
        }
    }
    return $printed
}

# Every figure that one bench printed at one point of a sign-off run, from its log
proc ::mulcas::results::bench {folder bench corner temperature} {
    set path [file join $folder spec $bench ${corner}_temp_$temperature run.log]
    set figures [printed $path]
    dict for {name value} $figures {
        if {![finite $value]} {
            return -code error -errorcode {MULCAS RESULTS} "$path: $name is '$value', not a number"
        }
    }
    if {[dict size $figures] == 0} {
        return -code error -errorcode {MULCAS RESULTS} "$path holds no figure"
    }
    return $figures
}
