# Deck writers

namespace eval ::mulcas::netlist {
    namespace export um
}

# Format a size in um, or an area in um^2 at more places, for the kit's scaled netlists
proc ::mulcas::netlist::um {value {places 3}} {
    return [string trimright [string trimright [format %.${places}f $value] 0] .]
}

# Stop on a build name or specification path that signoff cannot take
proc ::mulcas::netlist::check_names {name spec_path} {
    if {![regexp {^\w[\w.+-]*$} $name]} {
        return -code error -errorcode {MULCAS NETLIST} \
            "build name '$name' holds a character that signoff refuses in a run's name (letters, digits and _ . + - only)"
    }
    if {![regexp {^[\w./+-]+$} $spec_path]} {
        return -code error -errorcode {MULCAS NETLIST} \
            "specification path '$spec_path' holds a character that the fault commands of signoff cannot take (letters, digits and _ . / + - only)"
    }
}

# Write a file only when its text changes
proc ::mulcas::netlist::write {path text} {
    if {[file exists $path]} {
        set channel [open $path r]
        set old [read $channel]
        close $channel
        if {$old eq $text} {
            puts "  unchanged $path"
            return
        }
    }
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    puts "  wrote $path"
}

# Standalone deck of one bench at one corner and temperature
proc ::mulcas::netlist::deck {point vdd bench parameters schematic spec_path} {
    set lines [split [string trimright $bench \n] \n]
    set body {}
    foreach line [lrange $lines 1 end] {
        # Put the parameters in place of their include
        if {[regexp -nocase {^\s*\.include\s+\S+\.param\s*$} $line]} {
            lappend body [string trimright $parameters \n]
            continue
        }
        # Mark the end of the run after the bench's own prints
        if {[regexp -nocase {^\s*\.endc\s*$} $line]} {
            lappend body "echo MULCAS_END"
        }
        lappend body $line
    }
    set text [list [lindex $lines 0] \
        "* [dict get $point point]: written by mulcas netlist from $spec_path; do not edit" \
        [::mulcas::ngspice::header $point [dict get $point temp]] \
        ".param vdd=$vdd" \
        [string trimright $schematic \n] \
        {*}$body]
    return "[join $text \n]\n"
}

# Text of every bench in a folder, by file name
proc ::mulcas::netlist::benches {folder} {
    set texts [dict create]
    foreach bench [lsort [glob -nocomplain -directory $folder *.spice]] {
        set channel [open $bench r]
        dict set texts [file tail $bench] [read $channel]
        close $channel
    }
    if {[dict size $texts] == 0} {
        return -code error -errorcode {MULCAS NETLIST} "$folder holds no bench"
    }
    return $texts
}

# Write one deck a bench and point under a folder; return the count
proc ::mulcas::netlist::decks {folder benches points vdd parameters schematic spec_path} {
    set count 0
    dict for {name text} [::mulcas::netlist::benches $benches] {
        foreach point $points {
            set path [file join $folder [dict get $point point] $name]
            file mkdir [file dirname $path]
            set channel [open $path w]
            puts -nonewline $channel [deck $point $vdd $text $parameters $schematic $spec_path]
            close $channel
            incr count
        }
    }
    return $count
}
