# Predictions beside simulation

namespace eval ::mulcas::measure {}

# Figures of one bench run, or an error naming the first that is missing
proc ::mulcas::measure::figure {figures point bench name} {
    if {![dict exists $figures $point/$bench $name]} {
        return -code error -errorcode {MULCAS MEASURE} "$point: the $bench bench printed no $name"
    }
    set value [dict get $figures $point/$bench $name]
    if {![::mulcas::results::finite $value]} {
        return -code error -errorcode {MULCAS MEASURE} "$point: $bench $name is '$value', not a number"
    }
    return $value
}

# Compare predictions with simulations; return the table lines and the disagreements.
# Each quantity has a label, unit, print scale and window.
proc ::mulcas::measure::compare {quantities predictions simulations} {
    set lines {}
    set faults {}
    dict for {quantity about} $quantities {
        lassign $about label unit scale window
        set heading "$label[expr {$unit eq "" ? "" : " ($unit)"}]"
        if {$window ne ""} {
            append heading [format ", within %.0f%%" [expr {100.0 * $window}]]
        }
        lappend lines $heading
        lappend lines [format "  %-16s %10s %10s %7s" point predicted simulated ratio]
        set worst ""
        dict for {point simulation} $simulations {
            set model [dict get $predictions $point $quantity]
            set value [dict get $simulation $quantity]
            if {$value == 0} {
                lappend faults "$label is zero in simulation at $point"
                continue
            }
            set ratio [expr {$model / $value}]
            lappend lines [format "  %-16s %10.4g %10.4g %7.3f" $point [expr {$model * $scale}] [expr {$value * $scale}] $ratio]
            if {$worst eq "" || abs($ratio - 1.0) > abs([lindex $worst 1] - 1.0)} {
                set worst [list $point $ratio]
            }
            if {$window ne "" && abs($ratio - 1.0) > $window} {
                lappend faults [format "%s differs by %.1f%% at %s (predicted %.4g, simulated %.4g %s, window %.0f%%)" \
                    $label [expr {100.0 * ($ratio - 1.0)}] $point [expr {$model * $scale}] [expr {$value * $scale}] \
                    $unit [expr {100.0 * $window}]]
            }
        }
        if {$worst ne ""} {
            lappend lines [format "  worst ratio %.3f at %s" [lindex $worst 1] [lindex $worst 0]]
        }
    }

    return [list $lines $faults]
}


# Jobs of the decks that mulcas netlist wrote, one a bench at each point, for the ngspice runner
proc ::mulcas::measure::jobs {decks folder names benches} {
    set jobs {}
    foreach name $names {
        foreach bench $benches {
            set path [file join $decks $name $bench.spice]
            if {![file readable $path]} {
                return -code error -errorcode {MULCAS MEASURE} "$path is missing: run 'mulcas netlist' first"
            }
            set channel [open $path r]
            lappend jobs $name/$bench [file join $folder $name $bench] [read $channel]
            close $channel
        }
    }
    return $jobs
}

# Print every disagreement and stop on any; keep the table of a run that passed
proc ::mulcas::measure::finish {lines faults table spec_path} {
    foreach fault $faults {
        puts "measure: fail: $fault"
    }
    if {[llength $faults] > 0} {
        return -code error -errorcode {MULCAS MEASURE} "[llength $faults] disagreement(s) between the equations and ngspice"
    }
    lappend lines "measure: every prediction within its window"
    ::mulcas::netlist::write $table "# Written by mulcas measure $spec_path\n[join $lines \n]\n"
    puts [lindex $lines end]
}
