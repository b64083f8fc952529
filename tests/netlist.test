# Netlist writer tests

source [file join [file dirname [file normalize [info script]]] common.tcl]

set sizes [dict create \
    m1 [dict create width 111.0 length 4.0 fingers 2 finger 55.5] \
    unit [dict create width 0.69 length 44.65 ohms 21550.0] \
    rd_units 24 rs_units 2 rows 2 per_row 12 \
    cl [dict create width 17.6 length 28.02 units 1] \
    typical [dict create current 2.86e-6 vsf 0.942 vin 0.878 vout 1.820 gain 8.1 noise 34e-6]]

test netlist-1.1 {the schematic names its generator and holds every unit as drawn} -body {
    set text [::mulcas::column_amp::netlist::schematic $sizes specs/column_amp.spec]
    set lines [split [string trim $text] \n]
    list [string match "* Written by mulcas netlist*" [lindex $lines 0]] \
         [lindex $lines 1] \
         [llength [lsearch -all -regexp $lines {^XR(S|D)\d+ }]] \
         [llength [lsearch -all -regexp $lines {^XRDUM\d+ VSS VSS VSS }]] \
         [llength [lsearch -all -regexp $lines {^XM1 OUT IN S S sky130_fd_pr__nfet_g5v0d10v5 }]] \
         [llength [lsearch -all -regexp $lines {^XCL OUT VSS sky130_fd_pr__cap_mim_m3_1 w=17.6 }]]
} -result {1 {.subckt column_amp VDD VSS IN OUT} 26 4 1 1}

test netlist-1.5 {a MIM array is one instance per unit, all of one size, and a load without its unit count fails} -body {
    set lines [split [::mulcas::column_amp::netlist::schematic [dict set sizes cl units 3] specs/column_amp.spec] \n]
    list [lsearch -all -inline -regexp $lines {^XCL}] \
         [failure {::mulcas::column_amp::netlist::schematic [dict set sizes cl {width 17.6 length 28.02}] specs/column_amp.spec}]
} -result {{{XCL1 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=17.6 l=28.02} {XCL2 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=17.6 l=28.02} {XCL3 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=17.6 l=28.02}} {key "units" not known in dictionary}}

test netlist-1.2 {the bench parameters carry the specification's own load text} -body {
    set spec [::mulcas::spec::read [scratch load.spec [variant cload "cload 1000f"]]]
    set text [::mulcas::column_amp::netlist::parameters $sizes $spec specs/column_amp.spec]
    list [regexp -line {^\.param cload_spec=1000f$} $text] [regexp -line {^\.param sf_w=1.8 sf_l=0.5$} $text]
} -result {1 1}

test netlist-1.3 {sizes print without trailing zeros} -body {
    list [::mulcas::column_amp::netlist::um 4.0] [::mulcas::column_amp::netlist::um 44.650] [::mulcas::column_amp::netlist::um 0.69]
} -result {4 44.65 0.69}

test netlist-1.4 {a file is left alone when its text is the same} -body {
    set path [makeFile {} same.spice]
    ::mulcas::netlist::write $path "one\n"
    set before [file mtime $path]
    after 1100
    ::mulcas::netlist::write $path "one\n"
    expr {[file mtime $path] == $before}
} -result 1

test netlist-2.1 {each deck loads the kit once for its process, the RC files off nominal, and its temperature} -body {
    set points [::mulcas::corners::read signoff/column_amp.limits.toml]
    set bench [read [set channel [open benches/gain.spice r]]][close $channel]
    lsort -unique [lmap point $points {
        set text [::mulcas::netlist::deck $point 3.3 $bench ".param tcds=4u\n" ".subckt column_amp VDD VSS IN OUT\n.ends\n" x.spec]
        set rc [dict get $point rc]
        list [regexp -all -line {^\.lib } $text] \
             [regexp -line "^\\.lib \\S+/sky130.lib.spice [dict get $point process]$" $text] \
             [regexp -all -line "^\\.include \\S+/parameters_(res|cap)_$rc.spice$" $text] \
             [regexp -all -line {^\.include } $text] \
             [regexp -line "^\\.temp [dict get $point temp]$" $text] \
             [regexp -line {^\.param tcds=4u$} $text] [regexp -line {^echo MULCAS_END$} $text]
    }]
} -result {{1 1 0 0 1 1 1} {1 1 2 2 1 1 1}}

test netlist-2.2 {every deck that mulcas netlist wrote loads the kit exactly once} -body {
    set decks [glob [file join $top build column_amp decks * *.spice]]
    puts "  [llength $decks] decks"
    list [expr {[llength $decks] == 15 * [llength [glob benches/*.spice]]}] [lsort -unique [lmap path $decks {
        set channel [open $path r]
        set count [regexp -all -line {^\.lib } [read $channel]]
        close $channel
        set count
    }]]
} -result {1 1}


test netlist-3.1 {the default build is judged on the committed views, another on those of its own folder} -body {
    set lines [list]
    foreach {name spec} {column_amp specs/column_amp.spec column_amp_2pf tests/cases/column_amp_2pf.spec} {
        set text [::mulcas::column_amp::netlist::settings $name $spec]
        puts "  $name: [join [lrange [split [string trim $text] \n] 2 end] {, }]"
        lappend lines [lrange [split [string trim $text] \n] 1 end]
    }
    set lines
} -result {{{[vars]} {spec = "specs/column_amp.spec"} {schematic = "cells/column_amp.spice"} {lef = "lef/column_amp.lef"} {benches = "benches"}} {{[vars]} {spec = "tests/cases/column_amp_2pf.spec"} {schematic = "build/column_amp_2pf/column_amp_2pf.spice"} {lef = "build/column_amp_2pf/column_amp.lef"} {benches = "build/column_amp_2pf/benches"}}}

test netlist-3.2 {a build name or specification path that signoff cannot take fails} -body {
    list [failure {::mulcas::column_amp::netlist::settings "two words" specs/column_amp.spec}] \
         [failure {::mulcas::column_amp::netlist::settings column_amp "my specs/column_amp.spec"}] \
         [failure {::mulcas::column_amp::netlist::settings column_amp {specs/"column_amp".spec}}] \
         [failure {::mulcas::column_amp::netlist::settings column_amp ""}]
} -match glob -result {{build name 'two words' holds a character that signoff refuses*} {specification path 'my specs/column_amp.spec' holds a character*} {specification path 'specs/"column_amp".spec' holds a character*} {specification path '' holds a character*}}

test netlist-4.1 {decks are written one a bench and point, and a folder without benches fails} -body {
    set benches [file join $run_root deck_benches]
    set empty [file join $run_root deck_empty]
    set out [file join $run_root deck_out]
    file delete -force $benches $empty $out
    file mkdir $benches $empty
    foreach name {b.spice a.spice} {
        set channel [open [file join $benches $name] w]
        puts $channel "* $name\n.include column_amp.param\n.control\n.endc\n.end"
        close $channel
    }
    set points [list {point p1 process tt rc nom temp 27} {point p2 process ss rc low temp 85}]
    set count [::mulcas::netlist::decks $out $benches $points 3.3 ".param x=1\n" ".subckt c\n.ends\n" s.spec]
    list $count [dict keys [::mulcas::netlist::benches $benches]] \
         [lsort [glob -tails -directory $out */*.spice]] \
         [failure {::mulcas::netlist::decks $out $empty $points 3.3 {} {} s.spec}]
} -match glob -result {4 {a.spice b.spice} {p1/a.spice p1/b.spice p2/a.spice p2/b.spice} {*deck_empty holds no bench}}

cleanupTests
