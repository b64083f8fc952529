# Noise bench tests

source [file join [file dirname [file normalize [info script]]] common.tcl]

# kT at 27 C
set kt [expr {1.380649e-23 * 300.15}]

# Bench parameters with the tcds line replaced, or dropped when the replacement is empty
proc parameters_with_tcds {replacement} {
    global top
    set channel [open [file join $top benches column_amp.param] r]
    set lines [split [read $channel] \n]
    close $channel
    set out {}
    set found 0
    foreach line $lines {
        if {[regexp {^\.param\s+tcds\s*=} $line]} {
            incr found
            if {$replacement ne ""} {
                lappend out $replacement
            }
        } else {
            lappend out $line
        }
    }
    if {$found != 1} {
        error "benches/column_amp.param holds $found tcds lines, not one"
    }
    return [join $out \n]
}

# Run the noise bench on a cell at tt, 27 C with its own parameter text
proc run_noise_with {name cell parameters} {
    return [run_bench $name noise.spice $cell tt nom 27 [scratch $name.param $parameters]]
}

# Text of a run's log
proc run_log {name} {
    global top run_root
    set channel [open [file join $run_root bench_$name run.log] r]
    set text [read $channel]
    close $channel
    return $text
}

# Print the noise figures of a run
proc show {label figures} {
    puts [format "  %s: vn_out_uv %.4f, vn_sqrt2_uv %.4f, vn_cds_uv %.4f, gain_1k %.5f, tcds_us %.4f" $label \
        [dict get $figures vn_out_uv] [dict get $figures vn_sqrt2_uv] [dict get $figures vn_cds_uv] \
        [dict get $figures gain_1k] [dict get $figures tcds_us]]
}

test noise-1.1 {a fast one-pole stand-in gives kT/C at OUT, and CDS keeps the thesis form} -body {
    # OUT sees 1 pF and the 0.05 pF to the held IN; R C = 105 ns, far under T_cds
    set figures [run_bench noise_fast noise.spice tests/cases/mock_noise_fast.spice]
    show "fast stand-in" $figures
    set out [expr {1e6 * sqrt($kt / 1.05e-12)}]
    set thesis [expr {sqrt(2.0) * $out / 8.0}]
    puts [format "  by hand: vn_out_uv %.4f, vn_sqrt2_uv %.4f, vn_cds_uv %.4f" $out $thesis $thesis]
    list [near [dict get $figures vn_out_uv] $out 0.01] [near [dict get $figures vn_sqrt2_uv] $thesis 0.01] \
         [near [dict get $figures vn_cds_uv] $thesis 0.01] [near [dict get $figures gain_1k] 8.0 0.001] \
         [near [dict get $figures tcds_us] 4.0 1e-6]
} -result {1 1 1 1 1}

test noise-1.2 {a slow one-pole stand-in against the white-noise CDS ratio} -body {
    # R C = 2 us, half of T_cds, so CDS keeps sqrt(1 - exp(-2)) of the thesis form
    set figures [run_bench noise_slow noise.spice tests/cases/mock_noise_slow.spice]
    show "slow stand-in" $figures
    set ratio [expr {sqrt(1.0 - exp(-4e-6 / (100e3 * 20e-12)))}]
    set out [expr {1e6 * sqrt($kt / 20e-12)}]
    set cds [expr {sqrt(2.0) * $out / 8.0 * $ratio}]
    set simulated [expr {[dict get $figures vn_cds_uv] / [dict get $figures vn_sqrt2_uv]}]
    puts [format "  vn_cds/vn_sqrt2 %.5f simulated, %.5f by hand; vn_cds_uv %.4f by hand" $simulated $ratio $cds]
    list [near $simulated $ratio 0.01] [near [dict get $figures vn_cds_uv] $cds 0.01] \
         [near [dict get $figures vn_out_uv] $out 0.01]
} -result {1 1 1}

# Check what holds physically for the committed schematic
proc schematic_checks {label figures} {
    show $label $figures
    set ratio [expr {[dict get $figures vn_cds_uv] / [dict get $figures vn_sqrt2_uv]}]
    puts [format "  %s: vn_cds/vn_sqrt2 %.4f" $label $ratio]
    list [expr {[dict get $figures vn_out_uv] > 0 && [dict get $figures vn_sqrt2_uv] > 0 && [dict get $figures vn_cds_uv] > 0}] \
         [expr {[dict get $figures vn_cds_uv] < 45.0}] \
         [expr {[dict get $figures vn_cds_uv] <= 1.02 * [dict get $figures vn_sqrt2_uv]}]
}

test noise-2.1 {the extracted cell at tt, nominal RC, 27 C, from the sign-off run} -body {
    schematic_checks "extracted tt 27 C" [signed noise tt 27]
} -result {1 1 1}

test noise-2.2 {the extracted cell at ss, high RC, 85 C, from the sign-off run} -body {
    schematic_checks "extracted ss_rc_high 85 C" [signed noise ss_rc_high 85]
} -result {1 1 1}

test noise-3.1 {parameters without tcds stop the run} -body {
    set message [failure {run_noise_with noise_no_tcds tests/cases/mock_noise_fast.spice [parameters_with_tcds ""]}]
    puts "  without tcds: [string trim [lindex [split $message \n] end]]"
    list [string match "ngspice failed:*" $message] [regexp {Undefined parameter \[tcds\]} [run_log noise_no_tcds]]
} -result {1 1}

test noise-3.2 {a tcds that lost its unit stops the run} -body {
    set message [failure {run_noise_with noise_bare_tcds tests/cases/mock_noise_fast.spice [parameters_with_tcds ".param tcds=4"]}]
    puts "  tcds=4: [string trim [lindex [split $message \n] end]]"
    regexp {error: tcds of 4 s is outside} $message
} -result 1

test noise-3.3 {a dead output gives no noise figure} -body {
    set message [failure {run_bench noise_dead noise.spice tests/cases/mock_noise_dead.spice}]
    puts "  dead output: [string trim [lindex [split $message \n] end]]"
    list [string match "ngspice failed:*" $message] [regexp {error: gain_1k of 0,} $message] \
         [regexp {vn_\w+_uv =} [run_log noise_dead]]
} -result {1 1 0}

test noise-3.4 {an output that overflows to NaN fails the run with the bench's own error} -body {
    set message [failure {run_bench noise_overflow noise.spice tests/cases/mock_psrr_overflow.spice}]
    puts "  overflowed output: [string trim [lindex [split $message \n] end]]"
    regexp -nocase {error: gain_1k of -?nan, OUT does not follow IN} $message
} -result 1

cleanupTests
