# GDS XOR tests

source [file join [file dirname [file normalize [info script]]] common.tcl]

set python $::env(PYTHON_EXE)
set script [file join $top layout gds_xor.py]
set folder [file join $run_root cases]

# Compare two generated cases; return the exit status and the verdict line
proc compare {first second} {
    global python script folder
    set status [catch {exec $python $script [file join $folder $first.gds] [file join $folder $second.gds] 2>@1} output options]
    if {$status} {
        if {[lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
            return [list crash $output]
        }
        set status [lindex [dict get $options -errorcode] 2]
    }
    set verdict [lsearch -inline -regexp [split $output \n] {^gds xor: (PASS|FAIL)}]
    puts "xor: $first against $second exits $status: $verdict"
    return [list $status $verdict]
}

test xor-1.0 {the generator writes every case} -body {
    file delete -force $folder
    exec $python [file join $cases gds_xor_cases.py] $folder 2>@1
    llength [glob -directory $folder *.gds]
} -result 7

test xor-1.1 {two equal layouts pass, and a layout passes against itself} -body {
    list [compare base same] [compare base base]
} -result {{0 {gds xor: PASS: 3 layers, no difference}} {0 {gds xor: PASS: 3 layers, no difference}}}

test xor-1.2 {a box moved by 5 nm fails, in both orders} -body {
    list [compare base moved] [compare moved base]
} -result [lrepeat 2 {1 {gds xor: FAIL: 1 of 3 layers differ}}]

test xor-1.3 {a label moved by 5 nm fails, in both orders} -body {
    list [compare base label_moved] [compare label_moved base]
} -result [lrepeat 2 {1 {gds xor: FAIL: 1 of 3 layers differ}}]

test xor-1.4 {a layer found in one layout only fails, in both orders} -body {
    list [compare base extra_layer] [compare extra_layer base]
} -result [lrepeat 2 {1 {gds xor: FAIL: 1 of 4 layers differ}}]

test xor-1.5 {a missing or garbled file, or another grid, stops with status 2} -body {
    list [compare base none] [compare garbled base] [compare base fine_grid]
} -match glob -result {{2 {gds xor: FAIL: no GDS at *none.gds}} {2 {gds xor: FAIL: cannot read *garbled.gds*}} {2 {gds xor: FAIL: database units differ (0.001 and 0.0005 um)}}}

test xor-1.6 {a wrong argument count stops with status 2} -body {
    set status [catch {exec $python $script [file join $folder base.gds] 2>@1} output options]
    list [lindex [dict get $options -errorcode] 2] [lindex [split $output \n] 0]
} -result {2 {gds xor: usage: gds_xor.py FIRST.gds SECOND.gds}}

cleanupTests
