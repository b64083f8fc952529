# Full run of a second specification

source [file join [file dirname [file normalize [info script]]] common.tcl]
package require sha256

set second [file join tests cases column_amp_2pf.spec]

test make-1.1 {make SPEC= sizes and draws another specification into its own build folder, and leaves both files as they were} -body {
    set paths [list [file join $top specs column_amp.spec] [file join $top $second]]
    set before [lmap path $paths {::sha2::sha256 -hex -file $path}]
    file delete -force [file join $top build column_amp_2pf]

    # Reuse the default build's device fits, which depend only on the supply and the pixel follower
    set first [::mulcas::spec::read [file join $top specs column_amp.spec]]
    set other [::mulcas::spec::read [file join $top $second]]
    foreach key {vdd sf_width sf_length sf_current} {
        if {[dict get $first $key] != [dict get $other $key]} {
            error "$second differs from specs/column_amp.spec in $key, so the device fits cannot be shared"
        }
    }
    file mkdir [file join $top build column_amp_2pf]
    set fits [file join $top build column_amp_2pf device.tcl]
    file copy [file join $top build column_amp device.tcl] $fits
    file mtime $fits [clock seconds]
    puts "make: sizing and drawing $second, with the device fits of build/column_amp"
    exec make -C $top SPEC=$second layout netlist 2>@1
    set after [lmap path $paths {::sha2::sha256 -hex -file $path}]
    set sizes [::mulcas::cli::load [file join $top build column_amp_2pf sizes.tcl] "size $second"]
    list [string equal $before $after] [dict get $sizes specification] [dict get $sizes cl units] \
         [file exists [file join $top build column_amp_2pf column_amp.gds]] \
         [file exists [file join $top build column_amp_2pf column_amp_2pf.spice]]
} -result [list 1 $second 2 1 1]

test make-1.2 {the drawn 2 pF layout passes DRC and LVS against its own schematic} -body {
    set folder [drawn_folder make_2pf]
    file copy [file join $top build column_amp_2pf column_amp.gds] [file join $folder build column_amp.gds]
    file copy [file join $top build column_amp_2pf column_amp_2pf.spice] [file join $folder cells column_amp.spice]
    cd $folder
    catch {exec signoff run signoff/variant.toml --only drc,lvs 2>@1} output
    cd $top
    puts $output
    lindex [split [string trim $output] \n] end
} -match glob -result {SIGNOFF PARTIAL variant (not signed off): 2 passed;*}

test make-1.3 {the drawn 2 pF layout passes the guard-ring rule through make check-guard} -body {
    set status [catch {exec make -s -C $top SPEC=$second check-guard 2>@1} output]
    puts $output
    list $status [lindex [split [string trim $output] \n] end]
} -result {0 {guard ring: PASS}}

cleanupTests
