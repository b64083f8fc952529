# INL bench tests

source [file join [file dirname [file normalize [info script]]] common.tcl]

test inl-1.1 {inl_pct of a quadratic stand-in against its closed form} -body {
    # OUT = VDD - R I(x): the end-point deviation of g2 x^2 is R g2 dV^2 / 4, the span R dV |g1 + g2 (2 x0 - dV)|
    set figures [run_bench curved inl.spice tests/cases/mock_curved.spice]
    set x0 [expr {[dict get $figures vin_reset] - 0.9}]
    set span [expr {100e3 * 0.06 * abs(80e-6 + 100e-6 * (2.0 * $x0 - 0.06))}]
    set hand [expr {100.0 * 100e3 * 100e-6 * 0.06 ** 2 / 4.0 / $span}]
    list [near [dict get $figures inl_pct] $hand 0.005] [near [dict get $figures span_v] $span 0.005] \
         [near [dict get $figures in_span_mv] 60.0 1e-6]
} -result {1 1 1}

test inl-1.2 {a straight stand-in gives no INL} -body {
    set figures [run_bench straight inl.spice tests/cases/mock_rising.spice]
    expr {[dict get $figures inl_pct] < 1e-3}
} -result 1

test inl-1.3 {the INL arithmetic gives the same figures when the sweep runs the other way} -body {
    set channel [open [file join $top benches inl.spice] r]
    set text [read $channel]
    close $channel
    set reversed [string map {{dc vsig 0 $low $step} {dc vsig $low 0 $&rise}} $text]
    set reversed [string map {{set step = "$&step"} "set step = \"\$&step\"\nlet rise = -step"} $reversed]
    if {$reversed eq $text} {
        error "the sweep line of inl.spice was not found"
    }
    set forward [run_bench curved inl.spice tests/cases/mock_curved.spice]
    set backward [run_bench curved_reversed [scratch inl_reversed.spice $reversed] tests/cases/mock_curved.spice]
    puts [format "  inl_pct %.5f forward, %.5f reversed" [dict get $forward inl_pct] [dict get $backward inl_pct]]
    list [near [dict get $backward inl_pct] [dict get $forward inl_pct] 1e-6] \
         [near [dict get $backward span_v] [dict get $forward span_v] 1e-6] \
         [near [dict get $backward in_span_mv] 60.0 1e-6]
} -result {1 1 1}

test inl-2.1 {inl_pct of the extracted cell in the sign-off run against the sizing and the first-order formula, ss_rc_low at -40 C} -body {
    set sizes [::mulcas::cli::load [file join $top build column_amp sizes.tcl] "size specs/column_amp.spec"]
    set point [dict get $sizes points ss_rc_low_m40]
    set figures [signed inl ss_rc_low -40]

    # First order: G^2 dV / (8 (gm/I) V_RD^2), which reads low at the cold ss corners
    set hand [expr {100.0 * [dict get $point gain] ** 2 * 0.06 / (8.0 * [dict get $point gm] / [dict get $point current]
        * ([dict get $point current] * [dict get $point rd]) ** 2)}]
    set simulated [dict get $figures inl_pct]
    puts [format "  inl_pct %.3f simulated, %.3f predicted, %.3f first order" $simulated [dict get $point inl] $hand]
    list [near $simulated [dict get $point inl] 0.10] [expr {$simulated / $hand > 0.7 && $simulated / $hand < 1.6}]
} -result {1 1}

cleanupTests
