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

# Sign-off folder holding one gain log at tt, 27 C with the given text
proc signoff_folder {name text} {
    global run_root
    set folder [file join $run_root $name]
    file delete -force $folder
    file mkdir [file join $folder spec gain tt_temp_27]
    set channel [open [file join $folder spec gain tt_temp_27 run.log] w]
    puts -nonewline $channel $text
    close $channel
    return $folder
}

test results-3.1 {a bench log gives the last print of every figure, and other lines are passed over} -body {
    set folder [signoff_folder log_good "Doing analysis at TEMP = 27\ngain = 7.9\ngain = 8.00727\nf3db_khz = 281.254\n  note: a = b c\n"]
    ::mulcas::results::bench $folder gain tt 27
} -result {gain 8.00727 f3db_khz 281.254}

test results-3.2 {a missing log, a log without figures and a figure that is not a number fail} -body {
    list [failure {::mulcas::results::bench [signoff_folder log_none ""] gain ss_rc_low 85}] \
         [failure {::mulcas::results::bench [signoff_folder log_empty "ngspice ran\n"] gain tt 27}] \
         [failure {::mulcas::results::bench [signoff_folder log_nan "gain = 8.0\ncin_pf = nan\n"] gain tt 27}] \
         [failure {::mulcas::results::bench [signoff_folder log_text "gain = eight\n"] gain tt 27}]
} -match glob -result {{*ss_rc_low_temp_85/run.log is missing: run signoff first} {*run.log holds no figure} {*run.log: cin_pf is 'nan', not a number} {*run.log: gain is 'eight', not a number}}

cleanupTests
