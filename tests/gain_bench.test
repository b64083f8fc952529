# Gain bench tests on ideal stand-ins

source [file join [file dirname [file normalize [info script]]] common.tcl]

# Run the gain bench at tt, 27 C, on a stand-in cell, once per cell
proc run_bench {name cell} {
    global top cases figures_of
    if {[info exists figures_of($name)]} {
        return $figures_of($name)
    }
    set folder [file join $top build runs gain_$name]
    file mkdir $folder
    file copy -force [file join $top benches column_amp.param] [file join $folder column_amp.param]
    set channel [open [file join $top benches gain.spice] r]
    set bench [read $channel]
    close $channel
    set channel [open [file join $cases $cell] r]
    set model [read $channel]
    close $channel
    set corner [dict create process tt rc nom]
    set title [lindex [split $bench \n] 0]
    set body [join [lrange [split $bench \n] 1 end] \n]
    # Take the bench's closing marker after its own prints
    set body [string map {"\n.endc" "\necho MULCAS_END\n.endc"} $body]
    set deck "$title\n[::mulcas::ngspice::header $corner 27]\n.param vdd=3.3\n$model\n$body"
    set figures_of($name) [dict get [::mulcas::ngspice::run [list $name $folder $deck] gain] $name]
    return $figures_of($name)
}

test gain-1.1 {gain, pole and output capacitance of an RC stand-in against a hand calculation} -body {
    set figures [run_bench rising mock_rising.spice]
    # gm R = 8, 1 / (2 pi R C) = 1.5915 MHz, C = 1 pF
    list [near [dict get $figures gain] 8.0 0.005] [near [dict get $figures f3db_khz] 1591.5 0.02] \
         [near [dict get $figures cout_pf] 1.0 0.01] [near [dict get $figures cload_spec_pf] 1.0 1e-9]
} -result {1 1 1 1}

test gain-1.2 {idd_ua is the larger end when the current rises with IN} -body {
    set figures [run_bench rising mock_rising.spice]
    list [expr {[dict get $figures idd_reset_ua] > [dict get $figures idd_end_ua]}] \
         [near [dict get $figures idd_ua] [dict get $figures idd_reset_ua] 1e-6]
} -result {1 1}

test gain-1.3 {idd_ua is the larger end when the current falls as IN rises} -body {
    set figures [run_bench falling mock_falling.spice]
    list [expr {[dict get $figures idd_end_ua] > [dict get $figures idd_reset_ua]}] \
         [near [dict get $figures idd_ua] [dict get $figures idd_end_ua] 1e-6]
} -result {1 1}

test gain-1.4 {the reset point holds when the loop opens} -body {
    set figures [run_bench rising mock_rising.spice]
    expr {abs([dict get $figures hold_drift_mv]) < 0.01}
} -result 1

cleanupTests
