# Buffer-shaper predictions beside simulation

namespace eval ::mulcas::buffer_shaper::measure {
    variable benches {shaper noise bias pulse}

    # Quantities in print order: label, unit, print scale, window
    variable quantities {
        f_hp        {"high-pass corner (6.2)"            kHz   1e-3 0.10}
        f_lp        {"low-pass corner (6.3)"             kHz   1e-3 0.10}
        current     {"supply current"                    uA    1e6  0.10}
        c_in        {"input capacitance (6.5)"           fF    1e15 0.10}
        a_sf        {"buffer gain (6.7)"                 {}    1    0.10}
        r_r         {"R_r (6.22)"                        GOhm  1e-9 0.10}
        i_ref       {"I_ref"                             nA    1e9  0.10}
        conversion  {"conversion gain at the peak"       uV/e  1e6  0.25}
        enc         {"ENC without RHP, thermal"          e     1    0.25}
    }
}

# Predicted quantities, in SI units
proc ::mulcas::buffer_shaper::measure::predicted {predictions} {
    return [dict create \
        f_hp [dict get $predictions f_hp] \
        f_lp [dict get $predictions f_lp] \
        current [dict get $predictions current] \
        c_in [dict get $predictions c_in] \
        a_sf [dict get $predictions a_sf] \
        r_r [dict get $predictions r_r] \
        i_ref [dict get $predictions i_ref] \
        conversion [dict get $predictions conversion] \
        enc [dict get $predictions enc_peak without_hp]]
}

# Simulated quantities of one point, in SI units
proc ::mulcas::buffer_shaper::measure::simulated {figures point} {
    set figure ::mulcas::measure::figure
    return [dict create \
        f_hp [expr {[$figure $figures $point shaper f_hp_khz] * 1e3}] \
        f_lp [expr {[$figure $figures $point shaper f_lp_khz] * 1e3}] \
        current [expr {[$figure $figures $point shaper idd_ua] * 1e-6}] \
        c_in [expr {[$figure $figures $point shaper cin_ff] * 1e-15}] \
        a_sf [$figure $figures $point shaper a_sf] \
        r_r [expr {[$figure $figures $point bias r_reset_gohm] * 1e9}] \
        i_ref [expr {[$figure $figures $point bias iref_na] * 1e-9}] \
        conversion [expr {[$figure $figures $point shaper conversion_uv_e] * 1e-6}] \
        enc [$figure $figures $point noise enc_thermal_e]]
}

# Lines that the comparison leaves out: the hand RHP term, the simulated flicker, the parts of C_in
# and the drawn block's predictions
proc ::mulcas::buffer_shaper::measure::notes {predictions drawn figures point} {
    set figure ::mulcas::measure::figure
    set peak [dict get $predictions enc_peak]
    set total [$figure $figures $point noise enc_e]
    set lines {}
    lappend lines [format "RHP's noise, a hand term because the kit's res_xhigh_po body is noiseless in ngspice: %.2f electrons at the peak (equation 6.13 gives %.2f)" \
        [dict get $peak hp] [dict get $predictions enc hp]]
    lappend lines [format "ENC with RHP: %.2f electrons predicted; ngspice gives %.2f electrons with every device and flicker, %.1f%% of its noise power flicker" \
        [dict get $peak total] $total [$figure $figures $point noise flicker_pct]]
    lappend lines [format "ENC shares at the peak, predicted against ngspice's thermal parts: buffer %.2f against %.2f, low-pass %.2f against %.2f, reset %.2f against %.2f electrons" \
        [dict get $peak sf] [$figure $figures $point noise enc_msf_thermal_e] \
        [dict get $peak lp] [$figure $figures $point noise enc_mlp_thermal_e] \
        [dict get $peak r] [$figure $figures $point noise enc_reset_e]]
    lappend lines [::mulcas::buffer_shaper::size::parts_text [dict get $predictions c_in_parts]]
    lappend lines [format "drawn block, with the layout's own metal on IN, MSF's gate head and the MiMs' plate coupling, which the schematic lacks: C_in %.3f fF, f_hp %.1f kHz, f_lp %.0f kHz, conversion gain %.2f uV per electron" \
        [expr {[dict get $drawn c_in] * 1e15}] [expr {[dict get $drawn f_hp] * 1e-3}] \
        [expr {[dict get $drawn f_lp] * 1e-3}] [expr {[dict get $drawn conversion] * 1e6}]]
    lappend lines [format "pulse of 100 electrons, not predicted: %.2f uV per electron in 0.5 us and %.2f in 10 ns, where the band-pass peak gives %.2f" \
        [$figure $figures $point pulse conversion_uv_e] [$figure $figures $point pulse fast_conversion_uv_e] \
        [$figure $figures $point shaper conversion_uv_e]]
    return $lines
}

# Run the benches at the typical point and set each prediction beside its simulation
proc ::mulcas::buffer_shaper::measure::run {spec points sizes device decks folder} {
    variable benches
    variable quantities
    set typical [dict get [::mulcas::corners::typical $points] point]
    set predictions [::mulcas::buffer_shaper::size::evaluate $spec $points $device $sizes 0]
    set drawn [::mulcas::buffer_shaper::size::evaluate $spec $points $device $sizes 1]

    # Decks written by mulcas netlist
    set jobs [::mulcas::measure::jobs $decks $folder [list $typical] $benches]
    puts "measure: $typical, benches [join $benches {, }], [::mulcas::ngspice::cores] at once"
    set figures [::mulcas::ngspice::run $jobs measure]

    # Table and verdict
    lassign [::mulcas::measure::compare $quantities [dict create $typical [predicted $predictions]] \
        [dict create $typical [simulated $figures $typical]]] lines faults
    set lines [lmap line $lines {expr {[string match "  *" $line] ? $line : "measure: $line"}}]
    foreach note [notes $predictions $drawn $figures $typical] {
        lappend lines "measure: $note"
    }
    puts [join $lines \n]
    return [list $lines $faults]
}
