# Guard-ring rule tests

source [file join [file dirname [file normalize [info script]]] common.tcl]

set python $::env(PYTHON_EXE)
set script [file join $top layout guard_ring.py]
set folder [file join $top build tests guard_ring]

# Run the rule on a GDS; return its exit status and output
proc judge {args} {
    global python script
    set status [catch {exec $python $script {*}$args 2>@1} output options]
    if {$status} {
        set code [lindex [dict get $options -errorcode] 0]
        if {$code ne "CHILDSTATUS"} {
            return [list crash $output]
        }
        set status [lindex [dict get $options -errorcode] 2]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    return [list $status $output]
}

# Judge one generated case, printing what the rule said
proc case {name} {
    global folder
    lassign [judge [file join $folder $name.gds]] status output
    puts "guard: $name exits $status"
    return [list $status $output]
}

# Status and the lines that name faults
proc verdict {name} {
    lassign [case $name] status output
    return [list $status {*}[lmap line [split $output \n] {
        if {![regexp {^guard ring: (fail|FAIL): (.*)$} $line -> kind text]} continue
        set text
    }]]
}

test guard-1.0 {the generator writes every case} -body {
    file delete -force $folder
    exec $python [file join $cases guard_ring_cases.py] $folder 2>@1
    llength [glob -directory $folder *.gds]
} -result 15

test guard-1.1 {the body ring of M1 alone fails, even labelled VSS} -body {
    verdict body_alone
} -result {1 {no closed p+ tap ring outside the deep n-well encloses the n-well ring}}

test guard-1.2 {the guard ring alone passes} -body {
    lindex [case guard_alone] 0
} -result 0

test guard-1.3 {the guard ring around the body ring passes, and the body ring is set aside} -body {
    lassign [case full] status output
    list $status [regexp {p\+ tap 2.000, 2.000 to 8.000, 8.000 um lies inside the deep n-well} $output]
} -result {0 1}

test guard-1.4 {a 0.3 um gap in the tap fails, at its place} -body {
    verdict gap_tap_0p3
} -result {1 {p+ tap -2.250, -2.250 to 12.250, 12.250 um is an open ring, with a gap at (11.950, 3.150) um} {no closed p+ tap ring outside the deep n-well encloses the n-well ring}}

test guard-1.5 {a 0.3 um gap in the p+ implant alone fails} -body {
    lindex [verdict gap_psdm_0p3] 0
} -result 1

test guard-1.6 {a ring 0.49 um wide fails and one 0.50 um wide passes} -body {
    list [verdict width_0p49] [lindex [case width_0p50] 0]
} -result {{1 {the ring is 0.490 um wide, under 0.50 um, at (-1.895, 5.000) um, (5.000, 11.895) um, (11.895, 5.000) um, (5.000, -1.895) um}} 0}

test guard-1.7 {the narrowest side is named whichever side it is} -body {
    lmap name {narrow_left narrow_right} {
        regexp -inline {the ring is \S+ um wide} [lindex [verdict $name] 1]
    }
} -result {{{the ring is 0.450 um wide}} {{the ring is 0.450 um wide}}}

test guard-1.8 {a ring on another net fails, though a VSS label lies apart} -body {
    verdict other_net
} -result {1 {the ring is on VDD, not VSS}}

test guard-1.9 {no VSS label fails} -body {
    verdict no_label
} -result {1 {no VSS label in the top cell guard_case} {the ring is joined to no label, not to VSS}}

test guard-1.10 {a ring that crosses into the deep n-well fails} -body {
    verdict crossing
} -result {1 {p+ tap -0.100, -2.250 to 12.250, 12.250 um crosses into the deep n-well at (0.250, 5.000) um} {no closed p+ tap ring outside the deep n-well encloses the n-well ring}}

test guard-1.11 {metal 1 cut across the ring fails} -body {
    verdict met1_gap
} -result {1 {met1 misses the ring at (-1.950, 3.150) um}}

test guard-2.1 {a missing layer fails} -body {
    verdict no_licon
} -result {2 {missing layer licon (66/44)}}

test guard-2.2 {a missing GDS fails} -body {
    lindex [verdict missing] 0
} -result 2

test guard-2.3 {a truncated GDS fails} -body {
    lassign [case truncated] status output
    list $status [regexp {FAIL: cannot read .*truncated.gds: Unexpected end-of-file} $output]
} -result {2 1}

test guard-2.4 {a file that is not GDS fails} -body {
    lassign [judge [scratch text.gds "not a stream file\n"]] status output
    list $status [regexp {FAIL: cannot read} $output]
} -result {2 1}

test guard-2.5 {no argument fails} -body {
    lassign [judge] status output
    list $status $output
} -result {2 {guard ring: usage: guard_ring.py GDS}}

test guard-3.1 {the built column amplifier passes through make check-guard} -body {
    set status [catch {exec make -s -C $top check-guard 2>@1} output]
    puts $output
    list $status [lindex [split [string trim $output] \n] end]
} -result {0 {guard ring: PASS}}

cleanupTests
