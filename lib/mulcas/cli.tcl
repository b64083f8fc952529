# Command-line steps

namespace eval ::mulcas::cli {
    variable home [file dirname [file dirname [file dirname [file normalize [info script]]]]]
}

# Build folder and views of a specification, with the locked limits unless another file is named
proc ::mulcas::cli::paths {spec_path {limits ""}} {
    variable home
    set name [file rootname [file tail $spec_path]]
    if {$limits eq "" && [file normalize [pwd]] eq $home} {
        set limits [file join signoff column_amp.limits.toml]
    } elseif {$limits eq ""} {
        set limits [file join $home signoff column_amp.limits.toml]
    }
    return [dict create name $name \
        build [file join build $name] \
        limits $limits \
        device [file join build $name device.tcl] \
        sizes [file join build $name sizes.tcl] \
        schematic [file join cells $name.spice] \
        parameters [file join benches $name.param] \
        wiring [file join layout $name.wiring] \
        decks [file join build $name decks] \
        settings [file join build $name signoff.toml] \
        benches [file join build $name benches] \
        measure [file join build $name measure] \
        extracted [file join build signoff $name netlists column_amp.spice] \
        values [file join build signoff $name spec values.csv] \
        report [file join build signoff $name report.json] \
        views [file join build $name views] \
        model [file join models $name.va]]
}

# Save a dict with a generator line
proc ::mulcas::cli::save {path data generator} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel "# Written by $generator"
    puts $channel $data
    close $channel
}

# Load a dict saved by save
proc ::mulcas::cli::load {path what} {
    if {![file readable $path]} {
        return -code error -errorcode {MULCAS CLI} "$path is missing: run 'mulcas $what' first"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set body [string trim [join [lsearch -all -inline -not -regexp [split $text \n] {^#}] \n]]
    if {[catch {dict size $body}]} {
        return -code error -errorcode {MULCAS CLI} "$path is not a saved result"
    }
    return $body
}

# Give a fresh build the default build's device fits, which depend only on the supply and the pixel follower
proc ::mulcas::cli::borrow_fits {spec_path} {
    set paths [paths $spec_path]
    set spec [::mulcas::spec::read $spec_path]
    set base [::mulcas::spec::read [file join specs column_amp.spec]]
    foreach key {vdd sf_width sf_length sf_current} {
        if {[dict get $spec $key] != [dict get $base $key]} {
            return -code error -errorcode {MULCAS CLI} \
                "$spec_path differs from specs/column_amp.spec in $key, so the device fits cannot be shared"
        }
    }
    set source [paths [file join specs column_amp.spec]]
    file delete -force [dict get $paths build]
    file mkdir [dict get $paths build]
    file copy [dict get $source device] [dict get $paths device]

    # Date the copy now, so make takes it as newer than the specification
    file mtime [dict get $paths device] [clock seconds]
    return [dict get $paths device]
}

# mulcas characterise SPEC
proc ::mulcas::cli::characterise {spec_path options} {
    set paths [paths $spec_path [dict get $options limits]]
    set spec [::mulcas::spec::read $spec_path]
    set points [::mulcas::corners::read [dict get $paths limits]]

    # Stop on a conflict with the limits before any simulation
    ::mulcas::size::conflicts $spec [dict get $paths limits] [::mulcas::corners::rows [dict get $paths limits]]
    set device [::mulcas::device::characterise $spec $points [dict get $paths build]]
    save [dict get $paths device] $device "mulcas characterise $spec_path"
    puts "characterise: wrote [dict get $paths device]"
}

# mulcas size SPEC
proc ::mulcas::cli::size {spec_path options} {
    set paths [paths $spec_path [dict get $options limits]]
    set limits [dict get $paths limits]
    set spec [::mulcas::spec::read $spec_path]
    set points [::mulcas::corners::read $limits]
    set rows [::mulcas::corners::rows $limits]
    ::mulcas::size::conflicts $spec $limits $rows
    set device [load [dict get $paths device] "characterise $spec_path"]
    # Take the build's own extracted wiring, else the default layout's, which the same generator draws
    set wiring ""
    set fallback [file join layout column_amp.wiring]
    if {[file exists [dict get $paths wiring]]} {
        set wiring [::mulcas::wiring::read [dict get $paths wiring]]
    } elseif {[file exists $fallback]} {
        puts "size: no [dict get $paths wiring], so the wiring of $fallback stands in"
        set wiring [::mulcas::wiring::read $fallback]
    }
    set targets [::mulcas::size::targets $limits $rows]
    set sizes [::mulcas::size::run $spec $points $device $targets $wiring]
    dict set sizes specification $spec_path
    dict set sizes limits $limits
    save [dict get $paths sizes] $sizes "mulcas size $spec_path"
    puts "size: wrote [dict get $paths sizes]"
}

# mulcas netlist SPEC: write into build/, and with --update over the committed views
proc ::mulcas::cli::netlist {spec_path options} {
    set paths [paths $spec_path [dict get $options limits]]
    set spec [::mulcas::spec::read $spec_path]
    set sizes [load [dict get $paths sizes] "size $spec_path"]
    set settings [::mulcas::netlist::settings [dict get $paths name] $spec_path]
    set views [list \
        [dict get $paths schematic] [::mulcas::netlist::schematic $sizes $spec_path] \
        [dict get $paths parameters] [::mulcas::netlist::parameters $sizes $spec $spec_path]]
    puts "netlist:"
    foreach {committed text} $views {
        ::mulcas::netlist::write [file join [dict get $paths build] [file tail $committed]] $text
        if {[dict get $options update]} {
            ::mulcas::netlist::write $committed $text
        }
    }

    # One standalone deck a bench at every corner and temperature
    lassign $views - schematic - parameters
    set points [::mulcas::corners::read [dict get $paths limits]]
    set count 0
    foreach bench [lsort [glob -directory benches *.spice]] {
        set channel [open $bench r]
        set text [read $channel]
        close $channel
        foreach point $points {
            set path [file join [dict get $paths decks] [dict get $point point] [file tail $bench]]
            file mkdir [file dirname $path]
            set channel [open $path w]
            puts -nonewline $channel [::mulcas::netlist::deck $point [dict get $spec vdd] $text $parameters $schematic $spec_path]
            close $channel
            incr count
        }
    }
    puts "  wrote $count decks under [dict get $paths decks]"

    # Settings and bench copies for signoff run signoff/column_amp.toml -D build=NAME
    ::mulcas::netlist::write [dict get $paths settings] $settings
    if {[dict get $paths name] ne "column_amp"} {
        bench_copies [dict get $paths benches] $parameters
    }
}

# Copy the benches into a build of its own, beside its parameters under the name that they include
proc ::mulcas::cli::bench_copies {folder parameters} {
    foreach bench [lsort [glob -directory benches *.spice]] {
        set channel [open $bench r]
        set text [read $channel]
        close $channel
        ::mulcas::netlist::write [file join $folder [file tail $bench]] $text
    }
    ::mulcas::netlist::write [file join $folder column_amp.param] $parameters
}

# mulcas measure SPEC: every prediction beside its ngspice value
proc ::mulcas::cli::measure {spec_path options} {
    set paths [paths $spec_path [dict get $options limits]]
    set spec [::mulcas::spec::read $spec_path]
    set points [::mulcas::corners::read [dict get $paths limits]]
    set sizes [load [dict get $paths sizes] "size $spec_path"]
    set device [load [dict get $paths device] "characterise $spec_path"]
    file delete -force [dict get $paths measure]

    # Leave the wiring out of the predictions, because the schematic holds none
    set table [file join [dict get $paths build] measure.txt]
    file delete $table
    lassign [::mulcas::measure::run $spec $points $sizes $device [dict create out 0.0 in 0.0] \
        [dict get $paths decks] [dict get $paths measure]] lines faults
    foreach fault $faults {
        puts "measure: fail: $fault"
    }
    if {[llength $faults] > 0} {
        return -code error -errorcode {MULCAS MEASURE} "[llength $faults] disagreement(s) between the equations and ngspice"
    }

    # Keep the table of a run that passed
    lappend lines "measure: every prediction within its window"
    ::mulcas::netlist::write $table "# Written by mulcas measure $spec_path\n[join $lines \n]\n"
    puts [lindex $lines end]
}

# mulcas views SPEC: the Verilog-A model and the datasheet from the sign-off run, with --update over
# the committed views, or with --check against them
proc ::mulcas::cli::views {spec_path options} {
    set paths [paths $spec_path [dict get $options limits]]
    set name [dict get $paths name]
    set spec [::mulcas::spec::read $spec_path]
    set points [::mulcas::corners::read [dict get $paths limits]]
    set sizes [load [dict get $paths sizes] "size $spec_path"]
    set values [::mulcas::results::values [dict get $paths values]]
    set folder [dict get $paths views]
    set inputs [::mulcas::datasheet::inputs $name [dict get $paths limits]]
    set datasheet [file join doc column_amp_datasheet.md]

    # Compare the committed views with the sign-off run, and write nothing
    if {[dict get $options check]} {
        set differences [::mulcas::datasheet::check $inputs $datasheet]
        set model [dict get $paths model]
        set fits [::mulcas::vamodel::fits $values $sizes $spec $points]
        lassign [::mulcas::vamodel::texts $fits [dict get $paths values]] model_text library_text
        foreach {path text} [list $model $model_text [file rootname $model].lib $library_text] {
            if {![file readable $path]} {
                lappend differences [list $path "(no file)" ""]
                continue
            }
            set channel [open $path r]
            set committed [read $channel]
            close $channel
            if {$committed ne $text} {
                puts "views: $path differs from the model of the sign-off run"
                lappend differences [list $path committed regenerated]
            } else {
                puts "views: $path matches the sign-off run"
            }
        }
        if {[llength $differences] > 0} {
            return -code error -errorcode {MULCAS VIEWS} \
                "[llength $differences] difference(s) between the committed views and the sign-off run: run make datasheet"
        }
        return
    }

    # Verilog-A model and its parameters at every point
    set fits [::mulcas::vamodel::fits $values $sizes $spec $points]
    set model [file join $folder [file tail [dict get $paths model]]]
    ::mulcas::vamodel::write $model $fits [dict get $paths values]

    # Datasheet and its pictures
    ::mulcas::datasheet::views $inputs $spec_path $folder [file join $folder work]

    # Copy them over the committed views
    if {[dict get $options update]} {
        file mkdir models doc
        foreach built [list $model [file rootname $model].lib] {
            file copy -force $built [file join models [file tail $built]]
            puts "views: copied $built to models"
        }
        foreach built [glob [file join $folder column_amp_*.png] [file join $folder column_amp_datasheet.md]] {
            file copy -force $built doc
            puts "views: copied $built to doc"
        }
    }
}

# mulcas model SPEC: the committed Verilog-A model against the extracted netlist
proc ::mulcas::cli::model {spec_path options} {
    set paths [paths $spec_path [dict get $options limits]]
    set spec [::mulcas::spec::read $spec_path]
    set points [::mulcas::corners::read [dict get $paths limits]]
    set model [dict get $paths model]
    set osdi [file join [dict get $paths views] [file rootname [file tail $model]].osdi]
    ::mulcas::vamodel::compile $model $osdi
    set channel [open [dict get $paths parameters] r]
    set parameters [read $channel]
    close $channel
    lassign [::mulcas::vamodel::run $spec $points [file rootname $model].lib $osdi [dict get $paths extracted] \
        $parameters $spec_path [file join [dict get $paths views] runs]] lines faults
    foreach fault $faults {
        puts "views: fail: $fault"
    }
    if {[llength $faults] > 0} {
        return -code error -errorcode {MULCAS VAMODEL} "[llength $faults] figure(s) of the model beyond the window"
    }
    puts "views: the model holds every figure within its window"
}

# mulcas wiring SPEC: keep the extracted capacitance on OUT for the next sizing
proc ::mulcas::cli::wiring {spec_path options} {
    set paths [paths $spec_path [dict get $options limits]]
    set parts [::mulcas::wiring::extracted [dict get $paths extracted] OUT]
    ::mulcas::netlist::write [dict get $paths wiring] \
        [::mulcas::wiring::format_parts $parts "mulcas wiring $spec_path" [dict get $paths extracted]]
}

# mulcas sweep FOLDER: size, draw and sign off every specification in it, into doc/sweep.md
proc ::mulcas::cli::sweep {folder options} {
    set limits [dict get [paths [file join $folder none.spec] [dict get $options limits]] limits]
    ::mulcas::sweep::run $folder $limits [file join doc sweep.md]
}

# mulcas all SPEC
proc ::mulcas::cli::all {spec_path options} {
    characterise $spec_path $options
    size $spec_path $options
    netlist $spec_path $options
}

# Dispatch one command
proc ::mulcas::cli::main {arguments} {
    set usage "usage: mulcas characterise|size|netlist|measure|views|model|wiring|all SPEC | sweep FOLDER \[--limits FILE\] \[--update | --check\]"
    set options [dict create limits "" update 0 check 0]
    set words {}
    for {set index 0} {$index < [llength $arguments]} {incr index} {
        set word [lindex $arguments $index]
        switch -- $word {
            --limits {
                incr index
                if {$index >= [llength $arguments]} {
                    puts stderr $usage
                    return 2
                }
                dict set options limits [lindex $arguments $index]
            }
            --update {
                dict set options update 1
            }
            --check {
                dict set options check 1
            }
            default {
                lappend words $word
            }
        }
    }
    lassign $words command spec_path
    if {[llength $words] != 2 || $command ni {characterise size netlist measure views model wiring all sweep}
        || ([dict get $options update] && $command ni {netlist views})
        || ([dict get $options check] && ($command ne "views" || [dict get $options update]))} {
        puts stderr $usage
        return 2
    }
    if {[catch {$command $spec_path $options} message]} {
        puts stderr "mulcas $command: $message"
        return 1
    }
    return 0
}
