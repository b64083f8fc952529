# Buffer-shaper steps

namespace eval ::mulcas::buffer_shaper::cli {}

# The project's own rows beside the locked limits
proc ::mulcas::buffer_shaper::cli::own_rows {} {
    return [file join [file dirname [::mulcas::cli::limits buffer_shaper]] buffer_shaper.rows.toml]
}

# Corners of the limits at the temperatures of the own current row
proc ::mulcas::buffer_shaper::cli::points {limits} {
    return [::mulcas::corners::read $limits current_corners [own_rows]]
}

# mulcas characterise SPEC
proc ::mulcas::buffer_shaper::cli::characterise {spec_path options} {
    set paths [::mulcas::cli::paths buffer_shaper $spec_path [dict get $options limits]]
    set limits [dict get $paths limits]
    set spec [::mulcas::spec::read $spec_path]
    set points [points $limits]

    # Stop on a conflict with the limits before any simulation
    ::mulcas::buffer_shaper::size::conflicts $spec $limits [::mulcas::corners::rows $limits]
    set plan [::mulcas::buffer_shaper::size::plan $spec]
    set tables [::mulcas::tables::characterise $plan $points [dict get $paths build] [dict get $spec vdd]]
    ::mulcas::cli::save [dict get $paths device] [dict create plan $plan tables $tables] \
        "mulcas characterise $spec_path"
    puts "characterise: wrote [dict get $paths device]"
}

# mulcas size SPEC, and with --check the built sizes against the committed ones
proc ::mulcas::buffer_shaper::cli::size {spec_path options} {
    set paths [::mulcas::cli::paths buffer_shaper $spec_path [dict get $options limits]]
    if {[dict get $options check]} {
        return [::mulcas::cli::check_sizes $paths $spec_path]
    }
    set limits [dict get $paths limits]
    set own [own_rows]
    set spec [::mulcas::spec::read $spec_path]
    set points [points $limits]
    set rows [::mulcas::corners::rows $limits]
    ::mulcas::buffer_shaper::size::conflicts $spec $limits $rows
    set saved [::mulcas::cli::load [dict get $paths device] "characterise $spec_path"]
    if {[dict get $saved plan] ne [::mulcas::buffer_shaper::size::plan $spec]} {
        return -code error -errorcode {MULCAS CLI} \
            "[dict get $paths device] was made for another plan of device tables: run mulcas characterise $spec_path"
    }
    set started [clock milliseconds]
    set sizes [::mulcas::buffer_shaper::size::run $spec $points [dict get $saved tables] \
        $limits $rows $own [::mulcas::corners::rows $own]]
    dict set sizes specification $spec_path
    dict set sizes limits $limits
    ::mulcas::cli::save [dict get $paths sizes] $sizes "mulcas size $spec_path"
    puts "size: wrote [dict get $paths sizes] in [format %.1f [expr {([clock milliseconds] - $started) / 1000.0}]] s"
}

# Committed and built paths of the block's views
proc ::mulcas::buffer_shaper::cli::view_paths {paths} {
    set name [dict get $paths name]
    set build [dict get $paths build]
    set bias [expr {$name eq "buffer_shaper" ? "shaper_bias" : "${name}_bias"}]
    return [dict create \
        block [list cells/$name.spice $build/buffer_shaper.spice] \
        bias [list cells/$bias.spice $build/shaper_bias.spice] \
        parameters [list benches/buffer_shaper/$name.param $build/buffer_shaper.param]]
}

# mulcas netlist SPEC: write into build/, and with --update over the committed views
proc ::mulcas::buffer_shaper::cli::netlist {spec_path options} {
    set paths [::mulcas::cli::paths buffer_shaper $spec_path [dict get $options limits]]
    set spec [::mulcas::spec::read $spec_path]
    set sizes [::mulcas::cli::load [dict get $paths sizes] "size $spec_path"]
    set name [dict get $paths name]
    set settings [::mulcas::buffer_shaper::netlist::settings $name $spec_path]
    set texts [dict create \
        block [::mulcas::buffer_shaper::netlist::block $sizes $spec_path] \
        bias [::mulcas::buffer_shaper::netlist::bias $sizes $spec_path] \
        parameters [::mulcas::buffer_shaper::netlist::parameters $sizes $spec $spec_path]]
    puts "netlist:"
    dict for {view places} [view_paths $paths] {
        lassign $places committed built
        ::mulcas::netlist::write $built [dict get $texts $view]
        if {[dict get $options update]} {
            ::mulcas::netlist::write $committed [dict get $texts $view]
        }
    }

    # One standalone deck a bench at every point of the current rows, none left from an earlier bench
    file delete -force [dict get $paths decks]
    set schematic "[dict get $texts block][dict get $texts bias]"
    set points [points [dict get $paths limits]]
    set count [::mulcas::netlist::decks [dict get $paths decks] benches/buffer_shaper $points [dict get $spec vdd] \
        [dict get $texts parameters] $schematic $spec_path]
    puts "  wrote $count decks under [dict get $paths decks]"

    # Settings and bench copies for signoff run signoff/buffer_shaper.toml -D build=NAME
    ::mulcas::netlist::write [dict get $paths settings] $settings
    if {$name ne "buffer_shaper"} {
        set folder [dict get $paths benches]
        dict for {bench text} [::mulcas::netlist::benches benches/buffer_shaper] {
            ::mulcas::netlist::write [file join $folder $bench] $text
        }
        ::mulcas::netlist::write [file join $folder buffer_shaper.param] [dict get $texts parameters]
    }
}

# mulcas measure SPEC: every prediction beside its ngspice value at the typical point
proc ::mulcas::buffer_shaper::cli::measure {spec_path options} {
    set paths [::mulcas::cli::paths buffer_shaper $spec_path [dict get $options limits]]
    set spec [::mulcas::spec::read $spec_path]
    set points [points [dict get $paths limits]]
    set sizes [::mulcas::cli::load [dict get $paths sizes] "size $spec_path"]
    set saved [::mulcas::cli::load [dict get $paths device] "characterise $spec_path"]
    file delete -force [dict get $paths measure]
    set table [file join [dict get $paths build] measure.txt]
    file delete $table
    lassign [::mulcas::buffer_shaper::measure::run $spec $points $sizes [dict get $saved tables] \
        [dict get $paths decks] [dict get $paths measure]] lines faults
    ::mulcas::measure::finish $lines $faults $table $spec_path
}

# mulcas all SPEC
proc ::mulcas::buffer_shaper::cli::all {spec_path options} {
    characterise $spec_path $options
    size $spec_path $options
    netlist $spec_path $options
}
