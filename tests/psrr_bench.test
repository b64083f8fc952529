# Supply rejection bench tests

source [file join [file dirname [file normalize [info script]]] common.tcl]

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

# Run the bench on a cell at tt, 27 C with its own parameter text
proc run_psrr_with {name cell parameters} {
    return [run_bench $name psrr.spice $cell tt nom 27 [scratch $name.param $parameters]]
}

# Text of a run's log
proc run_log {name} {
    global top run_root
    set channel [open [file join $run_root bench_$name run.log] r]
    set text [read $channel]
    close $channel
    return $text
}

# Last line of a failure, as the runner reports it
proc last_line {message} {
    return [string trim [lindex [split $message \n] end]]
}

# Print the figures of a run
proc show {label figures} {
    puts [format "  %s: gain_in %.5f, gain_vdd %.6g, psrr_db %.4f, psrr_cds_db %.4f, tcds_us %.4f" $label \
        [dict get $figures gain_in] [dict get $figures gain_vdd] [dict get $figures psrr_db] \
        [dict get $figures psrr_cds_db] [dict get $figures tcds_us]]
}

# Rejection after CDS by hand, from the rejection at OUT
proc cds_by_hand {psrr_db tcds} {
    return [expr {$psrr_db - 20.0 * log10(abs(2.0 * sin(acos(-1.0) * 1e3 * $tcds)))}]
}

test psrr-1.1 {a stand-in whose supply reaches OUT at unity gives 20 log10 of its gain} -body {
    # gm R = 8, and RD alone ties OUT to VDD
    set figures [run_bench psrr_unity psrr.spice tests/cases/mock_psrr_unity.spice]
    show "unity stand-in" $figures
    set psrr [expr {20.0 * log10(8.0)}]
    set cds [cds_by_hand $psrr 4e-6]
    puts [format "  by hand: psrr_db %.4f, psrr_cds_db %.4f" $psrr $cds]
    list [expr {abs([dict get $figures psrr_db] - $psrr) < 0.05}] \
         [expr {abs([dict get $figures psrr_cds_db] - $cds) < 0.05}] \
         [near [dict get $figures gain_in] 8.0 0.001] [near [dict get $figures gain_vdd] 1.0 0.001] \
         [near [dict get $figures tcds_us] 4.0 1e-6]
} -result {1 1 1 1 1}

test psrr-1.2 {a stand-in that passes half of VDD to OUT} -body {
    # 100 k from VDD and 100 k to VSS, gm (R || R) = 8
    set figures [run_bench psrr_half psrr.spice tests/cases/mock_psrr_half.spice]
    show "half stand-in" $figures
    set psrr [expr {20.0 * log10(8.0 / 0.5)}]
    set cds [cds_by_hand $psrr 4e-6]
    puts [format "  by hand: psrr_db %.4f, psrr_cds_db %.4f" $psrr $cds]
    list [expr {abs([dict get $figures psrr_db] - $psrr) < 0.05}] \
         [expr {abs([dict get $figures psrr_cds_db] - $cds) < 0.05}] \
         [near [dict get $figures gain_vdd] 0.5 0.001]
} -result {1 1 1}

test psrr-1.3 {tcds just inside either end of its window still runs} -body {
    set results {}
    foreach {name line tcds} {psrr_tcds_100n ".param tcds=100n" 100e-9 psrr_tcds_500u ".param tcds=500u" 500e-6} {
        set figures [run_psrr_with $name tests/cases/mock_psrr_unity.spice [parameters_with_tcds $line]]
        set cds [cds_by_hand [dict get $figures psrr_db] $tcds]
        puts [format "  %s: psrr_cds_db %.4f simulated, %.4f by hand" $line [dict get $figures psrr_cds_db] $cds]
        lappend results [expr {abs([dict get $figures psrr_cds_db] - $cds) < 0.05}]
    }
    set results
} -result {1 1}

# Unit counts and unit size of the resistors in a cell file
proc resistor_units {cell} {
    global top
    set channel [open [file join $top $cell] r]
    set text [read $channel]
    close $channel
    set rd [llength [regexp -all -line -inline {^XRD\d+\s.*$} $text]]
    set rs [llength [regexp -all -line -inline {^XRS\d+\s.*$} $text]]
    if {![regexp -line {^XRD1\s.*sky130_fd_pr__res_high_po_(\d+)p(\d+)\s.*\ml=([0-9.]+)} $text -> whole fraction length]} {
        error "no res_high_po unit XRD1 in $cell"
    }
    if {$rd == 0 || $rs == 0} {
        error "$cell holds $rd RD and $rs RS units"
    }
    return [dict create rd $rd rs $rs width $whole.$fraction length $length]
}

# Bench text with the reset point of M1 and its load printed at the end. A copy prints them
# rather than the bench itself, because the stand-ins hold no M1 to ask.
proc probed_bench {} {
    global top
    set channel [open [file join $top benches psrr.spice] r]
    set text [read $channel]
    close $channel
    set device @m.xdut.xm1.msky130_fd_pr__nfet_g5v0d10v5
    set probe [join [list \
        "op" \
        "let gm_us = 1e6 * $device\[gm\]" \
        "let gds_ns = 1e9 * $device\[gds\]" \
        "let rd_chord_kohm = 1e-3 * (v(out) - v(vdd)) / i(vdd)" \
        "let rs_chord_kohm = -1e-3 * v(xdut.s) / i(vdd)" \
        "echo \"gm_us = \$&gm_us\"" \
        "echo \"gds_ns = \$&gds_ns\"" \
        "echo \"rd_chord_kohm = \$&rd_chord_kohm\"" \
        "echo \"rs_chord_kohm = \$&rs_chord_kohm\""] \n]
    set count [llength [regexp -all -inline {\n\.endc} $text]]
    if {$count != 1} {
        error "benches/psrr.spice holds $count .endc lines, not one"
    }
    return [scratch psrr_probed.spice [string map [list "\n.endc" "\n$probe\n.endc"] $text]]
}

# Check the rejection of the committed schematic against a hand value at one corner
proc schematic_case {label name process rc temperature} {
    set cell cells/column_amp.spice
    set gain [dict get [run_bench psrr_gain_$name gain.spice $cell $process $rc $temperature] gain]
    set figures [run_bench psrr_schematic_$name [probed_bench] $cell $process $rc $temperature]
    show $label $figures

    # RD and RS from the unit counts and the kit's unit resistance
    set units [resistor_units $cell]
    set context [::mulcas::kit::context $process $rc]
    set unit [dict get [::mulcas::kit::resistor $context [dict get $units width] [dict get $units length] $temperature] total]
    set rd [expr {[dict get $units rd] * $unit}]
    set rs [expr {[dict get $units rs] * $unit}]

    # Supply gain of RD over the degenerated drain of M1
    set gm [expr {1e-6 * [dict get $figures gm_us]}]
    set rds [expr {1e9 / [dict get $figures gds_ns]}]
    set rout [expr {$rds * (1.0 + $gm * $rs) + $rs}]
    set gain_vdd [expr {$rout / ($rd + $rout)}]
    set psrr [expr {20.0 * log10($gain / $gain_vdd)}]
    puts [format "  %s: unit %.3f kohm, RD %.1f kohm (%.1f from the bias), RS %.2f kohm (%.2f from the bias)" \
        $label [expr {1e-3 * $unit}] [expr {1e-3 * $rd}] [dict get $figures rd_chord_kohm] \
        [expr {1e-3 * $rs}] [dict get $figures rs_chord_kohm]]
    puts [format "  %s: gm %.3f uS, rds %.3f Mohm, R_out %.3f Mohm, gain %.5f" \
        $label [dict get $figures gm_us] [expr {1e-6 * $rds}] [expr {1e-6 * $rout}] $gain]
    puts [format "  %s: by hand gain_vdd %.5f, psrr_db %.4f; simulated gain_vdd %.5f, psrr_db %.4f, psrr_cds_db %.4f" \
        $label $gain_vdd $psrr [dict get $figures gain_vdd] [dict get $figures psrr_db] [dict get $figures psrr_cds_db]]
    list [near [dict get $figures rd_chord_kohm] [expr {1e-3 * $rd}] 0.01] \
         [near [dict get $figures rs_chord_kohm] [expr {1e-3 * $rs}] 0.01] \
         [expr {abs([dict get $figures psrr_db] - $psrr) < 0.01}] \
         [near [dict get $figures psrr_cds_db] [cds_by_hand [dict get $figures psrr_db] 4e-6] 1e-4]
}

test psrr-2.1 {the committed schematic at tt, nominal RC, 27 C against RD over the drain of M1} -body {
    schematic_case "schematic tt 27 C" tt tt nom 27
} -result {1 1 1 1}

test psrr-2.2 {the committed schematic at ss, high RC, 85 C against RD over the drain of M1} -body {
    schematic_case "schematic ss_rc_high 85 C" ss ss high 85
} -result {1 1 1 1}

test psrr-3.1 {parameters without tcds stop the run} -body {
    set message [failure {run_psrr_with psrr_no_tcds tests/cases/mock_psrr_unity.spice [parameters_with_tcds ""]}]
    puts "  without tcds: [last_line $message]"
    list [string match "ngspice failed:*" $message] [regexp {Undefined parameter \[tcds\]} [run_log psrr_no_tcds]]
} -result {1 1}

test psrr-3.2 {a tcds that lost its unit stops the run} -body {
    set message [failure {run_psrr_with psrr_bare_tcds tests/cases/mock_psrr_unity.spice [parameters_with_tcds ".param tcds=4"]}]
    puts "  tcds=4: [last_line $message]"
    regexp {error: tcds of 4 s is outside} $message
} -result 1

test psrr-3.3 {a tcds just past either end of its window stops the run} -body {
    set results {}
    foreach {name line} {psrr_tcds_99n ".param tcds=99n" psrr_tcds_501u ".param tcds=501u"} {
        set message [failure {run_psrr_with $name tests/cases/mock_psrr_unity.spice [parameters_with_tcds $line]}]
        puts "  $line: [last_line $message]"
        lappend results [regexp {error: tcds of \S+ s is outside} $message] [regexp {psrr_\w*db =} [run_log $name]]
    }
    set results
} -result {1 0 1 0}

test psrr-3.4 {a tcds that is not a number stops the run} -body {
    set message [failure {run_psrr_with psrr_word_tcds tests/cases/mock_psrr_unity.spice [parameters_with_tcds ".param tcds=four"]}]
    puts "  tcds=four: [last_line $message]"
    list [string match "ngspice failed:*" $message] [regexp {psrr_\w*db =} [run_log psrr_word_tcds]]
} -result {1 0}

test psrr-4.1 {a stand-in with no path from IN to OUT gives no rejection figure} -body {
    set message [failure {run_bench psrr_dead psrr.spice tests/cases/mock_psrr_dead.spice}]
    puts "  dead input: [last_line $message]"
    list [string match "ngspice failed:*" $message] [regexp {error: gain_in of 0,} $message] \
         [regexp {psrr_\w*db =} [run_log psrr_dead]]
} -result {1 1 0}

test psrr-4.2 {gain_in just under 1e-9 stops the run} -body {
    # gm R = 9 fS x 100 kohm
    set message [failure {run_bench psrr_faint_in psrr.spice tests/cases/mock_psrr_faint_in.spice}]
    puts "  gain_in 0.9e-9: [last_line $message]"
    list [regexp {error: gain_in of 9(\.0*)?[eE]-10,} $message] [regexp {psrr_\w*db =} [run_log psrr_faint_in]]
} -result {1 0}

test psrr-4.3 {gain_vdd just under 1e-9 stops the run} -body {
    set message [failure {run_bench psrr_faint_vdd psrr.spice tests/cases/mock_psrr_faint_vdd.spice}]
    puts "  gain_vdd 0.9e-9: [last_line $message]"
    list [regexp {error: gain_vdd of 9(\.0*)?[eE]-10,} $message] [regexp {psrr_\w*db =} [run_log psrr_faint_vdd]]
} -result {1 0}

test psrr-4.4 {a gain that is not a number stops the run} -body {
    set message [failure {run_bench psrr_overflow psrr.spice tests/cases/mock_psrr_overflow.spice}]
    puts "  NaN gain: [last_line $message]"
    list [regexp -nocase {error: gain_in of -?nan,} $message] [regexp {psrr_\w*db =} [run_log psrr_overflow]]
} -result {1 0}

cleanupTests
