# ngspice runner tests

source [file join [file dirname [file normalize [info script]]] common.tcl]

set runs [file join $run_root ngspice]

test ngspice-1.1 {a clean run gives its figures} -body {
    set deck "* divider\nV1 a 0 2\nR1 a b 1k\nR2 b 0 3k\n.control\nop\necho \"vb = \$&v(b)\"\necho MULCAS_END\n.endc\n.end\n"
    set figures [::mulcas::ngspice::run [list divider [file join $runs divider] $deck]]
    dict get $figures divider vb
} -result 1.5

test ngspice-1.2 {an ngspice error fails the run} -body {
    set deck "* broken\nV1 a 0 2\nX1 a 0 nosuchcell\n.control\nop\necho MULCAS_END\n.endc\n.end\n"
    failure {::mulcas::ngspice::run [list broken [file join $runs broken] $deck]}
} -match glob -result {ngspice failed:*broken:*}

test ngspice-1.3 {a run that stops early fails} -body {
    ::mulcas::ngspice::trouble "Circuit: x\nvb = 1\n" 0
} -result {the run did not reach its end marker}

test ngspice-1.4 {error lines and exit status are reported} -body {
    list [::mulcas::ngspice::trouble "Error: unknown subckt: x1\nMULCAS_END\n" 0] \
         [::mulcas::ngspice::trouble "MULCAS_END\n" 1] \
         [::mulcas::ngspice::trouble "vb = 1\nMULCAS_END\n" 0]
} -result {{Error: unknown subckt: x1} {ngspice exited with an error} {}}

test ngspice-1.5 {figures are read only from name = number lines} -body {
    ::mulcas::ngspice::figures "gain = 8.1\nnote = something\n  f3db_khz = 2.5e+02\nx = 1 2\n"
} -result {gain 8.1 f3db_khz 2.5e+02}

test ngspice-1.6 {the corner header loads the kit once, with RC files only off nominal} -body {
    set nominal [::mulcas::ngspice::header [dict create process tt rc nom] 27]
    set high [::mulcas::ngspice::header [dict create process ff rc high] 85]
    list [regexp -all {\.lib } $nominal] [regexp -all {parameters_res_high} $high] \
         [regexp -all {parameters_cap_high} $high] [regexp -all {\.lib } $high] [regexp {\.temp 85} $high]
} -result {1 1 1 1 1}

test ngspice-1.7 {an undefined parameter fails the run, and the line names it} -body {
    ::mulcas::ngspice::trouble "Undefined parameter \[tcds\]\nMULCAS_END\n" 0
} -result {Undefined parameter [tcds]}

test ngspice-3.1 {the run count follows MULCAS_JOBS, else the cores, whatever OMP_NUM_THREADS says} -body {
    set saved [array get ::env]
    set ::env(OMP_NUM_THREADS) 1
    unset -nocomplain ::env(MULCAS_JOBS)
    set free [::mulcas::ngspice::cores]
    set ::env(MULCAS_JOBS) 3
    set given [::mulcas::ngspice::cores]
    set garbled {}
    foreach value {0 two 2.5} {
        set ::env(MULCAS_JOBS) $value
        lappend garbled [failure {::mulcas::ngspice::cores}]
    }
    foreach name {OMP_NUM_THREADS MULCAS_JOBS} {
        unset -nocomplain ::env($name)
        if {[dict exists $saved $name]} {
            set ::env($name) [dict get $saved $name]
        }
    }
    list [expr {$free == [exec env -u OMP_NUM_THREADS nproc]}] $given {*}$garbled
} -result {1 3 {MULCAS_JOBS is '0', not a whole number of jobs of 1 or more} {MULCAS_JOBS is 'two', not a whole number of jobs of 1 or more} {MULCAS_JOBS is '2.5', not a whole number of jobs of 1 or more}}

cleanupTests
