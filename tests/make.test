# Full run tests

source [file join [file dirname [file normalize [info script]]] common.tcl]
package require sha256

test make-1.1 {make leaves the specification file as it was} -body {
    set path [file join $top specs column_amp.spec]
    set before [::sha2::sha256 -hex -file $path]
    exec make -C $top 2>@1
    set after [::sha2::sha256 -hex -file $path]
    string equal $before $after
} -result 1

cleanupTests
