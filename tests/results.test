# Sign-off results reader tests

source [file join [file dirname [file normalize [info script]]] common.tcl]

test results-1.1 {values.csv reads by row and point, with places other than a corner kept as written} -body {
    set values [::mulcas::results::values [file join $cases values_small.csv]]
    list [dict get $values gain points] [dict get $values gain unit] \
         [dict get $values mismatch points] [dict keys [dict get $values area points]]
} -result {{tt_m40 8.28364 ss_rc_low_85 7.69451} V/V {{tt, sigma/mean of 30 samples} 0.002836068652711076} {{the bounding box of column_amp}}}

test results-1.2 {a missing figure fails by name} -body {
    set values [::mulcas::results::values [file join $cases values_small.csv]]
    list [::mulcas::results::figure $values gain tt_m40] [failure {::mulcas::results::figure $values gain tt_27}] \
         [failure {::mulcas::results::figure $values noise tt_m40}]
} -result {8.28364 {values.csv has no gain at tt_27} {values.csv has no noise at tt_m40}}

test results-1.3 {a missing, garbled or short values.csv fails} -body {
    list [failure {::mulcas::results::values [file join $cases no_such.csv]}] \
         [failure {::mulcas::results::values [file join $cases values_garbled.csv]}] \
         [failure {::mulcas::results::values [file join $cases values_short.csv]}] \
         [failure {::mulcas::results::values [file join $cases report_small.json]}]
} -match glob -result {{*no_such.csv is missing: run signoff first} {*values_garbled.csv:2: value 'eight' is not a number} {*values_short.csv:2: not five fields} {*does not start with the header of values.csv}}

test results-2.1 {report.json reads, and a truncated or missing one fails} -body {
    set report [::mulcas::results::report [file join $cases report_small.json]]
    list [dict get $report verdict] [dict get [lindex [dict get $report checks spec items] 0] name] \
         [failure {::mulcas::results::report [file join $cases report_truncated.json]}] \
         [failure {::mulcas::results::report [file join $cases no_such.json]}]
} -match glob -result {OPEN gain {*report_truncated.json is not JSON*} {*no_such.json is missing: run signoff first}}

test results-1.4 {finite numbers pass, and nan, inf and words do not} -body {
    lmap value {8.0 -1e-12 nan -NAN inf Inf eight {}} {::mulcas::results::finite $value}
} -result {1 1 0 0 0 0 0 0}

cleanupTests
