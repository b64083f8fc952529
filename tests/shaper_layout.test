# Buffer-shaper layout generator tests

source [file join [file dirname [file normalize [info script]]] common.tcl]

set magicrc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
set generator [file join $top layout buffer_shaper.tcl]
set committed [::mulcas::cli::load [file join $top cells buffer_shaper.sizes.tcl] "size specs/buffer_shaper.spec"]

# Run the generator on a build folder; return its status and its layout lines
proc generate {folder} {
    global magicrc generator
    set ::env(MULCAS_BUILD) $folder
    set status [catch {exec magic -dnull -noconsole -rcfile $magicrc $generator < /dev/null 2>@1} output]
    unset ::env(MULCAS_BUILD)
    return [list $status [lsearch -all -inline [split $output \n] {layout: *}]]
}

# Draw the committed sizes with some keys changed, where "-" removes a key
proc draw {name changes} {
    global committed run_root
    set sizes $committed
    foreach {key value} $changes {
        if {$value eq "-"} {
            dict unset sizes {*}$key
        } else {
            dict set sizes {*}$key $value
        }
    }
    set folder [file join $run_root $name]
    file delete -force $folder
    ::mulcas::cli::save [file join $folder sizes.tcl] $sizes "shaper_layout.test"
    lassign [generate $folder] status lines
    puts "shaper layout: $name exits $status: [lindex $lines end]"
    return [list $status $lines [file exists [file join $folder buffer_shaper.gds]] $folder]
}

# Draw spoilt sizes; return the status, the last line with the folder taken out, and whether a GDS was written
proc stopped {name changes} {
    lassign [draw $name $changes] status lines drawn
    return [list $status [regsub {^layout: .*/sizes.tcl } [lindex $lines end] {SIZES }] $drawn]
}

# Devices of a drawn cell as Magic extracts them: kind, then its sizes
proc extracted {folder} {
    global magicrc
    set script [file join $folder extract.tcl]
    set channel [open $script w]
    puts $channel "load buffer_shaper\nextract all\next2spice lvs\next2spice hierarchy off\next2spice\nquit -noprompt"
    close $channel
    set previous [pwd]
    cd $folder
    set status [catch {exec magic -dnull -noconsole -rcfile $magicrc $script < /dev/null 2>@1} output]
    cd $previous
    if {$status} {
        error "extraction failed: [lindex [split $output \n] end]"
    }
    set channel [open [file join $folder buffer_shaper.spice] r]
    set text [read $channel]
    close $channel
    set devices {}
    foreach line [split $text \n] {
        if {![regexp {^X\S+ .*(sky130_fd_pr__\S+)(.*)$} $line -> kind values]} {
            continue
        }
        set sizes {}
        foreach key {w l} {
            if {[regexp "\\m$key=(\[0-9.e+-\]+)" $values -> value]} {
                lappend sizes [format %.2f $value]
            }
        }
        lappend devices [list [string range $kind 14 end] {*}$sizes]
    }
    return [lsort $devices]
}

# Devices that sizes ask for, each as kind and sizes in um, as Magic reports them
proc expected {sizes} {
    set devices [dict get $sizes devices]
    set list {}
    foreach name {CHP CLP} {
        set side [dict get $devices $name side]
        lappend list [list cap_mim_m3_1 $side $side]
    }
    foreach name {MSF MK1 MLP MK2} {
        lappend list [list nfet_g5v0d10v5 [dict get $devices $name w] [dict get $devices $name l]]
    }
    lappend list [list pfet_g5v0d10v5 [dict get $devices MR w] [dict get $devices MR l]]
    for {set unit 0} {$unit < [dict get $devices RHP units] + 2} {incr unit} {
        lappend list [list res_xhigh_po_0p35 [dict get $devices RHP l]]
    }
    return $list
}

# Whether two lists of devices agree within 0.01 um, in any order
proc agree {drawn wanted} {
    set sorted {}
    foreach list [list $drawn $wanted] {
        lappend sorted [lsort [lmap device $list {
            join [lmap value $device {expr {[string is double -strict $value] ? [format %.1f $value] : $value}}]
        }]]
    }
    if {[llength $drawn] != [llength $wanted] || [lindex $sorted 0] ne [lindex $sorted 1]} {
        puts "shaper layout: drawn [lsort $drawn]"
        puts "shaper layout: asked [lsort $wanted]"
        return 0
    }
    foreach one [lsort -index 0 [lsort $drawn]] other [lsort -index 0 [lsort $wanted]] {
        foreach a [lrange $one 1 end] b [lrange $other 1 end] {
            if {abs($a - $b) > 0.01} {
                return 0
            }
        }
    }
    return 1
}

test shaper_layout-1.1 {the committed sizes are drawn, and the drawing gives each device its size} -body {
    lassign [draw committed {}] status lines drawn folder
    list $status $drawn [agree [extracted $folder] [expected $committed]]
} -result {0 1 1}

test shaper_layout-1.2 {the drawing reports one finger a device, the units with their dummies and the IN route the floorplan gives} -body {
    lassign [draw report {}] status lines
    set devices [dict get $committed devices]
    set route [::mulcas::buffer_shaper::floorplan::in_route [dict get $devices MSF l] [dict get $devices MR w]]
    set fingers [lmap name {MLP MK2 MK1 MSF} {
        expr {[lsearch -inline $lines [format "layout: %s 1 x %.2f um / %.2f um" $name \
            [dict get $devices $name w] [dict get $devices $name l]]] ne ""}
    }]
    list {*}$fingers [expr {[lsearch -inline $lines [format "layout: MR 1 x %.2f um / %.2f um in its n-well" \
            [dict get $devices MR w] [dict get $devices MR l]]] ne ""}] \
        [expr {[lsearch -inline $lines "layout: RHP [dict get $devices RHP units] units and 2 dummies, every body 0.350 x *"] ne ""}] \
        [expr {[lsearch -inline $lines [format "layout: IN route %.2f um *" $route]] ne ""}]
} -result {1 1 1 1 1 1 1}

test shaper_layout-1.3 {an even unit count ends the string at the left and is drawn with other lengths and MiM sides} -body {
    set changes {{devices RHP units} 4 {devices MSF l} 2.0 {devices MR l} 3.0 {devices CHP side} 12.0 {devices CLP side} 20.0}
    lassign [draw even $changes] status lines drawn folder
    set sizes $committed
    foreach {key value} $changes {
        dict set sizes {*}$key $value
    }
    list $status [lsearch -inline $lines {layout: RHP in series *}] [agree [extracted $folder] [expected $sizes]]
} -result {0 {layout: RHP in series from HP at the left to VDD at the left} 1}

test shaper_layout-1.4 {the committed sizes and the even unit count pass DRC and LVS against their schematics} -body {
    lmap name {committed even} {
        set folder [file join $run_root $name]
        set sizes [::mulcas::cli::load [file join $folder sizes.tcl] "shaper_layout.test"]
        set project [file join $run_root ${name}_signoff]
        file delete -force $project
        file mkdir [file join $project build] [file join $project cells] [file join $project signoff]
        file copy [file join $cases shaper_layout_variant.toml] [file join $project signoff variant.toml]
        file copy [file join $folder buffer_shaper.gds] [file join $project build buffer_shaper.gds]
        set channel [open [file join $project cells buffer_shaper.spice] w]
        puts -nonewline $channel [::mulcas::buffer_shaper::netlist::block $sizes specs/buffer_shaper.spec]
        close $channel
        catch {exec sh -c {cd "$1" && signoff run signoff/variant.toml --only drc,lvs} sh $project 2>@1} output
        set verdict [lindex [split [string trim $output] \n] end]
        puts "shaper layout: $name: $verdict"
        set verdict
    }
} -result [lrepeat 2 {SIGNOFF PARTIAL variant (not signed off): 2 passed; not run: lock, pex, lef, spec, rebuilt, goals, faults}]

test shaper_layout-1.5 {the labelled picture is drawn from the block's GDS, and a GDS of another cell or none fails} -body {
    set folder [file join $run_root committed]
    set script [file join $top layout render_shaper.py]
    set out {}
    foreach {name gds} [list block [file join $folder buffer_shaper.gds] \
            other [file join $top build column_amp column_amp.gds] none [file join $folder none.gds]] {
        set png [file join $run_root $name.png]
        set status [catch {exec $::env(PYTHON_EXE) $script $gds $png 2>@1} output]
        set last [lindex [split [string trim $output] \n] end]
        puts "shaper layout: picture of $name: $last"
        lappend out [list $status [file exists $png]]
    }
    set out
} -result {{0 1} {1 0} {1 0}}

test shaper_layout-2.1 {the kit's least sizes are drawn} -body {
    lmap {name changes} {
        least_gate {{devices MSF l} 0.5 {devices MSF w} 0.42}
        least_reset {{devices MR l} 0.5 {devices MR w} 0.42}
        least_unit {{devices RHP l} 0.5 {devices RHP units} 1}
        least_mims {{devices CHP side} 2.0 {devices CLP side} 2.0}
        most_mims {{devices CHP side} 30.0 {devices CLP side} 30.0}
    } {
        lassign [draw $name $changes] status lines drawn
        list $status $drawn
    }
} -result [lrepeat 5 {0 1}]

test shaper_layout-2.2 {a size just past the kit's least or the MiM's largest fails, naming it} -body {
    lmap {name key value} {
        short_gate {devices MSF l} 0.495
        narrow_sink {devices MK1 w} 0.415
        short_reset {devices MR l} 0.495
        narrow_reset {devices MR w} 0.415
        short_unit {devices RHP l} 0.495
        no_unit {devices RHP units} 0
        half_unit {devices RHP units} 2.5
        wide_unit {devices RHP w} 0.69
        thin_chp {devices CHP side} 1.995
        wide_clp {devices CLP side} 30.005
        two_clp {devices CLP m} 2
    } {
        stopped $name [list $key $value]
    }
} -result {{1 {layout: MSF length 0.495 um is under the kit's 0.50 um} 0} {1 {layout: MK1 width 0.415 um is under the kit's 0.42 um} 0} {1 {layout: MR length 0.495 um is under the kit's 0.50 um} 0} {1 {layout: MR width 0.415 um is under the kit's 0.42 um} 0} {1 {layout: RHP unit length 0.495 um is under the kit's 0.50 um} 0} {1 {layout: RHP unit count 0 is not a whole number of at least 1} 0} {1 {layout: RHP unit count 2.5 is not a whole number of at least 1} 0} {1 {layout: RHP width 0.69 um is not the 0.35 um of res_xhigh_po_0p35} 0} {1 {layout: CHP side 1.995 um is outside the kit's 2.0 to 30.0 um} 0} {1 {layout: CLP side 30.005 um is outside the kit's 2.0 to 30.0 um} 0} {1 {layout: CLP count 2 is not 1, the one MiM that the cell draws} 0}}

test shaper_layout-3.1 {a missing, garbled or incomplete sizes file fails, naming what is wrong} -body {
    set missing [file join $run_root missing]
    file delete -force $missing
    file mkdir $missing
    lassign [generate $missing] status lines
    set first [list $status [regsub {^layout: .*/sizes.tcl } [lindex $lines end] {SIZES }] \
        [file exists [file join $missing buffer_shaper.gds]]]
    set garbled [file join $run_root garbled]
    file delete -force $garbled
    file mkdir $garbled
    set channel [open [file join $garbled sizes.tcl] w]
    puts $channel "# Written by hand\ndevices MSF w"
    close $channel
    lassign [generate $garbled] status lines
    set second [list $status [regsub {^layout: .*/sizes.tcl } [lindex $lines end] {SIZES }]]
    concat [list $first $second] [lmap {name key value} {
        no_devices devices -
        no_width {devices MSF w} -
        word_length {devices MLP l} long
        no_units {devices RHP units} -
    } {
        stopped $name [list $key $value]
    }]
} -result {{1 {SIZES is missing: run 'mulcas size SPEC' first} 0} {1 {SIZES is not a saved result}} {1 {SIZES gives no devices} 0} {1 {SIZES gives no MSF w} 0} {1 {SIZES gives no MLP l} 0} {1 {SIZES gives no RHP units} 0}}

cleanupTests
