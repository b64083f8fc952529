# Layout generator tests on other array shapes

source [file join [file dirname [file normalize [info script]]] common.tcl]

# Run the generator on a build folder; return its status and output
proc generate {folder} {
    global top
    set magicrc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    set ::env(MULCAS_BUILD) $folder
    set status [catch {exec magic -dnull -noconsole -rcfile $magicrc [file join $top layout column_amp.tcl] < /dev/null 2>@1} output]
    unset ::env(MULCAS_BUILD)
    return [list $status $output]
}

# Draw a variant of the committed sizes and judge it with DRC and LVS only
proc draw_variant {name rows per_row length fingers finger unit_length {rd_units ""}} {
    global top cases
    set folder [file join $top build runs layout_$name]
    file delete -force $folder
    file mkdir [file join $folder build] [file join $folder cells] [file join $folder signoff]
    set sizes [::mulcas::cli::load [file join $top build column_amp sizes.tcl] "size specs/column_amp.spec"]
    dict set sizes rows $rows
    dict set sizes per_row $per_row
    if {$rd_units eq ""} {
        set rd_units [expr {$rows * $per_row}]
    }
    dict set sizes rd_units $rd_units
    dict set sizes rs_units $rows
    dict set sizes unit length $unit_length
    dict set sizes m1 [dict create width [expr {$fingers * $finger}] length $length fingers $fingers finger $finger]
    ::mulcas::cli::save [file join $folder build sizes.tcl] $sizes "layout.test"
    set channel [open [file join $folder cells column_amp.spice] w]
    puts -nonewline $channel [::mulcas::netlist::schematic $sizes specs/column_amp.spec]
    close $channel
    file copy [file join $cases layout_variant.toml] [file join $folder signoff variant.toml]

    lassign [generate [file join $folder build]] status output
    puts [join [lsearch -all -inline [split $output \n] layout:*] \n]
    if {$status != 0} {
        return "generator failed"
    }
    set here [pwd]
    cd $folder
    catch {exec signoff run signoff/variant.toml --only drc,lvs 2>@1} output
    cd $here
    puts $output
    return [lindex [split [string trim $output] \n] end]
}

test layout-1.1 {three rows of eleven, four fingers: RD climbs by stacks} -body {
    draw_variant odd 3 11 2.0 4 20.0 20.0
} -match glob -result {SIGNOFF PARTIAL variant (not signed off): 2 passed;*}

test layout-1.2 {three rows of ten, two fingers: RD climbs by risers} -body {
    draw_variant even 3 10 3.0 2 30.0 15.0
} -match glob -result {SIGNOFF PARTIAL variant (not signed off): 2 passed;*}

test layout-1.3 {one row of nine} -body {
    draw_variant single 1 9 1.5 4 20.0 30.0
} -match glob -result {SIGNOFF PARTIAL variant (not signed off): 2 passed;*}

test layout-1.4 {three rows of eleven with one spare dummy, six fingers at 1 um} -body {
    draw_variant spare 3 11 1.0 6 25.0 20.0 32
} -match glob -result {SIGNOFF PARTIAL variant (not signed off): 2 passed;*}

test layout-2.1 {the generator fails without its sizes} -body {
    set folder [file join $top build runs layout_missing]
    file delete -force $folder
    file mkdir $folder
    lassign [generate $folder] status output
    list $status [regexp {layout: .*sizes.tcl is missing} $output] [file exists [file join $folder column_amp.gds]]
} -result {1 1 0}

cleanupTests
