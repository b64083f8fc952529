# Column amplifier predictions beside simulation

namespace eval ::mulcas::column_amp::measure {
    variable benches {gain noise}

    # Quantities in print order: label, unit, print scale, window
    variable quantities {
        gain          {"gain (4.1)"       V/V  1    0.25}
        pole          {pole               kHz  1e-3 0.25}
        current       {current            uA   1e6  0.25}
        load          {"load capacitance" pF   1e12 0.10}
        noise_before  {"noise before CDS" uV   1e6  0.25}
        noise_after   {"noise after CDS"  uV   1e6  0.25}
        cds_factor    {"CDS factor"       {}   1    0.10}
    }

    # Match of the specification's load text, relative
    variable load_text_match 1e-6
}

# Simulated quantities of one point, in SI units
proc ::mulcas::column_amp::measure::simulated {figures point} {
    set gain [::mulcas::measure::figure $figures $point gain gain]
    set gain_noise [::mulcas::measure::figure $figures $point noise gain_1k]
    set before [expr {[::mulcas::measure::figure $figures $point noise vn_out_uv] * 1e-6 / $gain_noise}]
    set after [expr {[::mulcas::measure::figure $figures $point noise vn_cds_uv] * 1e-6}]
    return [dict create \
        gain $gain \
        pole [expr {[::mulcas::measure::figure $figures $point gain f3db_khz] * 1e3}] \
        current [expr {[::mulcas::measure::figure $figures $point gain idd_reset_ua] * 1e-6}] \
        load [expr {[::mulcas::measure::figure $figures $point gain cout_pf] * 1e-12}] \
        noise_before $before \
        noise_after $after \
        cds_factor [expr {$after / $before}] \
        load_text [expr {[::mulcas::measure::figure $figures $point gain cload_spec_pf] * 1e-12}]]
}

# Predicted quantities of one point, with the output resistance of M1
proc ::mulcas::column_amp::measure::predicted {row rds} {
    return [dict create \
        gain [::mulcas::column_amp::model::gain_rds [dict get $row gm] [dict get $row rd] [dict get $row rs] $rds] \
        pole [::mulcas::column_amp::model::pole [dict get $row tau]] \
        current [dict get $row current] \
        load [expr {[dict get $row tau] / [dict get $row rd]}] \
        noise_before [dict get $row noise_before] \
        noise_after [dict get $row noise] \
        cds_factor [expr {[dict get $row noise] / [dict get $row noise_before]}]]
}

# Compare predictions with simulations, and the bench's load with the specification's
proc ::mulcas::column_amp::measure::compare {predictions simulations cload} {
    variable quantities
    variable load_text_match
    lassign [::mulcas::measure::compare $quantities $predictions $simulations] lines faults

    # The load as ngspice read it from the specification's own text
    dict for {point simulation} $simulations {
        set text [dict get $simulation load_text]
        if {abs($text - $cload) > $load_text_match * $cload} {
            lappend faults [format "the bench reads the load as %.6g pF at %s, the specification as %.6g pF" \
                [expr {$text * 1e12}] $point [expr {$cload * 1e12}]]
        }
    }
    return [list $lines $faults]
}

# Run the benches at every point and set each prediction beside its simulation
proc ::mulcas::column_amp::measure::run {spec points sizes device wiring decks folder} {
    variable benches

    # Predictions at the committed sizes
    set design [dict merge [dict get $sizes m1] \
        [dict create rd_units [dict get $sizes rd_units] rs_units [dict get $sizes rs_units]]]
    set values [::mulcas::column_amp::size::corner_values $points [dict get $sizes unit length] [dict get $sizes cl]]
    set table [::mulcas::column_amp::size::evaluate $spec $device $design $values $wiring]

    # Decks written by mulcas netlist
    set jobs [::mulcas::measure::jobs $decks $folder [lmap point $points {dict get $point point}] $benches]
    puts "measure: [llength $points] points, benches [join $benches { and }], [::mulcas::ngspice::cores] at once"
    set figures [::mulcas::ngspice::run $jobs measure]

    # Table and verdict
    set predictions [dict create]
    set simulations [dict create]
    foreach point $points {
        set name [dict get $point point]
        set row [dict get $table $name]
        set fit [dict get $device $name fits [dict get $design length]]
        set rds [::mulcas::device::rds $fit [dict get $row current] [expr {[dict get $design width] / [dict get $design length]}]]
        dict set predictions $name [predicted $row $rds]
        dict set simulations $name [simulated $figures $name]
    }
    lassign [compare $predictions $simulations [dict get $spec cload]] lines faults
    set lines [lmap line $lines {expr {[string match "  *" $line] ? $line : "measure: $line"}}]
    puts [join $lines \n]
    return [list $lines $faults]
}
