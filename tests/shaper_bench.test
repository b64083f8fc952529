# Buffer-shaper bench tests

source [file join [file dirname [file normalize [info script]]] common.tcl]

set electron 1.602176634e-19

# Run one buffer-shaper bench on a cell file at tt, 27 C, once per name; a failed run returns its message
proc shaper_run {name bench cell} {
    global top run_root outcome_of
    if {[info exists outcome_of($name)]} {
        return $outcome_of($name)
    }
    foreach {variable path} [list text benches/buffer_shaper/$bench.spice parameters benches/buffer_shaper/buffer_shaper.param \
            model $cell] {
        set channel [open [file join $top $path] r]
        set $variable [read $channel]
        close $channel
    }
    set point [dict create point tt_27 process tt rc nom temp 27]
    set deck [::mulcas::netlist::deck $point 3.3 $text $parameters $model $cell]
    set folder [file join $run_root $name]
    file delete -force $folder
    set status [catch {dict get [::mulcas::ngspice::run [list $name $folder $deck] $bench] $name} result]
    set outcome_of($name) [list $status $result]
    if {$status} {
        puts "  $bench on $cell stopped: [lindex [split $result \n] 1]"
    } else {
        puts "  $bench on $cell: [join [lmap {key value} $result {list $key=$value}] {, }]"
    }
    return $outcome_of($name)
}

# Figures of a run that must pass
proc shaper_figures {name bench cell} {
    lassign [shaper_run $name $bench $cell] status result
    if {$status} {
        error "the $bench bench failed on $cell: $result"
    }
    return $result
}

# Whether each named figure lies within a relative tolerance of its hand value
proc against {figures expected tolerance} {
    set out {}
    dict for {name value} $expected {
        set simulated [dict get $figures $name]
        set good [near $simulated $value $tolerance]
        if {!$good} {
            puts "  $name: [format %.6g $simulated] against [format %.6g $value] by hand"
        }
        lappend out $name $good
    }
    return $out
}

# Stand-in of ideal elements: buffer gain 0.8, high-pass 5 MOhm and 200 fF, low-pass 10 uS on 1 pF,
# R_r 1 GOhm, 0.5 fF of its own on IN beside the bench's c_sensor and c_par_in (1 and 2.9 fF)
set standin tests/cases/shaper_standin.spice
set pi [expr {acos(-1.0)}]
set r_hp 5e6
set c_hp 200e-15
set g_lp 10e-6
set c_lp 1e-12
set r_r 1e9
set c_in 4.4e-15
set f_high [expr {1.0 / (2.0 * $pi * $r_hp * $c_hp)}]
set f_low [expr {$g_lp / (2.0 * $pi * $c_lp)}]

# Magnitude of the stand-in's IN to OUT response
proc band {frequency} {
    global f_high f_low
    set x [expr {$frequency / $f_high}]
    return [expr {0.8 * $x / sqrt((1.0 + $x * $x) * (1.0 + ($frequency / $f_low) ** 2))}]
}

# Frequency where the band falls to a level, by bisection on log f between two bounds
proc band_crossing {level low high} {
    set rising [expr {[band $low] < $level}]
    for {set step 0} {$step < 100} {incr step} {
        set middle [expr {sqrt($low * $high)}]
        if {([band $middle] < $level) == $rising} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {sqrt($low * $high)}]
}

test shaper_bench-1.1 {the shaper bench gives the stand-in's section corners, current, gains and input capacitance} -body {
    set figures [shaper_figures standin_shaper shaper $standin]
    against $figures [dict create f_hp_khz [expr {$f_high / 1e3}] f_lp_khz [expr {$f_low / 1e3}] idd_ua 1.5 \
        cin_ff [expr {$c_in * 1e15}] a_sf 0.8 low_gain 1.0] 1e-3
} -result {f_hp_khz 1 f_lp_khz 1 idd_ua 1 cin_ff 1 a_sf 1 low_gain 1}

test shaper_bench-1.2 {the band-pass peak and edges are those of the stand-in's CR-RC by hand} -body {
    set figures [shaper_figures standin_shaper shaper $standin]
    set peak [expr {0.8 * $f_low / ($f_low + $f_high)}]
    set centre [expr {sqrt($f_low * $f_high)}]
    set edge [expr {$peak / sqrt(2.0)}]
    against $figures [dict create peak_gain $peak peak_khz [expr {$centre / 1e3}] \
        low_edge_khz [expr {[band_crossing $edge 1e3 $centre] / 1e3}] \
        high_edge_khz [expr {[band_crossing $edge $centre 1e9] / 1e3}]] 2e-3
} -result {peak_gain 1 peak_khz 1 low_edge_khz 1 high_edge_khz 1}

test shaper_bench-1.3 {the conversion gain is the peak of q 2 pi f |Z_in| |H| by hand, reset pole counted} -body {
    set figures [shaper_figures standin_shaper shaper $standin]
    set best 0.0
    for {set index 0} {$index <= 20000} {incr index} {
        set frequency [expr {1e4 * 10.0 ** ($index / 5000.0)}]
        set omega [expr {2.0 * $pi * $frequency}]
        set impedance [expr {$r_r / sqrt(1.0 + ($omega * $r_r * $c_in) ** 2)}]
        set best [expr {max($best, $electron * $omega * $impedance * [band $frequency])}]
    }
    puts "  conversion by hand [format %.5g [expr {$best * 1e6}]] uV per electron"
    against $figures [dict create conversion_uv_e [expr {$best * 1e6}]] 2e-3
} -result {conversion_uv_e 1}

test shaper_bench-1.4 {the shaper bench stops on a dead chain, a missing HP node or a held input} -body {
    set out {}
    foreach {name cell} {dead_shaper shaper_dead.spice no_hp shaper_no_hp.spice held_shaper shaper_held_in.spice} {
        lassign [shaper_run $name shaper tests/cases/$cell] status message
        lappend out $name $status
    }
    lappend out [string match "*band-pass peak gain of 0*" [lindex [shaper_run dead_shaper shaper tests/cases/shaper_dead.spice] 1]]
} -result {dead_shaper 1 no_hp 1 held_shaper 1 1}

# Stand-in bias: the core's resistor voltage is 54 mV times VDD / 3.3 V through a 2 us lag
test shaper_bench-2.1 {the bias bench gives I_ref from a unit of the kit's resistor at the core's voltage, by hand} -body {
    set figures [shaper_figures standin_bias bias $standin]
    set context [::mulcas::kit::context tt nom]
    set unit [dict get [::mulcas::kit::xhigh_resistor $context 0.35 131.565 27.0 -0.027] total]
    puts "  one unit of 131.565 um [format %.6g $unit] Ohm by the kit's model card"
    against $figures [dict create iref_na [expr {0.027 / $unit * 1e9}] iref_low_na [expr {0.027 / $unit * 1e9}] \
        vr_mv 54.0 r_reset_gohm [expr {$r_r / 1e9}]] 2e-3
} -result {iref_na 1 iref_low_na 1 vr_mv 1 r_reset_gohm 1}

test shaper_bench-2.2 {the start-up time is where the lagging core voltage reaches 90%, by hand} -body {
    set figures [shaper_figures standin_bias bias $standin]
    set lag 2.0
    set slope [expr {54.0 / 10.0}]
    set at_ramp_end [expr {$slope * (10.0 - $lag + $lag * exp(-10.0 / $lag))}]
    set expected [expr {10.0 + $lag * log((54.0 - $at_ramp_end) / (54.0 - 0.9 * 54.0))}]
    puts "  start-up by hand [format %.4f $expected] us"
    list {*}[against $figures [dict create startup_us $expected] 2e-3] [expr {[dict get $figures iref_gmin_pct] < 1e-3}] \
        [expr {abs([dict get $figures core_pct]) < 1e-6}]
} -result {startup_us 1 1 1}

test shaper_bench-2.3 {the bias bench stops on a core that never starts or a held input} -body {
    set out {}
    foreach {name cell} {stalled_bias shaper_stalled.spice held_bias shaper_held_in.spice} {
        lappend out $name [lindex [shaper_run $name bias tests/cases/$cell] 0]
    }
    lappend out [string match "*the reference has not started*" [lindex [shaper_run stalled_bias bias tests/cases/shaper_stalled.spice] 1]]
} -result {stalled_bias 1 held_bias 1 1}

test shaper_bench-2.4 {the committed bias cell without its start-up pull-downs stays off after the supply ramp, so the bench stops} -body {
    set cell [file join $run_root no_startup.spice]
    set texts {}
    foreach path {cells/buffer_shaper.spice cells/shaper_bias.spice} {
        set channel [open $path r]
        append texts [read $channel]
        close $channel
    }
    set kept [lsearch -all -inline -not -regexp [split $texts \n] {^XMS[45] }]
    set channel [open $cell w]
    puts -nonewline $channel [join $kept \n]
    close $channel
    lassign [shaper_run no_startup bias $cell] status message
    list [expr {[llength [split $texts \n]] - [llength $kept]}] $status [string match "*start*" $message]
} -result {2 1 1}

# Response of the stand-in to a square current pulse of a width carrying a charge, on a 1 ns grid:
# peak in uV, time of the peak after the pulse starts in us, and the overshoot after it in uV
proc pulse_by_hand {charge width} {
    global r_r c_in r_hp c_hp g_lp c_lp
    set constants [list [expr {$r_r * $c_in}] [expr {$r_hp * $c_hp}] [expr {$c_lp / $g_lp}]]
    lassign $constants reset high
    set gain [expr {0.8 * $charge / $c_in * $reset * $high}]
    set product [expr {[::tcl::mathop::* {*}$constants]}]

    # Residues of K s / prod(1 + s tau) at each pole
    set terms {}
    foreach tau $constants {
        set pole [expr {-1.0 / $tau}]
        set denominator $product
        foreach other $constants {
            if {$other != $tau} {
                set denominator [expr {$denominator * ($pole + 1.0 / $other)}]
            }
        }
        lappend terms $pole [expr {$gain * $pole / $denominator}]
    }
    set peak 0.0
    set peak_at 0.0
    set values {}
    for {set step 1} {$step <= 28000} {incr step} {
        set time [expr {$step * 1e-9}]
        set span [expr {min($time, $width)}]
        set value 0.0
        foreach {pole residue} $terms {
            set value [expr {$value + $residue * exp($pole * $time) * (1.0 - exp(-$pole * $span)) / ($pole * $width)}]
        }
        lappend values $value
        if {abs($value) > abs($peak)} {
            set peak $value
            set peak_at $time
        }
    }
    set overshoot 0.0
    foreach value [lrange $values [expr {int(round($peak_at * 1e9))}] end] {
        set overshoot [expr {max($overshoot, -$value * ($peak > 0 ? 1 : -1))}]
    }
    return [list [expr {abs($peak) * 1e6}] [expr {$peak_at * 1e6}] [expr {$overshoot * 1e6}]]
}

test shaper_bench-3.1 {the pulse bench gives the stand-in's peak, its time and the overshoot for both widths, by hand} -body {
    set figures [shaper_figures standin_pulse pulse $standin]
    set charge [expr {100 * $electron}]
    lassign [pulse_by_hand $charge 0.5e-6] peak time overshoot
    lassign [pulse_by_hand $charge 10e-9] fast_peak fast_time fast_overshoot
    puts [format "  by hand: %.1f uV at %.3f us, overshoot %.1f uV; 10 ns: %.1f uV at %.3f us, overshoot %.1f uV" \
        $peak $time $overshoot $fast_peak $fast_time $fast_overshoot]
    concat [against $figures [dict create peak_uv $peak conversion_uv_e [expr {$peak / 100.0}] overshoot_uv $overshoot \
        fast_peak_uv $fast_peak fast_overshoot_uv $fast_overshoot] 1e-2] \
        [against $figures [dict create peak_us $time fast_peak_us $fast_time] 2e-2]
} -result {peak_uv 1 conversion_uv_e 1 overshoot_uv 1 fast_peak_uv 1 fast_overshoot_uv 1 peak_us 1 fast_peak_us 1}

test shaper_bench-3.2 {the pulse bench stops on a dead output} -body {
    lassign [shaper_run dead_pulse pulse tests/cases/shaper_dead.spice] status message
    list $status [string match "*the pulse does not reach it*" $message]
} -result {1 1}

# The noise bench names the block's devices, so its own figures come from the block itself
test shaper_bench-4.1 {the noise bench stops on a dead output, a held input and a cell without the block's devices} -body {
    set out {}
    foreach {name cell} {dead_noise shaper_dead.spice held_noise shaper_held_in.spice standin_noise shaper_standin.spice} {
        lappend out $name [lindex [shaper_run $name noise tests/cases/$cell] 0]
    }
    set out
} -result {dead_noise 1 held_noise 1 standin_noise 1}

# Noise deck of the default build at tt, 27 C, with its density written out
proc noise_with_density {} {
    global top run_root
    set path [file join $top build buffer_shaper decks tt_27 noise.spice]
    set channel [open $path r]
    set deck [read $channel]
    close $channel
    set deck [string map [list "noise v(out) iq dec 50 1k 100meg 1\n" \
        "noise v(out) iq dec 50 1k 100meg 1\nsetplot previous\nwrdata density.txt onoise_spectrum\nsetplot next\n"] $deck]
    set folder [file join $run_root noise_density]
    file delete -force $folder
    set figures [dict get [::mulcas::ngspice::run [list density $folder $deck] noise] density]
    return [list $figures [::mulcas::ngspice::table [file join $folder density.txt]]]
}

test shaper_bench-4.2 {the noise bench's output noise equals its density integrated by trapezoids, and the ENC is it over the conversion gain} -body {
    lassign [noise_with_density] figures rows
    set sum 0.0
    set previous ""
    foreach row $rows {
        lassign $row frequency density
        if {$previous ne ""} {
            lassign $previous low low_density
            set sum [expr {$sum + 0.5 * ($density ** 2 + $low_density ** 2) * ($frequency - $low)}]
        }
        set previous $row
    }
    set by_hand [expr {sqrt($sum) * 1e6}]
    puts "  trapezoids [format %.2f $by_hand] uV over [llength $rows] points"
    list [near [dict get $figures vn_out_uv] $by_hand 0.01] \
        [near [dict get $figures enc_e] [expr {[dict get $figures vn_out_uv] / [dict get $figures conversion_uv_e]}] 1e-4] \
        [near [expr {[dict get $figures share_msf_pct] + [dict get $figures share_mk1_pct] + [dict get $figures share_mlp_pct]
            + [dict get $figures share_mk2_pct] + [dict get $figures share_reset_pct] + [dict get $figures share_rest_pct]}] 100.0 1e-6]
} -result {1 1 1}

test shaper_bench-4.3 {the noise bench's reset resistor equals the bias bench's R_r, and its reset noise the integral of equation 6.10} -body {
    set noise [::mulcas::results::printed [file join $top build buffer_shaper measure tt_27 noise run.log]]
    set bias [::mulcas::results::bench [file join $top build signoff buffer_shaper] bias tt 27]
    set sizes [::mulcas::cli::load [file join build buffer_shaper sizes.tcl] "size specs/buffer_shaper.spec"]
    set predicted [dict get $sizes predicted enc_peak_e r]
    puts "  reset noise [dict get $noise enc_reset_e] electrons against [format %.3f $predicted] by the integral; R_r [dict get $noise r_mr_gohm] and [dict get $bias r_reset_gohm] GOhm"
    list [near [dict get $noise r_mr_gohm] [dict get $bias r_reset_gohm] 1e-3] \
        [near [dict get $noise enc_reset_e] $predicted 0.10]
} -result {1 1}

cleanupTests
