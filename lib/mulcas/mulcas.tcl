# MULCAS package

namespace eval ::mulcas {
    variable home [file dirname [file normalize [info script]]]

    # Blocks found beside the shared files, one folder each
    variable blocks {}
}

foreach part {spec kit corners ngspice device tables netlist measure results datasheet cli} {
    source [file join $::mulcas::home $part.tcl]
}

# Load every block folder
foreach folder [lsort [glob -nocomplain -type d -directory $::mulcas::home *]] {
    if {[file exists [file join $folder block.tcl]]} {
        lappend ::mulcas::blocks [file tail $folder]
        source [file join $folder block.tcl]
    }
}

package provide mulcas 0.1
