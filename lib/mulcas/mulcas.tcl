# MULCAS package

namespace eval ::mulcas {
    variable home [file dirname [file normalize [info script]]]
}

foreach part {spec kit corners floorplan ngspice device model size array netlist measure results datasheet vamodel wiring sweep cli} {
    source [file join $::mulcas::home $part.tcl]
}

package provide mulcas 0.1
