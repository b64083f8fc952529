# Command-line steps

namespace eval ::mulcas::cli {}

# Build folder and limits of a specification
proc ::mulcas::cli::paths {spec_path} {
    set name [file rootname [file tail $spec_path]]
    set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    return [dict create name $name \
        build [file join build $name] \
        limits [file join signoff $name.limits.toml] \
        device [file join build $name device.tcl] \
        sizes [file join build $name sizes.tcl] \
        schematic [file join cells $name.spice] \
        parameters [file join benches $name.param] \
        wiring [file join layout $name.wiring] \
        extracted [file join build signoff $name netlists $name.spice]]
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

# mulcas characterise SPEC
proc ::mulcas::cli::characterise {spec_path} {
    set paths [paths $spec_path]
    set spec [::mulcas::spec::read $spec_path]
    set points [::mulcas::corners::read [dict get $paths limits]]
    set device [::mulcas::device::characterise $spec $points [dict get $paths build]]
    save [dict get $paths device] $device "mulcas characterise $spec_path"
    puts "characterise: wrote [dict get $paths device]"
}

# mulcas size SPEC
proc ::mulcas::cli::size {spec_path} {
    set paths [paths $spec_path]
    set spec [::mulcas::spec::read $spec_path]
    set points [::mulcas::corners::read [dict get $paths limits]]
    set device [load [dict get $paths device] "characterise $spec_path"]
    set wiring ""
    if {[file exists [dict get $paths wiring]]} {
        set wiring [::mulcas::wiring::read [dict get $paths wiring]]
    }
    set limits [dict get $paths limits]
    set targets [::mulcas::size::targets $limits [::mulcas::corners::rows $limits]]
    set sizes [::mulcas::size::run $spec $points $device $targets $wiring]
    save [dict get $paths sizes] $sizes "mulcas size $spec_path"
    puts "size: wrote [dict get $paths sizes]"
}

# mulcas netlist SPEC [--update]: write into build/, and with --update over the committed views
proc ::mulcas::cli::netlist {spec_path {option ""}} {
    set paths [paths $spec_path]
    set spec [::mulcas::spec::read $spec_path]
    set sizes [load [dict get $paths sizes] "size $spec_path"]
    set views [list \
        [dict get $paths schematic] [::mulcas::netlist::schematic $sizes $spec_path] \
        [dict get $paths parameters] [::mulcas::netlist::parameters $sizes $spec $spec_path]]
    puts "netlist:"
    foreach {committed text} $views {
        ::mulcas::netlist::write [file join [dict get $paths build] [file tail $committed]] $text
        if {$option eq "--update"} {
            ::mulcas::netlist::write $committed $text
        }
    }
}

# mulcas wiring SPEC: keep the extracted capacitance on OUT for the next sizing
proc ::mulcas::cli::wiring {spec_path} {
    set paths [paths $spec_path]
    set parts [::mulcas::wiring::extracted [dict get $paths extracted] OUT]
    ::mulcas::netlist::write [dict get $paths wiring] \
        [::mulcas::wiring::format_parts $parts "mulcas wiring $spec_path" [dict get $paths extracted]]
}

# mulcas all SPEC
proc ::mulcas::cli::all {spec_path} {
    characterise $spec_path
    size $spec_path
    netlist $spec_path
}

# Dispatch one command
proc ::mulcas::cli::main {arguments} {
    set usage "usage: mulcas characterise|size|netlist|wiring|all SPEC, or mulcas netlist SPEC --update"
    lassign $arguments command spec_path option
    set options {}
    if {$command eq "netlist" && $option eq "--update"} {
        set options [list $option]
    } elseif {[llength $arguments] != 2 || $command ni {characterise size netlist wiring all}} {
        puts stderr $usage
        return 2
    }
    if {[catch {$command $spec_path {*}$options} message]} {
        puts stderr "mulcas $command: $message"
        return 1
    }
    return 0
}
