# Column amplifier steps

namespace eval ::mulcas::column_amp::cli {}

# mulcas characterise SPEC
proc ::mulcas::column_amp::cli::characterise {spec_path options} {
    set paths [::mulcas::cli::paths column_amp $spec_path [dict get $options limits]]
    set spec [::mulcas::spec::read $spec_path]
    set points [::mulcas::corners::read [dict get $paths limits]]

    # Stop on a conflict with the limits before any simulation
    ::mulcas::column_amp::size::conflicts $spec [dict get $paths limits] [::mulcas::corners::rows [dict get $paths limits]]
    set device [::mulcas::device::characterise $spec $points [dict get $paths build]]
    ::mulcas::cli::save [dict get $paths device] $device "mulcas characterise $spec_path"
    puts "characterise: wrote [dict get $paths device]"
}

# mulcas size SPEC, and with --check the built sizes against the committed ones
proc ::mulcas::column_amp::cli::size {spec_path options} {
    set paths [::mulcas::cli::paths column_amp $spec_path [dict get $options limits]]
    if {[dict get $options check]} {
        return [::mulcas::cli::check_sizes $paths $spec_path]
    }
    set limits [dict get $paths limits]
    set spec [::mulcas::spec::read $spec_path]
    set points [::mulcas::corners::read $limits]
    set limit_rows [::mulcas::corners::rows $limits]
    ::mulcas::column_amp::size::conflicts $spec $limits $limit_rows
    set device [::mulcas::cli::load [dict get $paths device] "characterise $spec_path"]

    # Take the build's own wiring, else the default layout's from the same generator
    set wiring ""
    set fallback [file join layout column_amp.wiring]
    if {[file exists [dict get $paths wiring]]} {
        set wiring [::mulcas::column_amp::wiring::read [dict get $paths wiring]]
    } elseif {[file exists $fallback]} {
        puts "size: no [dict get $paths wiring], so the wiring of $fallback stands in"
        set wiring [::mulcas::column_amp::wiring::read $fallback]
    }
    set targets [::mulcas::column_amp::size::targets $limits $limit_rows]
    set sizes [::mulcas::column_amp::size::run $spec $points $device $targets $wiring]
    dict set sizes specification $spec_path
    dict set sizes limits $limits
    ::mulcas::cli::save [dict get $paths sizes] $sizes "mulcas size $spec_path"
    puts "size: wrote [dict get $paths sizes]"
}

# mulcas netlist SPEC: write into build/, and with --update over the committed views
proc ::mulcas::column_amp::cli::netlist {spec_path options} {
    set paths [::mulcas::cli::paths column_amp $spec_path [dict get $options limits]]
    set spec [::mulcas::spec::read $spec_path]
    set sizes [::mulcas::cli::load [dict get $paths sizes] "size $spec_path"]
    set settings [::mulcas::column_amp::netlist::settings [dict get $paths name] $spec_path]
    set views [list \
        [dict get $paths schematic] [::mulcas::column_amp::netlist::schematic $sizes $spec_path] \
        [dict get $paths parameters] [::mulcas::column_amp::netlist::parameters $sizes $spec $spec_path]]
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
    set count [::mulcas::netlist::decks [dict get $paths decks] benches $points [dict get $spec vdd] \
        $parameters $schematic $spec_path]
    puts "  wrote $count decks under [dict get $paths decks]"

    # Settings and bench copies for signoff run signoff/column_amp.toml -D build=NAME
    ::mulcas::netlist::write [dict get $paths settings] $settings
    if {[dict get $paths name] ne "column_amp"} {
        bench_copies [dict get $paths benches] $parameters
    }
}

# Copy the benches beside the build's parameters, under the name they include
proc ::mulcas::column_amp::cli::bench_copies {folder parameters} {
    dict for {name text} [::mulcas::netlist::benches benches] {
        ::mulcas::netlist::write [file join $folder $name] $text
    }
    ::mulcas::netlist::write [file join $folder column_amp.param] $parameters
}

# mulcas measure SPEC: every prediction beside its ngspice value
proc ::mulcas::column_amp::cli::measure {spec_path options} {
    set paths [::mulcas::cli::paths column_amp $spec_path [dict get $options limits]]
    set spec [::mulcas::spec::read $spec_path]
    set points [::mulcas::corners::read [dict get $paths limits]]
    set sizes [::mulcas::cli::load [dict get $paths sizes] "size $spec_path"]
    set device [::mulcas::cli::load [dict get $paths device] "characterise $spec_path"]
    file delete -force [dict get $paths measure]

    # Leave the wiring out of the predictions, because the schematic holds none
    set table [file join [dict get $paths build] measure.txt]
    file delete $table
    lassign [::mulcas::column_amp::measure::run $spec $points $sizes $device [dict create out 0.0 in 0.0] \
        [dict get $paths decks] [dict get $paths measure]] lines faults
    ::mulcas::measure::finish $lines $faults $table $spec_path
}

# mulcas views SPEC: model and datasheet of the sign-off run, --update or --check against the committed ones
proc ::mulcas::column_amp::cli::views {spec_path options} {
    set paths [::mulcas::cli::paths column_amp $spec_path [dict get $options limits]]
    set name [dict get $paths name]
    set spec [::mulcas::spec::read $spec_path]
    set points [::mulcas::corners::read [dict get $paths limits]]
    set sizes [::mulcas::cli::load [dict get $paths sizes] "size $spec_path"]
    set values [::mulcas::results::values [dict get $paths values]]
    set folder [dict get $paths views]
    set inputs [::mulcas::column_amp::datasheet::inputs $name [dict get $paths limits]]
    set datasheet [file join doc column_amp_datasheet.md]

    # Compare the committed views with the sign-off run, and write nothing
    if {[dict get $options check]} {
        set differences [::mulcas::datasheet::check [list ::mulcas::column_amp::datasheet::regenerate $inputs] $datasheet]
        set model [dict get $paths model]
        set fits [::mulcas::column_amp::vamodel::fits $values $sizes $spec $points]
        lassign [::mulcas::column_amp::vamodel::texts $fits [dict get $paths values]] model_text library_text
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
    set fits [::mulcas::column_amp::vamodel::fits $values $sizes $spec $points]
    set model [file join $folder [file tail [dict get $paths model]]]
    ::mulcas::column_amp::vamodel::write $model $fits [dict get $paths values]

    # Datasheet and its pictures
    ::mulcas::column_amp::datasheet::views $inputs $spec_path $folder [file join $folder work]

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
proc ::mulcas::column_amp::cli::model {spec_path options} {
    set paths [::mulcas::cli::paths column_amp $spec_path [dict get $options limits]]
    set spec [::mulcas::spec::read $spec_path]
    set points [::mulcas::corners::read [dict get $paths limits]]
    set model [dict get $paths model]
    set osdi [file join [dict get $paths views] [file rootname [file tail $model]].osdi]
    ::mulcas::column_amp::vamodel::compile $model $osdi
    set channel [open [dict get $paths parameters] r]
    set parameters [read $channel]
    close $channel
    lassign [::mulcas::column_amp::vamodel::run $spec $points [file rootname $model].lib $osdi [dict get $paths extracted] \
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
proc ::mulcas::column_amp::cli::wiring {spec_path options} {
    set paths [::mulcas::cli::paths column_amp $spec_path [dict get $options limits]]
    set parts [::mulcas::column_amp::wiring::extracted [dict get $paths extracted] OUT]
    ::mulcas::netlist::write [dict get $paths wiring] \
        [::mulcas::column_amp::wiring::format_parts $parts "mulcas wiring $spec_path" [dict get $paths extracted]]
}

# mulcas sweep FOLDER: size, draw and sign off every specification in it, into doc/sweep.md
proc ::mulcas::column_amp::cli::sweep {folder options} {
    set limits [::mulcas::cli::limits column_amp [dict get $options limits]]
    ::mulcas::column_amp::sweep::run $folder $limits [file join doc sweep.md]
}

# mulcas all SPEC
proc ::mulcas::column_amp::cli::all {spec_path options} {
    characterise $spec_path $options
    size $spec_path $options
    netlist $spec_path $options
}

