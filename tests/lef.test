# LEF view tests

source [file join [file dirname [file normalize [info script]]] common.tcl]

set magicrc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
set script [file join $top layout lef.tcl]

# Pins of a LEF as name, direction, use and layers
proc pins {text} {
    set result {}
    foreach {- name body} [regexp -all -inline {PIN (\S+)\n(.*?)END \1} $text] {
        regexp {DIRECTION (\S+) ;} $body -> direction
        regexp {USE (\S+) ;} $body -> use
        set layers [lsort -unique [lmap {- layer} [regexp -all -inline {LAYER (\S+) ;} $body] {set layer}]]
        lappend result [list $name $direction $use $layers]
    }
    return $result
}

# Write the LEF of a copy of the build, with more settings for env; return the status and output
proc write_lef {folder args} {
    global magicrc script
    set status [catch {exec env {*}$args MULCAS_BUILD=$folder magic -dnull -noconsole -rcfile $magicrc $script < /dev/null 2>@1} output]
    return [list $status [lsearch -all -inline [split $output \n] lef:*]]
}

# GDS of one box on metal 1 in a cell column_amp, in um
proc box_gds {path x0 y0 x1 y1} {
    exec $::env(PYTHON_EXE) -c [join [list \
        "import sys, klayout.db as db" \
        "layout = db.Layout()" \
        "layout.dbu = 0.001" \
        "top = layout.create_cell('column_amp')" \
        "top.shapes(layout.layer(68, 20)).insert(db.DBox(*\[float(value) for value in sys.argv\[2:\]\]))" \
        "layout.write(sys.argv\[1\])"] \n] $path $x0 $y0 $x1 $y1
    return $path
}

# Origin and size of a written LEF
proc outline {folder} {
    set channel [open [file join $folder column_amp.lef] r]
    set text [read $channel]
    close $channel
    regexp {ORIGIN (\S+) (\S+) ;} $text -> x y
    regexp {SIZE (\S+) BY (\S+) ;} $text -> width height
    return [list $x $y $width $height]
}

# Fresh copy of the built cells
proc copied_build {name} {
    global top run_root
    set folder [file join $run_root lef_$name]
    file delete -force $folder
    file mkdir $folder
    foreach path [glob [file join $top build column_amp *.mag]] {
        file copy $path $folder
    }
    return $folder
}

test lef-1.1 {the committed LEF names its generator, holds the GDS box as its size and its four pins on their metals} -body {
    set channel [open [file join $top lef column_amp.lef] r]
    set text [read $channel]
    close $channel
    list [string match "# Written by make lef *" [lindex [split $text \n] 0]] \
         [regexp {MACRO column_amp\n\s+CLASS BLOCK ;} $text] [regexp {SIZE 19.460 BY 142.765 ;} $text] \
         [pins $text] [lsort -unique [lmap {- layer} [regexp -all -inline {LAYER (met\d) ;} \
             [string range $text [string first OBS $text] end]] {set layer}]]
} -result {1 1 1 {{IN INPUT SIGNAL met2} {OUT OUTPUT SIGNAL met2} {VDD INOUT POWER met2} {VSS INOUT GROUND met1}} {met1 met2 met3 met4}}

test lef-1.2 {a cell without one of its labels fails} -body {
    set folder [copied_build no_label]
    set path [file join $folder column_amp.mag]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set changed [regsub -line { VSS$} $text { VXX} text]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    lassign [write_lef $folder] status lines
    puts "  $lines"
    list $changed $status $lines [file exists [file join $folder column_amp.lef]]
} -result {1 1 {{lef: no label VSS in column_amp}} 0}

test lef-1.3 {a build without the layout fails} -body {
    set folder [file join $run_root lef_empty]
    file delete -force $folder
    file mkdir $folder
    lassign [write_lef $folder] status lines
    list $status [string match "*column_amp.mag is missing: draw the layout first" [lindex $lines 0]]
} -result {1 1}

test lef-1.4 {the built LEF equals the committed one} -body {
    set texts [lmap path [list [file join $top lef column_amp.lef] [file join $top build column_amp column_amp.lef]] {
        set channel [open $path r]
        set text [read $channel]
        close $channel
        set text
    }]
    string equal {*}$texts
} -result 1

test lef-1.5 {the built abstract is the bounding box of the GDS, whose hvi reaches below the cell's own box} -body {
    set build [file join $top build column_amp]
    set box [exec $::env(PYTHON_EXE) [file join $top layout gds_box.py] [file join $build column_amp.gds]]
    puts "  $box"
    set channel [open [file join $build column_amp.lef] r]
    set second [lindex [split [read $channel] \n] 1]
    close $channel
    list $box [outline $build] $second
} -result {{gds box: column_amp 0.290 -0.185 19.750 142.580 um} {-0.290 0.185 19.460 142.765} {# SIZE covers 0.290 -0.185 to 19.750 142.580 um, the cell with the layers that GDS output adds past its own box (hvi)}}

test lef-1.6 {each side of the abstract is the outer one of the cell's box and the GDS box, whichever it is} -body {
    set result {}
    foreach {name box} {
        inside  {5 5 6 6}
        outside {-1 -2 25 150}
        left_top {-1 1 18 150}
        bottom_right {1 -1 25 100}
    } {
        set folder [copied_build box_$name]
        box_gds [file join $folder column_amp.gds] {*}$box
        lassign [write_lef $folder] status lines
        puts "  $name: [lindex $lines 0]"
        lappend result $status [outline $folder]
    }
    set result
} -result {0 {-0.290 0.000 19.460 142.580} 0 {1.000 2.000 26.000 152.000} 0 {1.000 0.000 20.750 150.000} 0 {-0.290 1.000 24.710 143.580}}

test lef-1.7 {a missing or garbled GDS and a missing Python fail, and write no LEF} -body {
    set result {}
    foreach name {no_gds garbled no_python} {
        set folder [copied_build $name]
        set settings {}
        switch $name {
            garbled {
                set channel [open [file join $folder column_amp.gds] w]
                puts $channel "not a GDS"
                close $channel
            }
            no_python {
                box_gds [file join $folder column_amp.gds] 0 0 1 1
                set settings {-u PYTHON_EXE}
            }
        }
        lassign [write_lef $folder {*}$settings] status lines
        puts "  $name: $lines"
        lappend result $status $lines [file exists [file join $folder column_amp.lef]]
    }
    set result
} -match glob -result {1 {{lef: no box of *no_gds/column_amp.gds: gds box: FAIL: no GDS at *}} 0 1 {{lef: no box of *garbled/column_amp.gds: gds box: FAIL: cannot read *}} 0 1 {{lef: PYTHON_EXE is not set: name a Python that has the klayout module}} 0}

cleanupTests
