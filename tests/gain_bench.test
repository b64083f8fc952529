# Gain bench tests

source [file join [file dirname [file normalize [info script]]] common.tcl]

test gain-1.1 {gain, pole, input and output capacitance of an RC stand-in against a hand calculation} -body {
    # gm R = 8; OUT carries 1 pF and the 0.05 pF to IN, so 1 / (2 pi R C) = 1.5158 MHz; IN sees 0.2 + 0.05 (1 + 8) pF
    set figures [run_bench rising gain.spice tests/cases/mock_rising.spice]
    list [near [dict get $figures gain] 8.0 0.005] [near [dict get $figures f3db_khz] 1515.8 0.02] \
         [near [dict get $figures cout_pf] 1.05 0.01] [near [dict get $figures cin_pf] 0.65 0.01] \
         [near [dict get $figures cload_spec_pf] 1.0 1e-9]
} -result {1 1 1 1 1}

test gain-1.2 {idd_ua is the larger end when the current rises with IN} -body {
    set figures [run_bench rising gain.spice tests/cases/mock_rising.spice]
    list [expr {[dict get $figures idd_reset_ua] > [dict get $figures idd_end_ua]}] \
         [near [dict get $figures idd_ua] [dict get $figures idd_reset_ua] 1e-6]
} -result {1 1}

test gain-1.3 {idd_ua is the larger end when the current falls as IN rises} -body {
    set figures [run_bench falling gain.spice tests/cases/mock_falling.spice]
    list [expr {[dict get $figures idd_end_ua] > [dict get $figures idd_reset_ua]}] \
         [near [dict get $figures idd_ua] [dict get $figures idd_end_ua] 1e-6]
} -result {1 1}

test gain-1.4 {the reset point holds when the loop opens} -body {
    set figures [run_bench rising gain.spice tests/cases/mock_rising.spice]
    expr {abs([dict get $figures hold_drift_mv]) < 0.01}
} -result 1

test gain-2.1 {cin_pf of the extracted cell in the sign-off run within 10% of the sizing's prediction with wiring, ff_rc_high at -40 C} -body {
    set sizes [::mulcas::cli::load [file join $top build column_amp sizes.tcl] "size specs/column_amp.spec"]
    set predicted [expr {1e12 * [dict get $sizes points ff_rc_high_m40 cin]}]
    set figures [signed gain ff_rc_high -40]
    puts [format "  cin_pf %.4f simulated, %.4f predicted" [dict get $figures cin_pf] $predicted]
    near [dict get $figures cin_pf] $predicted 0.10
} -result 1

cleanupTests
