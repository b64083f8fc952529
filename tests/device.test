# Device characterisation tests

source [file join [file dirname [file normalize [info script]]] common.tcl]

# A drain current curve from the charge-based EKV model, with a leakage floor
proc ekv_curve {n ispec vt0 ratio temperature} {
    set thermal [::mulcas::device::thermal_voltage $temperature]
    set gates {}
    set currents {}
    for {set k 0} {$k <= 400} {incr k} {
        set gate [expr {$k * 0.005}]
        set v [expr {($gate - $vt0) / ($n * $thermal)}]
        # Solve 2q + ln q = v for the normalised charge
        set low 1e-30
        set high 1e3
        for {set step 0} {$step < 200} {incr step} {
            set q [expr {sqrt($low * $high)}]
            if {2.0 * $q + log($q) < $v} {
                set low $q
            } else {
                set high $q
            }
        }
        lappend gates $gate
        lappend currents [expr {$ispec * $ratio * ($q * $q + $q) + 1e-12}]
    }
    return [list $gates $currents]
}

test device-1.1 {the fit recovers n, I_spec and the threshold of an EKV curve} -body {
    lassign [ekv_curve 1.4 0.8e-6 0.75 10.0 27.0] gates currents
    set fit [::mulcas::device::fit $gates $currents 10.0 27.0]
    list [expr {abs([dict get $fit n] - 1.4) < 0.01}] \
         [expr {abs([dict get $fit ispec] / 0.8e-6 - 1.0) < 0.05}] \
         [expr {abs([dict get $fit vt0] - 0.75) < 0.005}]
} -result {1 1 1}

test device-1.2 {a steeper curve gives the smaller n, in either order} -body {
    lassign [ekv_curve 1.3 1e-6 0.7 10.0 27.0] gates steep
    lassign [ekv_curve 1.9 1e-6 0.7 10.0 27.0] gates shallow
    set a [dict get [::mulcas::device::fit $gates $steep 10.0 27.0] n]
    set b [dict get [::mulcas::device::fit $gates $shallow 10.0 27.0] n]
    list [expr {$a < $b}] [expr {abs($a - 1.3) < 0.01}] [expr {abs($b - 1.9) < 0.02}]
} -result {1 1 1}

test device-1.3 {VGS inverts the model curve and gm meets the weak-inversion limit} -body {
    set fit [dict create n 1.5 ispec 1e-6 vt0 0.7]
    set vgs [::mulcas::device::vgs $fit 2e-6 20.0 27.0]
    lassign [ekv_curve 1.5 1e-6 0.7 20.0 27.0] gates currents
    set index [expr {int(floor($vgs / 0.005))}]
    set part [expr {($vgs - [lindex $gates $index]) / 0.005}]
    set low [expr {log([lindex $currents $index])}]
    set high [expr {log([lindex $currents [expr {$index + 1}]])}]
    set back [expr {exp($low + $part * ($high - $low))}]
    set thermal [::mulcas::device::thermal_voltage 27.0]
    set weak [expr {[::mulcas::device::gm $fit 1e-12 20.0 27.0] * 1.5 * $thermal / 1e-12}]
    list [expr {abs($back / 2e-6 - 1.0) < 0.01}] [expr {abs($weak - 1.0) < 1e-6}]
} -result {1 1}

test device-1.4 {gamma runs from n/2 to 2n/3} -body {
    set fit [dict create n 1.5 ispec 1e-6 vt0 0.7]
    list [format %.4f [::mulcas::device::gamma $fit 0.0]] [format %.4f [::mulcas::device::gamma $fit 1e9]]
} -result {0.7500 1.0000}

test device-2.1 {the follower drop interpolates and refuses to extrapolate} -body {
    set table {{0.5 1.0} {1.0 0.9} {1.5 0.85}}
    list [::mulcas::device::follower_drop $table 0.75] \
         [failure {::mulcas::device::follower_drop $table 1.6}]
} -result {0.95 {column voltage 1.600 V is outside the follower sweep}}

test device-2.5 {the follower drop at both table ends and at a knot} -body {
    set table {{0.1 0.5} {0.2 0.7} {0.4 0.8}}
    list [::mulcas::device::follower_drop $table 0.1] [::mulcas::device::follower_drop $table 0.2] \
         [::mulcas::device::follower_drop $table 0.4] [::mulcas::device::follower_drop $table 0.3]
} -result {0.5 0.7 0.8 0.75}

test device-3.1 {bisection finds the root of a rising and of a falling function, on a linear or a log scale} -body {
    list [format %.9f [::mulcas::device::bisect {apply {{x} {expr {$x * $x - 2.0}}}} 0.0 2.0]] \
         [format %.9f [::mulcas::device::bisect {apply {{x} {expr {2.0 - $x * $x}}}} 0.0 2.0]] \
         [format %.6g [::mulcas::device::bisect {apply {{x} {expr {log10($x) + 6.0}}}} 1e-12 1.0 log]]
} -result {1.414213562 1.414213562 1e-06}

test device-3.2 {bounds that do not bracket a root fail} -body {
    failure {::mulcas::device::bisect {apply {{x} {expr {$x + 1.0}}}} 0.0 2.0}
} -result {no sign change between 0.0 and 2.0}

test device-2.2 {a curve that never leaves weak inversion fails} -body {
    lassign [ekv_curve 1.4 0.8e-6 2.0 10.0 27.0] gates currents
    failure {::mulcas::device::fit $gates $currents 10.0 27.0}
} -result {the sweep does not reach moderate inversion}

test device-2.3 {too few points fail} -body {
    failure {::mulcas::device::fit {0 0.1} {1e-9 2e-9} 10.0 27.0}
} -result {too few points to fit}

test device-2.4 {a garbled or empty table fails} -body {
    set bad [scratch bad.txt "0.0 1e-9\n0.1 x2\n"]
    set empty [scratch empty.txt ""]
    list [failure {::mulcas::ngspice::table $bad}] [failure {::mulcas::ngspice::table $empty}] \
         [failure {::mulcas::ngspice::table [file join $cases missing.txt]}]
} -match glob -result {{unreadable value 'x2'*} {empty table*} {no table*}}

cleanupTests
