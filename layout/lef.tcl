# Block LEF

# Leave Magic with an error status on any failure, because Magic itself exits 0
if {[catch {
    set root [file dirname [file dirname [file normalize [info script]]]]

    # Direction and use of each port of each cell
    set cells {
        column_amp    {IN input signal OUT output signal VDD inout power VSS inout ground}
        buffer_shaper {IN input signal OUT output signal PR input signal NB input signal
                       VDD inout power VSS inout ground}
    }
    set cell column_amp
    if {[info exists ::env(MULCAS_CELL)]} {
        set cell $::env(MULCAS_CELL)
    }
    if {![dict exists $cells $cell]} {
        error "no ports are known for a cell $cell (one of [join [dict keys $cells] {, }])"
    }
    set build [file join $root build $cell]
    if {[info exists ::env(MULCAS_BUILD)]} {
        set build [file normalize $::env(MULCAS_BUILD)]
    }
    if {![file readable [file join $build $cell.mag]]} {
        error "[file join $build $cell.mag] is missing: draw the layout first"
    }
    cd $build
    load $cell -silent
    box values 0 0 0 0

    # Direction and use of each port
    foreach {name class use} [dict get $cells $cell] {
        # Start from a box outside the cell, which findlabel leaves alone when it finds nothing
        box values -9 -9 -9 -9
        set outside [box values]
        findlabel $name
        if {[box values] eq $outside} {
            error "no label $name in $cell"
        }
        port class $class
        port use $use
    }

    # Cover the whole GDS, because layers made on output (hvi) reach past the cell's own box
    if {![info exists ::env(PYTHON_EXE)] || $::env(PYTHON_EXE) eq ""} {
        error "PYTHON_EXE is not set: name a Python that has the klayout module"
    }
    set gds [file join $build $cell.gds]
    if {[catch {exec $::env(PYTHON_EXE) [file join $root layout gds_box.py] $gds 2>@1} output]} {
        error "no box of $gds: [lindex [split [string trim $output] \n] 0]"
    }
    set number {-?[0-9]+\.[0-9]+}
    if {![regexp "^gds box: $cell ($number) ($number) ($number) ($number) um\$" [string trim $output] -> gx0 gy0 gx1 gy1]} {
        error "no box of $cell in $gds: $output"
    }
    select top cell
    set scale [cif scale out]
    set own [lmap value [box values] {expr {$value * $scale}}]
    select clear
    lassign $own x0 y0 x1 y1
    set outer [list [expr {min($x0, $gx0)}] [expr {min($y0, $gy0)}] [expr {max($x1, $gx1)}] [expr {max($y1, $gy1)}]]
    property FIXED_BBOX [join [lmap value $outer {format %.3fum $value}]]
    puts [format "lef: abstract %.3f %.3f to %.3f %.3f um, the cell's box %.3f %.3f to %.3f %.3f um, the GDS box %.3f %.3f to %.3f %.3f um" \
        {*}$outer {*}$own $gx0 $gy0 $gx1 $gy1]

    # Pins on their labels, every other shape as an obstruction
    file delete -force $cell.lef
    lef write $cell.lef -pinonly
    set channel [open $cell.lef r]
    set text [read $channel]
    close $channel
    set channel [open $cell.lef w]
    puts $channel "# Written by make lef (Magic lef write -pinonly, layout/lef.tcl) from $cell.mag; do not edit"
    puts $channel [format "# SIZE covers %.3f %.3f to %.3f %.3f um, the cell with the layers that GDS output adds past its own box (hvi)" \
        {*}$outer]
    puts -nonewline $channel $text
    close $channel
    puts "lef: wrote [file join $build $cell.lef]"
} message]} {
    puts stderr "lef: $message"
    exit 1
}
quit -noprompt
