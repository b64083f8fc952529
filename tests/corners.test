# Corner list tests

source [file join [file dirname [file normalize [info script]]] common.tcl]

test corners-1.1 {the locked limits give five corners at three temperatures} -body {
    set points [::mulcas::corners::read [file join $top signoff column_amp.limits.toml]]
    list [llength $points] [dict get [lindex $points 0] point] [dict get [lindex $points end] point] \
         [lsort -unique [lmap point $points {dict get $point rc}]] \
         [dict get [::mulcas::corners::typical $points] point]
} -result {15 tt_m40 ff_rc_low_85 {high low nom} tt_27}

test corners-2.1 {res and cap on different corners fail} -body {
    failure {::mulcas::corners::read [file join $cases limits_mixed_rc.toml]}
} -match glob -result {*must be both high or both low}

test corners-2.2 {a row without temperatures fails} -body {
    failure {::mulcas::corners::read [file join $cases limits_no_temps.toml]}
} -match glob -result {*row 'gain' gives no temperatures}

test corners-2.3 {a garbled temperature fails} -body {
    failure {::mulcas::corners::read [file join $cases limits_garbled_temp.toml]}
} -match glob -result {*unreadable temperature 'hot'}

test corners-2.4 {a missing file fails} -body {
    failure {::mulcas::corners::read [file join $cases none.toml]}
} -match glob -result {*cannot read the limits}

test corners-2.5 {points without a typical one fail} -body {
    failure {::mulcas::corners::typical [list [dict create process ss rc nom temp 27 point ss_27]]}
} -match glob -result {no typical point*}

test corners-3.1 {corners of one file at the temperatures of a row in another} -body {
    set points [::mulcas::corners::read signoff/buffer_shaper.limits.toml current_corners signoff/buffer_shaper.rows.toml]
    list [llength $points] [lmap point $points {dict get $point point}]
} -result {9 {tt_m40 tt_27 tt_85 ss_m40 ss_27 ss_85 ff_m40 ff_27 ff_85}}

test corners-3.2 {a row file without the row fails naming that file} -body {
    failure {::mulcas::corners::read signoff/buffer_shaper.limits.toml no_such_row signoff/buffer_shaper.rows.toml}
} -match glob -result {signoff/buffer_shaper.rows.toml: row 'no_such_row' gives no temperatures}

cleanupTests
