# Buffer-shaper prediction tests

source [file join [file dirname [file normalize [info script]]] common.tcl]

set quantities $::mulcas::buffer_shaper::measure::quantities

# Bench figures of one point as the benches print them, every quantity at a round value
proc printed {} {
    return [dict create \
        tt_27/shaper [dict create f_hp_khz 160 f_lp_khz 1600 idd_ua 1.5 cin_ff 4.2 a_sf 0.82 conversion_uv_e 22] \
        tt_27/bias [dict create r_reset_gohm 1.0 iref_na 28] \
        tt_27/noise [dict create enc_thermal_e 12]]
}

test shaper_measure-1.1 {the simulated quantities are the bench figures in SI units} -body {
    set simulated [::mulcas::buffer_shaper::measure::simulated [printed] tt_27]
    lmap name {f_hp f_lp current c_in a_sf r_r i_ref conversion enc} {format %.4g [dict get $simulated $name]}
} -result {1.6e+05 1.6e+06 1.5e-06 4.2e-15 0.82 1e+09 2.8e-08 2.2e-05 12}

test shaper_measure-1.2 {a missing or garbled figure stops the comparison with its name} -body {
    set missing [printed]
    dict unset missing tt_27/bias iref_na
    set garbled [printed]
    dict set garbled tt_27/noise enc_thermal_e nan
    list [failure {::mulcas::buffer_shaper::measure::simulated $missing tt_27}] \
        [failure {::mulcas::buffer_shaper::measure::simulated $garbled tt_27}] \
        [failure {::mulcas::buffer_shaper::measure::simulated [printed] ss_27}]
} -result {{tt_27: the bias bench printed no iref_na} {tt_27: noise enc_thermal_e is 'nan', not a number} {ss_27: the shaper bench printed no f_hp_khz}}

test shaper_measure-1.3 {each window holds just inside its edge and fails just past it, above and below} -body {
    set simulated [::mulcas::buffer_shaper::measure::simulated [printed] tt_27]
    set out {}
    dict for {name about} $quantities {
        set window [lindex $about 3]
        set verdicts {}
        foreach offset [list [expr {$window - 0.002}] [expr {$window + 0.002}] [expr {-$window + 0.002}] [expr {-$window - 0.002}]] {
            set predicted [dict create $name [expr {[dict get $simulated $name] * (1.0 + $offset)}]]
            lassign [::mulcas::measure::compare [dict create $name $about] [dict create tt_27 $predicted] \
                [dict create tt_27 $simulated]] lines faults
            lappend verdicts [llength $faults]
        }
        lappend out $name $window $verdicts
    }
    set out
} -result {f_hp 0.10 {0 1 0 1} f_lp 0.10 {0 1 0 1} current 0.10 {0 1 0 1} c_in 0.10 {0 1 0 1} a_sf 0.10 {0 1 0 1} r_r 0.10 {0 1 0 1} i_ref 0.10 {0 1 0 1} conversion 0.25 {0 1 0 1} enc 0.25 {0 1 0 1}}

test shaper_measure-2.1 {the equations at the committed sizes give the predictions that the sizing wrote} -body {
    set spec [::mulcas::spec::read specs/buffer_shaper.spec]
    set points [::mulcas::buffer_shaper::cli::points signoff/buffer_shaper.limits.toml]
    set device [::mulcas::cli::load build/buffer_shaper/device.tcl "characterise specs/buffer_shaper.spec"]
    set sizes [::mulcas::cli::load build/buffer_shaper/sizes.tcl "size specs/buffer_shaper.spec"]
    set evaluated [::mulcas::buffer_shaper::size::evaluate $spec $points [dict get $device tables] $sizes]
    set recorded [dict get $sizes predicted]
    set out {}
    foreach {key name} {f_hp_hz f_hp f_lp_hz f_lp c_in_f c_in a_sf a_sf r_r_ohm r_r i_ref_a i_ref conversion_v_e conversion} {
        lappend out $name [near [dict get $evaluated $name] [dict get $recorded $key] 1e-6]
    }
    lappend out enc [near [dict get $evaluated enc_peak without_hp] [dict get $recorded enc_peak_e without_hp] 1e-6]
} -result {f_hp 1 f_lp 1 c_in 1 a_sf 1 r_r 1 i_ref 1 conversion 1 enc 1}

test shaper_measure-2.2 {each ENC term at the peak is the thesis's term over the gain from its node to OUT, by hand} -body {
    set spec [::mulcas::spec::read specs/buffer_shaper.spec]
    set points [::mulcas::buffer_shaper::cli::points signoff/buffer_shaper.limits.toml]
    set device [::mulcas::cli::load build/buffer_shaper/device.tcl "characterise specs/buffer_shaper.spec"]
    set sizes [::mulcas::cli::load build/buffer_shaper/sizes.tcl "size specs/buffer_shaper.spec"]
    set p [::mulcas::buffer_shaper::size::evaluate $spec $points [dict get $device tables] $sizes]
    set peak [expr {[dict get $p f_lp] / ([dict get $p f_lp] + [dict get $p f_hp])}]
    set chain [expr {[dict get $p a_sf] * [dict get $p division]}]
    set hand [dict create sf [expr {[dict get $p enc sf] / $peak}] r [expr {[dict get $p enc r] / $peak}] \
        hp [expr {[dict get $p enc hp] / ($chain * $peak)}] lp [expr {[dict get $p enc lp] / ($chain * [dict get $p a_lp] * $peak)}]]
    puts "  peak [format %.4f $peak], buffer to HP [format %.4f $chain], A_lp [format %.4f [dict get $p a_lp]]"
    lmap name {sf r hp lp} {near [dict get $p enc_peak $name] [dict get $hand $name] 1e-9}
} -result {1 1 1 1}

test shaper_measure-3.1 {make left the default build's table, every quantity within its window, and the RHP hand term beside it} -body {
    set channel [open build/buffer_shaper/measure.txt r]
    set text [read $channel]
    close $channel
    set out {}
    dict for {name about} $quantities {
        lappend out [string match "*measure: [lindex $about 0]*" $text]
    }
    lappend out [string match "*RHP's noise, a hand term*" $text] [string match "*every prediction within its window*" $text]
} -result {1 1 1 1 1 1 1 1 1 1 1}

test shaper_measure-3.2 {mulcas measure stops, naming the deck, when the netlists were not written} -body {
    set spec [file join $run_root shaper_nodecks.spec]
    set channel [open $spec w]
    puts -nonewline $channel [variant c_sensor "c_sensor 1f" buffer_shaper.spec]
    close $channel
    ::mulcas::cli::borrow_fits $spec
    set ::mulcas::buffer_shaper::size::quiet 1
    ::mulcas::buffer_shaper::cli::size $spec [dict create limits "" check 0]
    set ::mulcas::buffer_shaper::size::quiet 0
    set message [failure {::mulcas::buffer_shaper::cli::measure $spec [dict create limits "" check 0]}]
    file delete -force build/shaper_nodecks
    set message
} -result {build/shaper_nodecks/decks/tt_27/shaper.spice is missing: run 'mulcas netlist' first}

# The reset pole lies nearer an 80 kHz corner, where equation 6.11 reads highest
test shaper_measure-4.1 {a copy of the specification at f_hp 80k sizes and its predictions hold against ngspice} -body {
    set spec tests/cases/buffer_shaper_80k.spec
    set limits tests/cases/buffer_shaper_80k.limits.toml
    file delete -force build/buffer_shaper_80k
    ::mulcas::cli::borrow_fits $spec
    set options [dict create limits $limits check 0 update 0]
    set ::mulcas::buffer_shaper::size::quiet 1
    ::mulcas::buffer_shaper::cli::size $spec $options
    set ::mulcas::buffer_shaper::size::quiet 0
    ::mulcas::buffer_shaper::cli::netlist $spec $options
    set status [catch {::mulcas::buffer_shaper::cli::measure $spec $options} message]
    set sizes [::mulcas::cli::load build/buffer_shaper_80k/sizes.tcl "size $spec"]
    set noise [::mulcas::results::printed build/buffer_shaper_80k/measure/tt_27/noise/run.log]
    set predicted [dict get $sizes predicted enc_peak_e without_hp]
    set simulated [dict get $noise enc_thermal_e]
    puts "  ENC without RHP [format %.2f $predicted] predicted, [format %.2f $simulated] simulated (equation 6.11 gives [format %.2f [dict get $sizes predicted enc_e r_approx]] for the reset alone)"
    file delete -force build/buffer_shaper_80k
    list $status [near $predicted $simulated 0.25]
} -result {0 1}

cleanupTests
