# Sizing sweep

namespace eval ::mulcas::sweep {
    # Rows of the table, with the side that the worst figure is taken from
    variable columns {
        gain              both
        noise             max
        current           max
        settling          max
        inl               max
        input_capacitance max
    }

    # Checks of the sign-off run of each sized build
    variable checks {drc lvs pex spec}
}

# Size, draw and sign off one specification, and give its outcome
proc ::mulcas::sweep::one {path limits} {
    variable checks
    set name [file rootname [file tail $path]]
    set build [file join build $name]
    puts "sweep: $name"

    # Share the default build's device fits when the supply and follower agree
    set spec [::mulcas::spec::read $path]
    set base [::mulcas::spec::read [file join specs column_amp.spec]]
    foreach key {vdd sf_width sf_length sf_current} {
        if {[dict get $spec $key] != [dict get $base $key]} {
            return -code error -errorcode {MULCAS SWEEP} "$path differs from specs/column_amp.spec in $key"
        }
    }
    file delete -force $build
    file mkdir $build
    file copy [file join build column_amp device.tcl] [file join $build device.tcl]

    # Size it, and keep the first line of a stop
    set mulcas [file join bin mulcas]
    if {[catch {exec [info nameofexecutable] $mulcas size $path --limits $limits 2>@1} output]} {
        set lines [lsearch -all -inline -regexp [split $output \n] {^mulcas size: }]
        set cause [string range [lindex $lines 0] [string length "mulcas size: "] end]
        if {$cause eq ""} {
            set cause [lindex [split [string trim $output] \n] end]
        }
        puts "  stopped: $cause"
        return [dict create name $name outcome stopped cause $cause]
    }

    # Draw it and judge the extracted layout
    puts "  sized, drawing"
    exec make -s SPEC=$path LIMITS=$limits netlist layout lef >@ stdout 2>@1
    puts "  signing off build/$name"
    set status [catch {exec signoff run signoff/column_amp.toml -D build=$name --only [join $checks ,] 2>@1} output]
    set verdicts [lsearch -all -inline -regexp [split $output \n] {^SIGNOFF }]
    puts "  [expr {[llength $verdicts] > 0 ? [lindex $verdicts end] : "signoff printed no verdict (status $status)"}]"
    set report [::mulcas::results::report [file join build signoff $name report.json]]
    set results [dict create]
    foreach check $checks {
        if {![dict exists $report checks $check status]} {
            return -code error -errorcode {MULCAS SWEEP} "the sign-off run of $name has no $check check"
        }
        dict set results $check [dict get $report checks $check status]
    }
    set values [::mulcas::results::values [file join build signoff $name spec values.csv]]
    return [dict create name $name outcome sized verdict $last checks $results values $values]
}

# Worst figures of one row, as a table cell
proc ::mulcas::sweep::worst {values row side} {
    if {![dict exists $values $row points]} {
        return -code error -errorcode {MULCAS SWEEP} "values.csv has no row $row"
    }
    set figures [lsort -real [dict values [dict get $values $row points]]]
    set unit [dict get $values $row unit]
    switch -- $side {
        both {
            return [format "%.4g to %.4g" [lindex $figures 0] [lindex $figures end]]
        }
        max {
            return [format "%.4g" [lindex $figures end]]
        }
    }
    return -code error -errorcode {MULCAS SWEEP} "no side $side"
}

# The table of every outcome
proc ::mulcas::sweep::table {outcomes} {
    variable columns
    variable checks
    set lines [list "| Specification | Outcome | Gain (V/V) | Noise (uV) | Current (uA) | Settling (us) | INL (%) | Input capacitance (pF) | [join $checks { | }] |"]
    lappend lines "|[string repeat ---| [expr {8 + [llength $checks]}]]"
    foreach outcome $outcomes {
        set name [dict get $outcome name]
        if {[dict get $outcome outcome] eq "stopped"} {
            set cause [string map {| /} [dict get $outcome cause]]
            lappend lines "| `$name` | stopped: $cause |[string repeat { |} [expr {6 + [llength $checks]}]]"
            continue
        }
        set cells [list "`$name`" sized]
        foreach {row side} $columns {
            lappend cells [worst [dict get $outcome values] $row $side]
        }
        foreach check $checks {
            lappend cells [dict get $outcome checks $check]
        }
        lappend lines "| [join $cells { | }] |"
    }
    return [join $lines \n]
}

# Run the sweep of a folder and write its document
proc ::mulcas::sweep::run {folder limits document} {
    set paths [lsort [glob -nocomplain -directory $folder *.spec]]
    if {[llength $paths] == 0} {
        return -code error -errorcode {MULCAS SWEEP} "no specification files in $folder"
    }
    set outcomes [lmap path $paths {one $path $limits}]
    if {[catch {exec git rev-parse --short HEAD} commit]} {
        set commit "(not in git)"
    } elseif {![catch {exec git status --porcelain --untracked-files=no} changes] && $changes ne ""} {
        append commit " with uncommitted changes"
    }
    set sized [llength [lsearch -all -exact [lmap outcome $outcomes {dict get $outcome outcome}] sized]]
    set text [join [list \
        "<!-- Generated by mulcas sweep $folder (make sweep). Regenerate it rather than edit it. -->" \
        "" \
        "# Sizing sweep" \
        "" \
        "Each file of `$folder` changes one or two keys of the column amplifier's specification. MULCAS sized every file, with the device fits of the default build. A file that sized was drawn and judged by `signoff run signoff/column_amp.toml -D build=NAME --only [join $::mulcas::sweep::checks ,]` on its extracted layout, and its columns give the worst figure of each row over the 15 points (the least and the greatest gain). A file that stopped gives the first line of its stop, and `mulcas size` on it prints the rest. $sized of [llength $outcomes] files sized." \
        "" \
        "The table comes from `make sweep` at commit $commit." \
        "" \
        [table $outcomes] \
        ""] \n]
    set channel [open $document w]
    fconfigure $channel -encoding utf-8
    puts -nonewline $channel $text
    close $channel
    puts "sweep: wrote $document"
}
