# Buffer-shaper netlist tests

source [file join [file dirname [file normalize [info script]]] common.tcl]

# Committed sizes of the default design
proc committed_sizes {} {
    return [::mulcas::cli::load cells/buffer_shaper.sizes.tcl "size specs/buffer_shaper.spec"]
}

# Element lines of a netlist, keyed by instance name
proc elements {text} {
    set out [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*(\*|\.|$)} $line]} {
            continue
        }
        dict set out [lindex $line 0] $line
    }
    return $out
}

# Sizes with one device entry replaced, or removed when the entry is empty
proc sizes_with {name entry} {
    set sizes [committed_sizes]
    if {$entry eq ""} {
        dict unset sizes devices $name
    } else {
        dict set sizes devices $name $entry
    }
    return $sizes
}

test shaper_netlist-1.1 {the block holds every device at its committed size, RHP in series from HP to VDD} -body {
    set sizes [committed_sizes]
    set lines [elements [::mulcas::buffer_shaper::netlist::block $sizes specs/buffer_shaper.spec]]
    set devices [dict get $sizes devices]
    set units [dict get $devices RHP units]
    set out [list [dict get $lines XMSF] [dict get $lines XMR] [dict get $lines XCHP]]
    lappend out [lrange [dict get $lines XRHP1] 1 2] [lrange [dict get $lines XRHP$units] 1 2] \
        [llength [lsearch -all -glob [dict keys $lines] XRHP*]] $units
    lappend out [expr {"l=[::mulcas::netlist::um [dict get $devices RHP l]]" in [dict get $lines XRHP2]}]
    lappend out [expr {"w=[::mulcas::netlist::um [dict get $devices MLP w]]" in [dict get $lines XMLP]}]
} -result {{XMSF VDD IN BUF VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42} {XMR IN PR VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42} {XCHP HP BUF sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85} {HP RHP1} {RHP4 VDD} 5 5 1 1}

test shaper_netlist-1.2 {the bias cell takes N, K, the reference units, the sink mirror and the filter from the sizes} -body {
    set sizes [committed_sizes]
    set devices [dict get $sizes devices]
    set lines [elements [::mulcas::buffer_shaper::netlist::bias $sizes specs/buffer_shaper.spec]]
    set reference [dict get $devices RREF units]
    set filter [dict get $devices RF units]
    list [lindex [dict get $lines XQN] end] [lindex [dict get $lines XMD] end] [lindex [dict get $lines XMP4] end] \
        [lindex [dict get $lines XMNB] end] [lrange [dict get $lines XRREF1] 1 1] [lrange [dict get $lines XRREF$reference] 2 2] \
        [lrange [dict get $lines XRF1] 1 1] [lrange [dict get $lines XRF$filter] 2 2] [lrange [dict get $lines XCF] 1 2] \
        [expr {[dict get $devices QN m] == [dict get $sizes n] && [dict get $devices MD m] == [dict get $sizes k]}]
} -result {m=8 m=1000 m=76 m=3 S2 EN NBD NB {NB VSS} 1}

test shaper_netlist-1.3 {neither cell holds an ideal element: every element is a kit device} -body {
    set sizes [committed_sizes]
    set out {}
    foreach cell {block bias} {
        set text [::mulcas::buffer_shaper::netlist::$cell $sizes specs/buffer_shaper.spec]
        set odd {}
        dict for {name line} [elements $text] {
            if {![string match X* $name] || ![regexp {\ssky130_fd_pr__\S+} $line]} {
                lappend odd $name
            }
        }
        lappend out $cell [dict size [elements $text]] $odd
    }
    set out
} -result {block 12 {} bias 35 {}}

test shaper_netlist-1.4 {the start-up leg, the cascodes on PC and the pair's level shift connect as designed} -body {
    set lines [elements [::mulcas::buffer_shaper::netlist::bias [committed_sizes] specs/buffer_shaper.spec]]
    lmap name {XMS1 XMS2 XMS3 XMS4 XMS5 XMQ1 XMQ2 XMQ3 XMQ4 XMB XMC1 XMC2 XMC4} {lrange [dict get $lines $name] 1 4}
} -result {{J1 NB VDD VDD} {J NB J1 VDD} {J NX VSS VSS} {PG J VSS VSS} {PC J VSS VSS} {A PC D1 VDD} {PG PC D2 VDD} {NT PC D3 VDD} {NBD PC D4 VDD} {PC PC VDD VDD} {A A NG VSS} {PG A B VSS} {PR NT NY VSS}}

test shaper_netlist-1.5 {the diffusion that Magic extracts from the kit's generators is the netlist's, as a set} -body {
    set magicrc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    set folder [file join $run_root extracted]
    file delete -force $folder
    file mkdir $folder
    set devices {1 nfet 0.42 1 2 nfet 4 8 3 pfet 0.42 2 4 pfet 2 8}

    # Draw and extract each device in its own cell
    set channel [open [file join $folder extract.tcl] w]
    puts $channel [list cd $folder]
    puts $channel [list set devices $devices]
    puts $channel {
        if {[catch {
            foreach {index kind w l} $devices {
                load top$index -silent
                set cell [magic::gencell_makecell sky130::sky130_fd_pr__${kind}_g5v0d10v5 w $w l $l nf 1 guard 0]
                writeall force $cell
                load $cell
                extract all
                ext2spice lvs
                ext2spice -o device$index.spice
                puts "magic: extracted $kind W $w um, L $l um"
            }
        } message]} {
            puts "magic: $message"
            exit 1
        }
        quit -noprompt
    }
    close $channel
    set output [exec magic -dnull -noconsole -rcfile $magicrc [file join $folder extract.tcl] < /dev/null 2>@1]
    puts [join [lsearch -all -inline [split $output \n] {magic: *}] \n]

    # Compare areas and perimeters within 1%, source and drain either way round
    set out {}
    foreach {index kind w l} $devices {
        set channel [open [file join $folder device$index.spice] r]
        set lines [lsearch -all -inline -regexp [split [read $channel] \n] "^X.* sky130_fd_pr__${kind}_g5v0d10v5 "]
        close $channel
        set line [lindex $lines 0]
        set extracted [dict create]
        foreach key {ad as pd ps} {
            if {[regexp "\\m$key=(\\S+)" $line -> value]} {
                dict set extracted $key $value
            }
        }
        set ours [::mulcas::kit::diffusion $kind $w]
        puts "  $kind W $w um, L $l um: Magic [lindex [regexp -inline {ad=.*} $line] 0]; netlist [dict map {key value} $ours {format %.4g $value}]"
        if {[llength $lines] != 1 || [dict size $extracted] != 4} {
            lappend out "[llength $lines] devices, [dict keys $extracted]"
            continue
        }
        set verdict 1
        foreach pair {{ad as} {pd ps}} {
            set theirs [lsort -real [lmap key $pair {dict get $extracted $key}]]
            set mine [lsort -real [lmap key $pair {dict get $ours $key}]]
            foreach a $theirs b $mine {
                set verdict [expr {$verdict && [near $b $a 0.01]}]
            }
        }
        lappend out $verdict
    }
    set out
} -result {1 1 1 1}

test shaper_netlist-1.6 {every fet line of both cells carries the diffusion of its kind and width} -body {
    set sizes [committed_sizes]
    set out {}
    foreach cell {block bias} {
        set count 0
        set wrong {}
        dict for {name line} [elements [::mulcas::buffer_shaper::netlist::$cell $sizes specs/buffer_shaper.spec]] {
            if {![regexp {sky130_fd_pr__([np]fet)_g5v0d10v5 w=(\S+)} $line -> kind width]} {
                continue
            }
            incr count
            set diffusion [::mulcas::kit::diffusion $kind $width]
            foreach key {ad as pd ps} {
                if {![regexp "\\m$key=(\\S+)" $line -> value] || ![near $value [dict get $diffusion $key] 1e-6]} {
                    lappend wrong $name/$key
                }
            }
        }
        lappend out $cell $count $wrong
    }
    lappend out [failure {::mulcas::kit::diffusion nmos 1.0}]
} -result {block 5 {} bias 25 {} {no diffusion facts for a fet of kind 'nmos'}}

test shaper_netlist-2.1 {a missing device, a size that is no positive number and a fraction of a unit each stop the writer} -body {
    set out {}
    foreach {name entry cell} {MSF "" block MLP {w abc l 1} block MK2 {w 0 l 8} block RHP {w 0.35 l 130 units 2.5} block
            MP4 {w 2 l -8 m 76} bias QN {device x m 0} bias} {
        lappend out [failure {::mulcas::buffer_shaper::netlist::$cell [sizes_with $name $entry] specs/buffer_shaper.spec}]
    }
    set out
} -result {{the sizes have no MSF} {MLP w is 'abc', not a positive number} {MK2 w is '0', not a positive number} {RHP units is '2.5', not a whole number} {MP4 l is '-8', not a positive number} {QN m is '0', not a positive number}}

test shaper_netlist-2.2 {MD, the sink mirror's copies and cascodes and the NB diodes without their count stop the writer} -body {
    lmap name {MD MP4 MQ4 MNB} {
        set entry [dict remove [dict get [committed_sizes] devices $name] m]
        failure {::mulcas::buffer_shaper::netlist::bias [sizes_with $name $entry] specs/buffer_shaper.spec}
    }
} -result {{the sizes give MD no m} {the sizes give MP4 no m} {the sizes give MQ4 no m} {the sizes give MNB no m}}

test shaper_netlist-3.1 {the bench parameters carry the specification's own sensing-node text and the reference resistor} -body {
    set spec [::mulcas::spec::read [scratch sensor.spec [variant c_sensor "c_sensor 1.5f" buffer_shaper.spec]]]
    set text [::mulcas::buffer_shaper::netlist::parameters [committed_sizes] $spec x.spec]
    lrange [split $text \n] 1 2
} -result {{.param c_sensor=1.5f c_par_in=2.9f} {.param rref_units=2 rref_l=131.565}}

test shaper_netlist-3.2 {settings name the committed views for the default build and the build's own for another} -body {
    list [::mulcas::buffer_shaper::netlist::settings buffer_shaper specs/buffer_shaper.spec] \
        [::mulcas::buffer_shaper::netlist::settings other tests/cases/other.spec] \
        [failure {::mulcas::buffer_shaper::netlist::settings {two words} specs/buffer_shaper.spec}]
} -result {{# Written by mulcas netlist from specs/buffer_shaper.spec; do not edit
[vars]
spec = "specs/buffer_shaper.spec"
block = "cells/buffer_shaper.spice"
bias = "cells/shaper_bias.spice"
lef = "lef/buffer_shaper.lef"
benches = "benches/buffer_shaper"
} {# Written by mulcas netlist from tests/cases/other.spec; do not edit
[vars]
spec = "tests/cases/other.spec"
block = "build/other/buffer_shaper.spice"
bias = "build/other/shaper_bias.spice"
lef = "build/other/buffer_shaper.lef"
benches = "build/other/benches"
} {build name 'two words' holds a character that signoff refuses in a run's name (letters, digits and _ . + - only)}}

test shaper_netlist-4.1 {the default build's netlists and parameters equal the committed ones} -body {
    set out {}
    foreach {committed built} {cells/buffer_shaper.spice build/buffer_shaper/buffer_shaper.spice
            cells/shaper_bias.spice build/buffer_shaper/shaper_bias.spice
            benches/buffer_shaper/buffer_shaper.param build/buffer_shaper/buffer_shaper.param} {
        set texts {}
        foreach path [list $committed $built] {
            set channel [open $path r]
            lappend texts [read $channel]
            close $channel
        }
        lappend out [expr {[lindex $texts 0] eq [lindex $texts 1]}]
    }
    set out
} -result {1 1 1}

test shaper_netlist-4.2 {mulcas netlist writes one deck a bench at each of the nine points, each with both cells} -body {
    set decks [lsort [glob -directory build/buffer_shaper/decks */*.spice]]
    set channel [open build/buffer_shaper/decks/ss_85/bias.spice r]
    set deck [read $channel]
    close $channel
    list [llength $decks] [regexp {\.subckt buffer_shaper } $deck] [regexp {\.subckt shaper_bias } $deck] \
        [regexp {\.temp 85} $deck] [regexp {\.param c_sensor=1f} $deck] [regexp -nocase {\.include\s+\S+\.param} $deck]
} -result {36 1 1 1 1 0}

cleanupTests
