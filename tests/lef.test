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

# Write the LEF of a copy of the build; return the status and output
proc write_lef {folder} {
    global magicrc script
    set status [catch {exec env MULCAS_BUILD=$folder magic -dnull -noconsole -rcfile $magicrc $script < /dev/null 2>@1} output]
    return [list $status [lsearch -all -inline [split $output \n] lef:*]]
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

test lef-1.1 {the committed LEF names its generator, holds the cell's size and its four pins on their metals} -body {
    set channel [open [file join $top lef column_amp.lef] r]
    set text [read $channel]
    close $channel
    list [string match "# Written by make lef *" [lindex [split $text \n] 0]] \
         [regexp {MACRO column_amp\n\s+CLASS BLOCK ;} $text] [regexp {SIZE 19.460 BY 142.580 ;} $text] \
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

cleanupTests
