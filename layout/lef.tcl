# Column amplifier LEF

# Leave Magic with an error status on any failure, because Magic itself exits 0
if {[catch {
    set root [file dirname [file dirname [file normalize [info script]]]]
    set build [file join $root build column_amp]
    if {[info exists ::env(MULCAS_BUILD)]} {
        set build [file normalize $::env(MULCAS_BUILD)]
    }
    if {![file readable [file join $build column_amp.mag]]} {
        error "[file join $build column_amp.mag] is missing: draw the layout first"
    }
    cd $build
    load column_amp -silent
    box values 0 0 0 0

    # Direction and use of each port
    foreach {name class use} {IN input signal OUT output signal VDD inout power VSS inout ground} {
        # Start from a box outside the cell, which findlabel leaves alone when it finds nothing
        box values -9 -9 -9 -9
        set outside [box values]
        findlabel $name
        if {[box values] eq $outside} {
            error "no label $name in column_amp"
        }
        port class $class
        port use $use
    }

    # Pins on their labels, every other shape as an obstruction
    file delete -force column_amp.lef
    lef write column_amp.lef -pinonly
    set channel [open column_amp.lef r]
    set text [read $channel]
    close $channel
    set channel [open column_amp.lef w]
    puts $channel "# Written by make lef (Magic lef write -pinonly, layout/lef.tcl) from column_amp.mag; do not edit"
    puts -nonewline $channel $text
    close $channel
    puts "lef: wrote [file join $build column_amp.lef]"
} message]} {
    puts stderr "lef: $message"
    exit 1
}
quit -noprompt
