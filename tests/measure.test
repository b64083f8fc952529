# Prediction against simulation tests

source [file join [file dirname [file normalize [info script]]] common.tcl]

# Quantities of one point, every one equal to a base value times a factor
proc quantities {factors} {
    set base {gain 8.0 pole 200e3 current 3e-6 load 1.2e-12 noise_before 25e-6 noise_after 35e-6 cds_factor 1.4}
    set result [dict create]
    dict for {name value} $base {
        set factor [expr {[dict exists $factors $name] ? [dict get $factors $name] : 1.0}]
        dict set result $name [expr {$value * $factor}]
    }
    return $result
}

# Disagreements when one point's predictions are scaled against its simulation
proc judged {factors {load_text 1e-12}} {
    set simulated [dict merge [quantities {}] [dict create load_text $load_text]]
    lassign [::mulcas::column_amp::measure::compare [dict create p1 [quantities $factors]] \
        [dict create p1 $simulated] 1e-12] lines faults
    return $faults
}

test measure-1.1 {agreement within every window passes} -body {
    judged {gain 1.249 noise_before 0.751 noise_after 1.249 load 0.901 cds_factor 1.099 pole 0.751 current 1.249}
} -result {}

test measure-1.2 {gain and noise just past 25% fail, above and below} -body {
    lmap factors {{gain 1.251} {gain 0.749} {noise_before 1.251} {noise_after 0.749}} {
        regexp -inline {^.* differs by -?[0-9.]+%} [lindex [judged $factors] 0]
    }
} -result {{{gain (4.1) differs by 25.1%}} {{gain (4.1) differs by -25.1%}} {{noise before CDS differs by 25.1%}} {{noise after CDS differs by -25.1%}}}

test measure-1.6 {pole and current just past 25% fail} -body {
    lmap factors {{pole 1.251} {current 0.749}} {
        regexp -inline {^.* differs by -?[0-9.]+%} [lindex [judged $factors] 0]
    }
} -result {{{pole differs by 25.1%}} {{current differs by -25.1%}}}

test measure-1.3 {the CDS factor and the load just past 10% fail, above and below} -body {
    lmap factors {{cds_factor 1.101} {cds_factor 0.899} {load 1.101} {load 0.899}} {
        regexp -inline {^.* differs by -?[0-9.]+%} [lindex [judged $factors] 0]
    }
} -result {{{CDS factor differs by 10.1%}} {{CDS factor differs by -10.1%}} {{load capacitance differs by 10.1%}} {{load capacitance differs by -10.1%}}}

test measure-1.4 {a load text that ngspice reads otherwise than the specification fails} -body {
    list [judged {} 1e-15] [judged {} 1.000001e-12]
} -result {{{the bench reads the load as 0.001 pF at p1, the specification as 1 pF}} {}}

test measure-1.5 {the worst ratio is found whichever point holds it} -body {
    set simulated [dict merge [quantities {}] [dict create load_text 1e-12]]
    lmap order {{1.10 0.95} {0.95 1.10}} {
        lassign $order first second
        lassign [::mulcas::column_amp::measure::compare \
            [dict create a [quantities [list gain $first]] b [quantities [list gain $second]]] \
            [dict create a $simulated b $simulated] 1e-12] lines faults
        lsearch -inline [lrange $lines 0 4] "*worst*"
    }
} -result {{  worst ratio 1.100 at a} {  worst ratio 1.100 at b}}

test measure-2.1 {a missing or garbled figure fails} -body {
    set figures [dict create p1/gain {gain 8 f3db_khz 200 idd_reset_ua 3 cout_pf 1.2 cload_spec_pf 1} \
        p1/noise {gain_1k 8 vn_out_uv 200 vn_cds_uv 35}]
    set missing [dict remove [dict get $figures p1/noise] vn_cds_uv]
    set garbled [dict merge [dict get $figures p1/gain] {f3db_khz nan}]
    list [dict get [::mulcas::column_amp::measure::simulated $figures p1] cds_factor] \
         [failure {::mulcas::column_amp::measure::simulated [dict replace $figures p1/noise $missing] p1}] \
         [failure {::mulcas::column_amp::measure::simulated [dict replace $figures p1/gain $garbled] p1}]
} -result {1.4 {p1: the noise bench printed no vn_cds_uv} {p1: gain f3db_khz is 'nan', not a number}}

test measure-2.2 {a simulated zero fails instead of dividing by it} -body {
    set simulated [dict merge [quantities {}] [dict create load_text 1e-12 gain 0.0]]
    lassign [::mulcas::column_amp::measure::compare [dict create p1 [quantities {}]] [dict create p1 $simulated] 1e-12] lines faults
    set faults
} -result {{gain (4.1) is zero in simulation at p1}}

test measure-2.3 {a missing deck fails before any run} -body {
    set build [file join $top build column_amp]
    set spec [::mulcas::spec::read specs/column_amp.spec]
    set points [::mulcas::corners::read signoff/column_amp.limits.toml]
    set sizes [::mulcas::cli::load [file join $build sizes.tcl] "size"]
    set device [::mulcas::cli::load [file join $build device.tcl] "characterise"]
    failure {::mulcas::column_amp::measure::run $spec $points $sizes $device {out 0.0 in 0.0} \
        [file join $top build tests no_decks] [file join $top build tests no_runs]}
} -match glob -result {*no_decks/tt_m40/gain.spice is missing: run 'mulcas netlist' first}

test measure-3.1 {the build's table of make holds every quantity at every point and passed} -body {
    set channel [open [file join $top build column_amp measure.txt] r]
    set lines [split [read $channel] \n]
    close $channel
    list [llength [lsearch -all -regexp $lines {^measure: .*within [0-9]+%$}]] \
         [llength [lsearch -all -regexp $lines {^  \S+_(m40|27|85) }]] [lindex $lines end-1]
} -result {7 105 {measure: every prediction within its window}}

cleanupTests
