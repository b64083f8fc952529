# Settle bench tests

source [file join [file dirname [file normalize [info script]]] common.tcl]

# 1% settling of one pole
proc by_hand {tau} {
    return [expr {1e6 * log(100.0) * $tau}]
}

# A case file with some of its text replaced, each replacement found exactly once
proc stand_in {name case replacements} {
    global cases
    set channel [open [file join $cases $case] r]
    set text [read $channel]
    close $channel
    foreach {old new} $replacements {
        set count [expr {([string length $text] - [string length [string map [list $old ""] $text]]) / [string length $old]}]
        if {$count != 1} {
            error "$case holds '$old' $count times, not once"
        }
        set text [string map [list $old $new] $text]
    }
    return [scratch $name.spice $text]
}

# Text of a run's log
proc run_log {name} {
    global top run_root
    set channel [open [file join $run_root bench_$name run.log] r]
    set text [read $channel]
    close $channel
    return $text
}

# Print the settle figures of a run
proc show {label figures} {
    puts [format "  %s: t_settle_us %.4f, t_rise_us %.4f, t_fall_us %.4f, step_rise_mv %.3f, step_fall_mv %.3f, gain_1k %.5f" \
        $label [dict get $figures t_settle_us] [dict get $figures t_rise_us] [dict get $figures t_fall_us] \
        [dict get $figures step_rise_mv] [dict get $figures step_fall_mv] [dict get $figures gain_1k]]
}

# Run a bench that must fail, and print its first error
proc refused {name cell} {
    set message [failure {run_bench $name settle.spice $cell}]
    puts "  [string trim [lindex [split $message \n] end]]"
    return $message
}

test settle-1.1 {a one-pole stand-in settles in ln(100) R C on both edges} -body {
    set figures [run_bench settle_pole settle.spice tests/cases/mock_settle_pole.spice]
    show "one pole" $figures
    set hand [by_hand [expr {100e3 * 7.5e-12}]]
    puts [format "  by hand: %.4f us" $hand]
    list [near [dict get $figures t_rise_us] $hand 0.01] [near [dict get $figures t_fall_us] $hand 0.01] \
         [near [dict get $figures t_settle_us] $hand 0.01] [near [dict get $figures step_rise_mv] 100.0 0.01] \
         [near [dict get $figures step_fall_mv] 100.0 0.01] [near [dict get $figures window_us] 20.0 1e-6]
} -result {1 1 1 1 1 1}

# The slow edge sees 15 pF and the fast one 7.5 pF
proc asymmetric {label figures slow fast} {
    show $label $figures
    set slow_hand [by_hand [expr {100e3 * 15e-12}]]
    set fast_hand [by_hand [expr {100e3 * 7.5e-12}]]
    puts [format "  by hand: %.4f us slow, %.4f us fast" $slow_hand $fast_hand]
    list [near [dict get $figures $slow] $slow_hand 0.01] [near [dict get $figures $fast] $fast_hand 0.01] \
         [expr {[dict get $figures t_settle_us] == [dict get $figures $slow]}]
}

test settle-1.2 {t_settle_us is the rising edge when OUT rises more slowly} -body {
    asymmetric "slow rise" [run_bench settle_slow_rise settle.spice tests/cases/mock_settle_slow_rise.spice] t_rise_us t_fall_us
} -result {1 1 1}

test settle-1.3 {t_settle_us is the falling edge when OUT falls more slowly} -body {
    asymmetric "slow fall" [run_bench settle_slow_fall settle.spice tests/cases/mock_settle_slow_fall.spice] t_fall_us t_rise_us
} -result {1 1 1}

test settle-2.1 {the extracted cell at ff, high RC, 85 C against the pole of the gain bench, from the sign-off run} -body {
    set figures [signed settle ff_rc_high 85]
    set f3db_khz [dict get [signed gain ff_rc_high 85] f3db_khz]
    set hand [expr {1e3 * log(100.0) / (2 * acos(-1) * $f3db_khz)}]
    set difference [expr {100.0 * ([dict get $figures t_settle_us] - $hand) / $hand}]
    puts [format "  by hand from f3db_khz %.3f: %.4f us, simulated %+.2f%%" $f3db_khz $hand $difference]
    list [near [dict get $figures t_settle_us] $hand 0.10] [near [dict get $figures step_rise_mv] 100.0 0.03] \
         [near [dict get $figures step_fall_mv] 100.0 0.03]
} -result {1 1 1}

test settle-2.2 {the extracted cell at ss, high RC, 85 C, from the sign-off run} -body {
    set figures [signed settle ss_rc_high 85]
    list [expr {[dict get $figures t_settle_us] > 0}] [near [dict get $figures step_rise_mv] 100.0 0.03] \
         [near [dict get $figures step_fall_mv] 100.0 0.03]
} -result {1 1 1}

test settle-3.1 {a dead output stops the run before any figure} -body {
    set message [refused settle_dead tests/cases/mock_noise_dead.spice]
    list [string match "ngspice failed:*" $message] [regexp {error: gain_1k of 0,} $message] \
         [regexp {t_\w+_us =} [run_log settle_dead]]
} -result {1 1 0}

test settle-3.2 {an output that overflows to NaN stops the run before any figure} -body {
    set message [refused settle_overflow tests/cases/mock_settle_overflow.spice]
    list [regexp -nocase {error: gain_1k of -?nan, OUT does not follow IN} $message] \
         [regexp {t_\w+_us =} [run_log settle_overflow]]
} -result {1 0}

test settle-3.3 {a gain of 0.9e-3 stops the run} -body {
    set message [refused settle_gain_low [stand_in settle_gain_low mock_settle_pole.spice {80u 9n}]]
    set gain [expr {[regexp {error: gain_1k of (\S+), OUT does not follow IN} $message -> gain] ? $gain : "none"}]
    list [string is double -strict $gain] [expr {[string is double -strict $gain] && [near $gain 0.9e-3 0.001]}]
} -result {1 1}

test settle-3.4 {a gain of 1.1e-3 still steps OUT by 100 mV} -body {
    set figures [run_bench settle_gain_just settle.spice [stand_in settle_gain_just mock_settle_pole.spice {80u 11n}]]
    show "gain 1.1e-3" $figures
    list [near [dict get $figures gain_1k] 1.1e-3 0.001] [near [dict get $figures step_rise_mv] 100.0 0.01] \
         [near [dict get $figures step_fall_mv] 100.0 0.01]
} -result {1 1 1}

test settle-3.5 {a stand-in far slower than the window never settles} -body {
    # R C of 100 us
    set message [refused settle_far [stand_in settle_far mock_settle_pole.spice {7.5p 1n}]]
    list [string match "ngspice failed:*" $message] \
         [regexp {error: OUT on the rising edge is still outside 1% at [0-9.]+ us, past half of the window} $message]
} -result {1 1}

test settle-3.6 {settling just past half of the window stops the run} -body {
    # R C of 2.2 us settles in 10.13 us
    set message [refused settle_past [stand_in settle_past mock_settle_pole.spice {7.5p 22p}]]
    regexp {error: OUT on the rising edge is still outside 1% at 10\.\d+ us} $message
} -result 1

test settle-3.7 {settling just inside half of the window is measured} -body {
    # R C of 2.15 us settles in 9.90 us
    set figures [run_bench settle_inside settle.spice [stand_in settle_inside mock_settle_pole.spice {7.5p 21.5p}]]
    show "R C of 2.15 us" $figures
    set hand [by_hand [expr {100e3 * 21.5e-12}]]
    puts [format "  by hand: %.4f us" $hand]
    list [near [dict get $figures t_settle_us] $hand 0.01] [expr {[dict get $figures t_settle_us] < 10.0}]
} -result {1 1}

test settle-3.8 {a stand-in whose OUT answers only its own AC source stops the run} -body {
    set message [refused settle_own_ac tests/cases/mock_settle_own_ac.spice]
    list [regexp {error: OUT moved only \S+ mV on the rising edge, under the 1 mV} $message] \
         [regexp {t_\w+_us =} [run_log settle_own_ac]]
} -result {1 0}

test settle-3.9 {a rising OUT step clipped at 0.9 mV is too small to time} -body {
    set message [refused settle_clip_tiny [stand_in settle_clip_tiny mock_settle_clip.spice \
        {clip_rise=1 clip_rise=0.1125m clip_fall=6.0625m clip_fall=1}]]
    regexp {error: OUT moved only 0\.9\d* mV on the rising edge, under the 1 mV} $message
} -result 1

test settle-3.10 {a rising OUT step clipped at 1.1 mV is timed, then refused as under half of 100 mV} -body {
    set message [refused settle_clip_small [stand_in settle_clip_small mock_settle_clip.spice \
        {clip_rise=1 clip_rise=0.1375m clip_fall=6.0625m clip_fall=1}]]
    regexp {error: OUT moved 1\.1\d* mV on the rising edge, under half of the 100 mV step} $message
} -result 1

test settle-3.11 {a falling OUT step clipped at 48.5 mV stops the run} -body {
    set message [refused settle_clip_fall tests/cases/mock_settle_clip.spice]
    regexp {error: OUT moved 48\.5\d* mV on the falling edge, under half} $message
} -result 1

test settle-3.12 {a rising OUT step clipped at 48.5 mV stops the run} -body {
    set message [refused settle_clip_rise [stand_in settle_clip_rise mock_settle_clip.spice \
        {clip_rise=1 clip_rise=6.0625m clip_fall=6.0625m clip_fall=1}]]
    regexp {error: OUT moved 48\.5\d* mV on the rising edge, under half} $message
} -result 1

test settle-3.13 {OUT steps clipped at 51.5 mV are measured} -body {
    set figures [run_bench settle_clip_just settle.spice [stand_in settle_clip_just mock_settle_clip.spice \
        {clip_rise=1 clip_rise=6.4375m clip_fall=6.0625m clip_fall=6.4375m}]]
    show "clipped at 51.5 mV" $figures
    list [near [dict get $figures step_rise_mv] 51.5 0.001] [near [dict get $figures step_fall_mv] 51.5 0.001]
} -result {1 1}

test settle-3.14 {a stand-in whose OUT follows IN the wrong way stops the run} -body {
    set message [refused settle_follower [stand_in settle_follower mock_settle_pole.spice {"Gm OUT VSS" "Gm VSS OUT"}]]
    regexp {error: OUT moved -100\.\d* mV on the rising edge} $message
} -result 1

test settle-3.15 {a cell file without column_amp stops the run} -body {
    set message [refused settle_unnamed [stand_in settle_unnamed mock_settle_pole.spice {
        ".subckt column_amp" ".subckt column_amp_old" ".ends column_amp" ".ends column_amp_old"}]]
    list [string match "ngspice failed:*" $message] [regexp -nocase {unknown subckt} $message]
} -result {1 1}

cleanupTests
