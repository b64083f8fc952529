# Layout generator tests on other geometries

source [file join [file dirname [file normalize [info script]]] common.tcl]

set magicrc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
set generator [file join $top layout column_amp.tcl]

# Run the generator on a build folder; return its status and output
proc generate {folder} {
    global magicrc generator
    set ::env(MULCAS_BUILD) $folder
    set status [catch {exec magic -dnull -noconsole -rcfile $magicrc $generator < /dev/null 2>@1} output]
    unset ::env(MULCAS_BUILD)
    return [list $status $output]
}

# Sizes that the generator and the schematic read, from a case file
proc case_sizes {path} {
    set case [::mulcas::cli::load $path "layout case"]
    set m1 [dict get $case m1]
    dict set m1 width [expr {[dict get $m1 fingers] * [dict get $m1 finger]}]
    return [dict create m1 $m1 unit [dict create width 0.69 length [dict get $case unit_length]] \
        rd_units [dict get $case rd_units] rs_units [dict get $case rows] \
        rows [dict get $case rows] per_row [dict get $case per_row] \
        cl [dict get $case cl] cell_width [dict get $case cell_width]]
}

# Fresh run folder with its sizes, schematic and sign-off configuration
proc prepare {name sizes} {
    set folder [drawn_folder layout_$name]
    ::mulcas::cli::save [file join $folder build sizes.tcl] $sizes "layout.test"
    set channel [open [file join $folder cells column_amp.spice] w]
    puts -nonewline $channel [::mulcas::column_amp::netlist::schematic $sizes specs/column_amp.spec]
    close $channel
    return $folder
}

# Draw a case and judge it with DRC and LVS, in the background
proc launch {name} {
    global folder_of output_of magicrc generator running
    set script {cd "$1" && MULCAS_BUILD="$1/build" magic -dnull -noconsole -rcfile "$2" "$3" < /dev/null &&
        signoff run signoff/variant.toml --only drc,lvs}
    set channel [open |[list sh -c $script sh $folder_of($name) $magicrc $generator 2>@1] r]
    set output_of($name) ""
    fconfigure $channel -blocking 0
    fileevent $channel readable [list collect $name $channel]
    incr running
}

# Gather a run's output, and report it and start the next when it ends
proc collect {name channel} {
    global output_of verdict_of waiting running finished total
    append output_of($name) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    catch {close $channel}
    set lines [split [string trim $output_of($name)] \n]
    set verdict [lindex $lines end]
    if {![string match SIGNOFF* $verdict]} {
        set verdict "generator failed: [lindex [lsearch -all -inline $lines layout:*] end]"
    }
    set verdict_of($name) $verdict
    set checks [lmap line [lsearch -all -inline -regexp $lines {^\S+\s+(drc|lvs)\s}] {
        join [lrange [regexp -all -inline {\S+} $line] 0 1]
    }]
    set cell [lindex [lsearch -all -inline $lines {layout: cell *}] end]
    incr finished
    incr running -1
    puts "layout: $name done ($finished of $total): [join $checks {, }]; [string range $cell 8 end]"
    if {![string match "SIGNOFF PARTIAL*" $verdict]} {
        puts $output_of($name)
    }
    if {[llength $waiting] > 0} {
        set waiting [lassign $waiting next]
        launch $next
    } elseif {$running == 0} {
        set ::all_done 1
    }
}

# Draw every case, four at a time
set names {}
foreach path [lsort [glob [file join $cases layout_*.tcl]]] {
    set name [string range [file rootname [file tail $path]] 7 end]
    lappend names $name
    set channel [open $path r]
    set title_of($name) [string trim [string range [gets $channel] 1 end]]
    close $channel
    set folder_of($name) [prepare $name [case_sizes $path]]
}
set total [llength $names]
set finished 0
set running 0
set waiting [lassign $names first second third fourth]
puts "layout: drawing $total cases, four at a time"
foreach name [list $first $second $third $fourth] {
    if {$name ne ""} {
        launch $name
    }
}
vwait all_done

# One test a case
set index 0
foreach name $names {
    incr index
    test layout-1.$index "$name: $title_of($name)" -body {
        set verdict_of($name)
    } -match glob -result {SIGNOFF PARTIAL variant (not signed off): 2 passed;*}
}

test layout-1.[incr index] {every drawn case passes the guard-ring rule} -body {
    lmap name $names {
        set status [catch {exec $::env(PYTHON_EXE) [file join $top layout guard_ring.py] \
            [file join $folder_of($name) build column_amp.gds] 2>@1} output]
        puts "layout: $name: [lindex [split $output \n] end]"
        set status
    }
} -result [lrepeat [llength $names] 0]

# Draw a case whose sizes are spoilt by one change
proc spoilt {name key value} {
    global top cases run_root
    set sizes [case_sizes [file join $cases layout_one_rs.tcl]]
    if {$value eq "-"} {
        dict unset sizes $key
    } else {
        dict set sizes $key $value
    }
    set folder [file join $run_root layout_$name]
    file delete -force $folder
    ::mulcas::cli::save [file join $folder sizes.tcl] $sizes "layout.test"
    lassign [generate $folder] status output
    return [list $status $output [file exists [file join $folder column_amp.gds]]]
}

test layout-2.1 {the generator fails without its sizes} -body {
    set folder [file join $run_root layout_missing]
    file delete -force $folder
    file mkdir $folder
    lassign [generate $folder] status output
    list $status [regexp {layout: .*sizes.tcl is missing} $output] [file exists [file join $folder column_amp.gds]]
} -result {1 1 0}

test layout-2.2 {the generator fails on sizes without a cell width} -body {
    lassign [spoilt no_width cell_width -] status output drawn
    list $status [regexp {layout: .*gives no cell width} $output] $drawn
} -result {1 1 0}

test layout-2.3 {the generator fails on a garbled load} -body {
    lassign [spoilt garbled_load cl {width 17.6 length 28.02 units}] status output drawn
    list $status [regexp {layout: cl .* is not a width and length} $output] $drawn
} -result {1 1 0}

test layout-2.4 {the generator fails on a MIM side beyond the kit's 30 um} -body {
    lassign [spoilt long_load cl {width 17.6 length 56.04 units 1}] status output drawn
    list $status [regexp {layout: cl .* is not a width and length} $output] $drawn
} -result {1 1 0}

cleanupTests
