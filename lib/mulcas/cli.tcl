# Command-line steps

namespace eval ::mulcas::cli {
    variable home [file dirname [file dirname [file dirname [file normalize [info script]]]]]
}

# Limits file: the one named, else the block's locked limits
proc ::mulcas::cli::limits {block {limits ""}} {
    variable home
    if {$limits ne ""} {
        return $limits
    }
    if {[file normalize [pwd]] eq $home} {
        return [file join signoff $block.limits.toml]
    }
    return [file join $home signoff $block.limits.toml]
}

# Paths of a build, with its block's locked limits unless another file is named
proc ::mulcas::cli::paths {block spec_path {limits ""}} {
    set name [file rootname [file tail $spec_path]]
    set limits [limits $block $limits]
    return [dict create name $name \
        build [file join build $name] \
        limits $limits \
        device [file join build $name device.tcl] \
        sizes [file join build $name sizes.tcl] \
        committed_sizes [file join cells $name.sizes.tcl] \
        schematic [file join cells $name.spice] \
        parameters [file join benches $name.param] \
        wiring [file join layout $name.wiring] \
        decks [file join build $name decks] \
        settings [file join build $name signoff.toml] \
        benches [file join build $name benches] \
        measure [file join build $name measure] \
        extracted [file join build signoff $name netlists $block.spice] \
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

# Keys whose values differ between two saved dicts, nested keys joined by a slash
proc ::mulcas::cli::differences {first second {prefix ""}} {
    set found {}
    foreach key [lsort -unique [concat [dict keys $first] [dict keys $second]]] {
        set name $prefix$key
        if {![dict exists $first $key] || ![dict exists $second $key]} {
            lappend found $name
            continue
        }
        set one [dict get $first $key]
        set other [dict get $second $key]
        if {$one eq $other} {
            continue
        }

        # Walk into two dicts, else the values differ
        if {[llength $one] > 1 && [llength $one] % 2 == 0 && [llength $other] % 2 == 0
                && ![catch {dict size $one}] && ![catch {dict size $other}]} {
            set inner [differences $one $other $name/]
            if {[llength $inner] > 0} {
                lappend found {*}$inner
                continue
            }
        }
        lappend found $name
    }
    return $found
}

# Compare the sizes of a build with the committed ones, key by key
proc ::mulcas::cli::check_sizes {paths spec_path} {
    set built [::mulcas::cli::load [dict get $paths sizes] "size $spec_path"]
    set committed [dict get $paths committed_sizes]
    if {![file exists $committed]} {
        return -code error -errorcode {MULCAS CLI} "$committed is missing: run make update"
    }
    set differences [::mulcas::cli::differences $built [::mulcas::cli::load $committed "size $spec_path"]]
    foreach key $differences {
        puts "size: $key differs between [dict get $paths sizes] and $committed"
    }
    if {[llength $differences] > 0} {
        return -code error -errorcode {MULCAS CLI} \
            "[llength $differences] size(s) differ from $committed: run make update if the change is meant"
    }
    puts "size: [dict get $paths sizes] equals $committed in all [dict size $built] keys"
}

# Borrow the default build's device fits, when the keys that its block's fits depend on agree
proc ::mulcas::cli::borrow_fits {spec_path} {
    set spec [::mulcas::spec::read $spec_path]
    set block [dict get $spec block]
    set paths [paths $block $spec_path]
    set default [file join specs $block.spec]
    set base [::mulcas::spec::read $default]
    foreach key [set ::mulcas::${block}::fit_keys] {
        if {[dict get $spec $key] != [dict get $base $key]} {
            return -code error -errorcode {MULCAS CLI} \
                "$spec_path differs from $default in $key, so the device fits cannot be shared"
        }
    }
    set source [paths $block $default]
    file delete -force [dict get $paths build]
    file mkdir [dict get $paths build]
    file copy [dict get $source device] [dict get $paths device]

    # Date the copy now, so make takes it as newer than the specification
    file mtime [dict get $paths device] [clock seconds]
    return [dict get $paths device]
}

# Block of a specification file
proc ::mulcas::cli::block_of {spec_path} {
    return [dict get [::mulcas::spec::read $spec_path] block]
}

# Block of every specification in a folder, which must be one
proc ::mulcas::cli::folder_block {folder} {
    set files [lsort [glob -nocomplain -directory $folder *.spec]]
    if {[llength $files] == 0} {
        return -code error -errorcode {MULCAS CLI} "$folder holds no specification file"
    }
    set blocks [lsort -unique [lmap path $files {block_of $path}]]
    if {[llength $blocks] != 1} {
        return -code error -errorcode {MULCAS CLI} "$folder mixes the blocks [join $blocks {, }]"
    }
    return [lindex $blocks 0]
}

# Run one step of the block that the specification names
proc ::mulcas::cli::step {command target options} {
    if {$command eq "sweep"} {
        set block [folder_block $target]
    } else {
        set block [block_of $target]
    }
    set handler ::mulcas::${block}::cli::$command
    if {[info commands $handler] eq ""} {
        return -code error -errorcode {MULCAS CLI} "the $block block has no step '$command'"
    }
    return [$handler $target $options]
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
        || ([dict get $options check] && ($command ni {views size} || [dict get $options update]))} {
        puts stderr $usage
        return 2
    }
    if {[catch {step $command $spec_path $options} message]} {
        puts stderr "mulcas $command: $message"
        return 1
    }
    return 0
}
