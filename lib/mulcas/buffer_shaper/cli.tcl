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
