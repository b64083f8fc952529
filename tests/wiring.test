# Extracted wiring tests

source [file join [file dirname [file normalize [info script]]] common.tcl]

test wiring-1.1 {capacitors on OUT are summed by the net across} -body {
    set parts [::mulcas::column_amp::wiring::extracted [file join $cases extracted_small.spice] OUT]
    list [dict get $parts IN] [dict get $parts VSS] [dict get $parts array] [dict exists $parts VDD]
} -result {1.0e-15 2.5e-15 5e-16 0}

test wiring-1.2 {the written file reads back with its total} -body {
    set parts [::mulcas::column_amp::wiring::extracted [file join $cases extracted_small.spice] OUT]
    set path [scratch out.wiring [::mulcas::column_amp::wiring::format_parts $parts test source]]
    set back [::mulcas::column_amp::wiring::read $path]
    expr {abs([dict get $back total] - 4.0e-15) < 1e-20}
} -result 1

test wiring-2.1 {a net without capacitors fails} -body {
    failure {::mulcas::column_amp::wiring::extracted [file join $cases extracted_small.spice] NOWHERE}
} -match glob -result {*no capacitor on NOWHERE}

test wiring-2.2 {a garbled capacitor fails} -body {
    set path [scratch garbled.spice "Cw0 OUT VSS 1.0fF\n"]
    failure {::mulcas::column_amp::wiring::extracted $path OUT}
} -match glob -result {*unreadable capacitor*}

test wiring-2.3 {a total that disagrees with its parts fails} -body {
    set path [scratch bad.wiring "VSS 1e-15\nIN 1e-15\ntotal 3e-15\n"]
    failure {::mulcas::column_amp::wiring::read $path}
} -match glob -result {*do not add up*}

test wiring-2.4 {a missing extraction fails} -body {
    failure {::mulcas::column_amp::wiring::extracted [file join $cases none.spice] OUT}
} -match glob -result {*is missing*}

cleanupTests
