# Column amplifier datasheet

namespace eval ::mulcas::datasheet {
    variable home [file dirname [file dirname [file dirname [file normalize [info script]]]]]

    # Sign-off command whose figures the datasheet shows
    variable command "signoff run signoff/column_amp.toml"

    # Project names that a line of signoff/pending may carry for this block
    variable owners {mulcas column_amp}

    # Largest disagreement between the spectrum run and the sign-off noise at tt, 27 C
    variable noise_match 0.01

    # Extra analysis that the spectrum picture is drawn from, with the frequency in the first column only
    variable spectrum_lines {
noise v(out) vsig dec 20 1 1g
setplot previous
set wr_singlescale
wrdata spectrum.txt onoise_spectrum inoise_spectrum
    }

    # Bench figures of the characteristics table: bench, figure, unit, name and what it is
    variable characteristics {
        gain  f3db_khz      kHz "\u22123 dB bandwidth"
            "frequency at which the gain from IN to OUT has fallen 3 dB below its value at 1 kHz"
        gain  cload_spec_pf pF  "CL, as specified"
            "load that the specification gives, as the benches read it"
        gain  cout_pf       pF  "Capacitance on OUT"
            "CL with the capacitance that M1, RD and the wiring add, from the admittance of OUT with IN held"
        noise tcds_us       us  "CDS interval T_cds"
            "time between the reset sample and the signal sample of the CDS stage"
        gain  vin_reset     V   "IN at reset"
            "DC level of the column line where the pixel follower's loop settles at reset"
        gain  vout_reset    V   "OUT at reset"
            "DC level of OUT at the same point"
    }

    # Largest difference in um between the LEF abstract and the layout of the sign-off run
    variable lef_match 0.0005

    # Line of the datasheet that names the commit, which a check leaves out
    variable commit_pattern {^The views were made from commit `[0-9a-f]{40}`(\.|, with uncommitted changes in [0-9]+ files?: .+\.)$}
    variable commit_stand_in "The views were made from commit (left out of the comparison)."

    # Paths whose changes do not count as changed inputs, because the views write them
    variable outputs {doc/ models/}

    variable png_signature "\x89PNG\r\n\x1a\n"
}

# Rows of the limits and of the configuration, binding rows first
proc ::mulcas::datasheet::rows {args} {
    set binding {}
    set stretch {}
    set names {}
    foreach path $args {
        foreach table [::mulcas::corners::tables $path] {
            lassign $table kind current
            if {$kind ne "spec"} {
                continue
            }
            set line [dict get $current line]
            if {![dict exists $current name]} {
                return -code error -errorcode {MULCAS DATASHEET} "$path:$line: row without a name"
            }
            set name [dict get $current name]
            if {$name eq ""} {
                return -code error -errorcode {MULCAS DATASHEET} "$path:$line: row with an empty name"
            }
            if {$name in $names} {
                return -code error -errorcode {MULCAS DATASHEET} "$path:$line: row '$name' is given twice"
            }
            if {![dict exists $current min] && ![dict exists $current max]} {
                return -code error -errorcode {MULCAS DATASHEET} "$path:$line: row '$name' has no min or max"
            }
            if {[dict exists $current min] && [dict exists $current max]
                && [dict get $current min] > [dict get $current max]} {
                return -code error -errorcode {MULCAS DATASHEET} "$path:$line: row '$name' has its min above its max"
            }
            lappend names $name

            # Fill the keys that a row may leave out
            set row [dict merge [dict create unit "" about "" figure $name stretch 0 at {}] $current]
            if {[dict get $row stretch]} {
                lappend stretch $row
            } else {
                lappend binding $row
            }
        }
    }
    if {[llength $names] == 0} {
        return -code error -errorcode {MULCAS DATASHEET} "no \[\[spec\]\] rows in [join $args { or }]"
    }
    return [concat $binding $stretch]
}

# Reasons of signoff/pending by item, for this block's own lines
proc ::mulcas::datasheet::pending {path} {
    variable owners
    if {![file readable $path]} {
        return -code error -errorcode {MULCAS DATASHEET} "$path is missing"
    }
    set channel [open $path r]
    fconfigure $channel -encoding utf-8
    set lines [split [read $channel] \n]
    close $channel
    set reasons [dict create]
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^([^:\s]+):([^:\s]+):(\S+)\s+(\S.*)$} $line -> owner check item reason]} {
            return -code error -errorcode {MULCAS DATASHEET} "$path:$number: not NAME:CHECK:ITEM and a reason"
        }
        if {$owner in $owners && ![dict exists $reasons $item]} {
            dict set reasons $item $reason
        }
    }
    return $reasons
}

# Reason of an open item without the figures that it restates, because values.csv gives them
proc ::mulcas::datasheet::reason {name text} {
    set split [string first "; " $text]
    set restated [expr {[string first "row $name " $text] == 0 || [string first "stretch row $name " $text] == 0}]
    if {$restated && $split >= 0} {
        set text [string range $text [expr {$split + 2}] end]
    }
    return "[string toupper [string index $text 0]][string range $text 1 end]"
}

# SHA-256 of files, by the path as given
proc ::mulcas::datasheet::hashes {paths} {
    package require sha256
    set result [dict create]
    foreach path $paths {
        if {![file readable $path]} {
            return -code error -errorcode {MULCAS DATASHEET} "$path is missing: cannot take its SHA-256"
        }
        dict set result $path [::sha2::sha256 -hex -file $path]
    }
    return $result
}

# Corner names in their order in the limits
proc ::mulcas::datasheet::corners {points} {
    set names {}
    foreach point $points {
        if {[dict get $point name] ni $names} {
            lappend names [dict get $point name]
        }
    }
    return $names
}

# Point names at which a row is measured, or nothing for a row at one place
proc ::mulcas::datasheet::places {row points} {
    set result {}
    foreach corner [corners $points] {
        foreach temperature [dict get $row at] {
            lappend result [::mulcas::results::point $corner $temperature]
        }
    }
    return $result
}

# Figures of one row: every point, the least, the greatest and where they fall
proc ::mulcas::datasheet::summary {values row points} {
    set name [dict get $row name]
    if {![dict exists $values $name]} {
        return -code error -errorcode {MULCAS DATASHEET} "values.csv has no row $name"
    }
    set figures {}
    set expected [places $row $points]
    if {[llength $expected] > 0} {
        foreach place $expected {
            lappend figures $place [::mulcas::results::figure $values $name $place]
        }
        set typical [dict get [::mulcas::corners::typical $points] point]
        if {$typical ni $expected} {
            return -code error -errorcode {MULCAS DATASHEET} "row $name is not measured at $typical"
        }
        set kind sweep
    } else {
        set figures [dict get $values $name points]
        if {[dict size $figures] != 1} {
            return -code error -errorcode {MULCAS DATASHEET} \
                "values.csv gives row $name at [dict size $figures] places, where the limits name one"
        }
        set typical [lindex $figures 0]
        set kind single
    }

    lassign [extremes $figures] least greatest
    return [dict create kind $kind figures $figures typical [list [dict get $figures $typical] $typical] \
        least $least greatest $greatest]
}

# Least and greatest of place-value pairs, each as value and place, the first place on a tie
proc ::mulcas::datasheet::extremes {figures} {
    set least {}
    set greatest {}
    foreach {place value} $figures {
        if {$least eq "" || $value < [lindex $least 0]} {
            set least [list $value $place]
        }
        if {$greatest eq "" || $value > [lindex $greatest 0]} {
            set greatest [list $value $place]
        }
    }
    return [list $least $greatest]
}

# Share of the limit by which a figure clears it, negative when it does not
proc ::mulcas::datasheet::margin {figure limit side} {
    if {$limit == 0} {
        return ""
    }
    if {$side eq "min"} {
        return [expr {($figure - $limit) / abs($limit)}]
    }
    return [expr {($limit - $figure) / abs($limit)}]
}

# Status and margins of a row from its summary, each margin with its side and distance
proc ::mulcas::datasheet::judge {row summary} {
    set met 1
    set margins {}
    if {[dict exists $row min]} {
        set least [lindex [dict get $summary least] 0]
        set bound [dict get $row min]
        set met [expr {$met && $least >= $bound}]
        lappend margins [list min [margin $least $bound min] [expr {$least - $bound}]]
    }
    if {[dict exists $row max]} {
        set greatest [lindex [dict get $summary greatest] 0]
        set bound [dict get $row max]
        set met [expr {$met && $greatest <= $bound}]
        lappend margins [list max [margin $greatest $bound max] [expr {$bound - $greatest}]]
    }
    set status [expr {$met ? "met" : "unmet"}]
    if {[dict get $row stretch]} {
        set status "stretch, $status"
    }
    return [dict create met $met status $status margins $margins]
}

# Decimals for a row's figures, four significant digits at the size of its limit
proc ::mulcas::datasheet::decimals {row} {
    set size 0.0
    foreach key {min max} {
        if {[dict exists $row $key]} {
            set size [expr {max($size, abs([dict get $row $key]))}]
        }
    }
    if {$size == 0} {
        return 3
    }
    return [expr {max(0, 3 - int(floor(log10($size))))}]
}

# Fixed-point text of a number with a minus sign, without a negative zero
proc ::mulcas::datasheet::fixed {value decimals} {
    set text [format "%.*f" $decimals $value]
    if {[regexp {^-0\.?0*$} $text]} {
        set text [string range $text 1 end]
    }
    return [string map [list - \u2212] $text]
}

# Unit as a reader writes it
proc ::mulcas::datasheet::unit {row} {
    return [string map [list um2 "um\u00b2"] [dict get $row unit]]
}

# Corner and temperature of a point, or a place as written
proc ::mulcas::datasheet::place {name points} {
    foreach point $points {
        if {[dict get $point point] eq $name} {
            set temperature [string map [list - \u2212] [dict get $point temp]]
            return "[dict get $point name], $temperature \u00b0C"
        }
    }
    return $name
}

# Limit of a row in words
proc ::mulcas::datasheet::limit {row} {
    set unit [unit $row]
    if {[dict exists $row min] && [dict exists $row max]} {
        return [string trim "[dict get $row min] to [dict get $row max] $unit"]
    }
    if {[dict exists $row min]} {
        return [string trim "at least [dict get $row min] $unit"]
    }
    return [string trim "at most [dict get $row max] $unit"]
}

# Margins of a row in percent, the one over the minimum first
proc ::mulcas::datasheet::margins {row judged} {
    set parts {}
    foreach entry [dict get $judged margins] {
        lassign $entry side share distance

        # Give the distance itself when the limit is zero
        if {$share eq ""} {
            lappend parts [string trim "[fixed $distance [decimals $row]] [unit $row]"]
            continue
        }
        lappend parts "[fixed [expr {100.0 * $share}] 1]%"
    }
    return [join $parts ", "]
}

# Figure of a row with its unit
proc ::mulcas::datasheet::figure {value row} {
    return [string trim "[fixed $value [decimals $row]] [unit $row]"]
}

# Figure of a row with its unit and place
proc ::mulcas::datasheet::at {pair row points} {
    lassign $pair value name
    return "[figure $value $row] ([place $name $points])"
}

# Figures of a row from least to greatest, with units
proc ::mulcas::datasheet::span {row summary points} {
    set unit [unit $row]
    if {[dict get $summary kind] eq "single"} {
        return [string trim "[fixed [lindex [dict get $summary typical] 0] [decimals $row]] $unit"]
    }
    lassign [dict get $summary least] low low_place
    lassign [dict get $summary greatest] high high_place
    set digits [decimals $row]
    return "[string trim "[fixed $low $digits] $unit"] ([place $low_place $points]) to\
        [string trim "[fixed $high $digits] $unit"] ([place $high_place $points])"
}

# One line of the specification table
proc ::mulcas::datasheet::line {row summary judged points} {
    if {[dict get $summary kind] eq "single"} {
        set cells [list "" [at [dict get $summary typical] $row $points] ""]
    } else {
        set cells [list [at [dict get $summary least] $row $points] \
            [figure [lindex [dict get $summary typical] 0] $row] \
            [at [dict get $summary greatest] $row $points]]
    }
    return "| [dict get $row name] | [limit $row] | [join $cells { | }] | [margins $row $judged] | [dict get $judged status] |"
}

# Statuses that report.json gives for the rows, by name
proc ::mulcas::datasheet::reported {report} {
    set result [dict create]
    if {![dict exists $report checks spec]} {
        return $result
    }
    set check [dict get $report checks spec]
    if {[dict exists $check items]} {
        foreach item [dict get $check items] {
            if {[dict exists $item name] && [dict exists $item status]} {
                switch -- [dict get $item status] {
                    pass {dict set result [dict get $item name] met}
                    fail {dict set result [dict get $item name] unmet}
                }
            }
        }
    }
    if {[dict exists $check notes]} {
        foreach note [dict get $check notes] {
            if {[regexp {^stretch row (\S+), (met|unmet|missed):} $note -> name status]} {
                dict set result $name [expr {$status eq "met" ? "met" : "unmet"}]
            }
        }
    }
    return $result
}

# Value of a key path in a dict, or an error naming what is missing
proc ::mulcas::datasheet::need {data what args} {
    if {![dict exists $data {*}$args]} {
        return -code error -errorcode {MULCAS DATASHEET} "$what has no [join $args { }]"
    }
    return [dict get $data {*}$args]
}

# Width, height and area of the layout, from the sign-off run
proc ::mulcas::datasheet::drawn {values} {
    foreach name {width area} {
        if {![dict exists $values $name points] || [dict size [dict get $values $name points]] != 1} {
            return -code error -errorcode {MULCAS DATASHEET} "values.csv has no single figure for row $name"
        }
        set drawn($name) [lindex [dict get $values $name points] 1]
    }
    if {$drawn(width) <= 0} {
        return -code error -errorcode {MULCAS DATASHEET} "values.csv gives a width of $drawn(width) um"
    }
    return [list width $drawn(width) height [expr {$drawn(area) / $drawn(width)}] area $drawn(area)]
}

# Sizes table
proc ::mulcas::datasheet::sizes_table {sizes values} {
    foreach key {width length fingers finger} {
        set m1($key) [need $sizes sizes m1 $key]
    }
    foreach key {width length ohms} {
        set unit($key) [need $sizes sizes unit $key]
    }
    foreach key {width length units} {
        set cl($key) [need $sizes sizes cl $key]
    }
    set rd [need $sizes sizes rd_units]
    set rs [need $sizes sizes rs_units]
    set pitch [need $sizes sizes cell_width]

    array set drawn [drawn $values]
    set height $drawn(height)

    set unit_size [format "%.2f \u00d7 %.2f um" $unit(width) $unit(length)]
    set lines [list \
        "| Part | Device | Size |" \
        "|---|---|---|" \
        [format "| M1 | sky130_fd_pr__nfet_g5v0d10v5 | W/L = %.2f/%.2f um in %d fingers of %.2f um |" \
            $m1(width) $m1(length) $m1(fingers) $m1(finger)] \
        [format "| RD | sky130_fd_pr__res_high_po_0p69 | %d units of %s in series, %.1f k\u03a9 at tt, 27 \u00b0C |" \
            $rd $unit_size [expr {$rd * $unit(ohms) / 1e3}]] \
        [format "| RS | sky130_fd_pr__res_high_po_0p69 | %d units of %s in series, %.1f k\u03a9 at tt, 27 \u00b0C |" \
            $rs $unit_size [expr {$rs * $unit(ohms) / 1e3}]] \
        [format "| CL | sky130_fd_pr__cap_mim_m3_1 | %d %s of %.2f \u00d7 %.2f um |" \
            $cl(units) [expr {$cl(units) == 1 ? "unit" : "units"}] $cl(width) $cl(length)] \
        [format "| Cell | column_amp | %.2f \u00d7 %.3f um, %.0f um\u00b2, in a column pitch of %.2f um |" \
            $drawn(width) $height $drawn(area) $pitch]]
    return [join $lines \n]
}

# Figures that one bench printed at every point of the sign-off run, by figure and point
proc ::mulcas::datasheet::bench_figures {folder bench names points} {
    set result [dict create]
    foreach point $points {
        set where [place [dict get $point point] $points]
        set log [file join $folder $bench "[dict get $point name]_temp_[dict get $point temp]" run.log]
        if {![file readable $log]} {
            return -code error -errorcode {MULCAS DATASHEET} "$log is missing: the sign-off run has no $bench bench at $where"
        }
        set printed [::mulcas::results::printed $log]
        foreach name $names {
            if {![dict exists $printed $name]} {
                return -code error -errorcode {MULCAS DATASHEET} "the $bench bench printed no $name at $where ($log)"
            }
            set value [dict get $printed $name]
            if {![::mulcas::results::finite $value]} {
                return -code error -errorcode {MULCAS DATASHEET} "the $bench bench printed $name = $value at $where ($log)"
            }
            dict set result $name [dict get $point point] $value
        }
    }
    return $result
}

# Figures of the characteristics table from the bench logs of the sign-off run, by bench, figure and point
proc ::mulcas::datasheet::characteristic_figures {folder points} {
    variable characteristics
    set names [dict create]
    foreach {bench figure unit name about} $characteristics {
        dict lappend names $bench $figure
    }
    set result [dict create]
    dict for {bench figures} $names {
        dict set result $bench [bench_figures $folder $bench $figures $points]
    }
    return $result
}

# Decimals for four significant digits of the largest of some values
proc ::mulcas::datasheet::significant {values} {
    set size 0.0
    foreach value $values {
        set size [expr {max($size, abs($value))}]
    }
    if {$size == 0} {
        return 3
    }
    return [expr {max(0, 3 - int(floor(log10($size))))}]
}

# Number with an SI prefix and a unit
proc ::mulcas::datasheet::engineering {value unit} {
    set prefixes {9 G 6 M 3 k 0 "" -3 m -6 u -9 n -12 p -15 f}
    set power 0
    if {$value != 0} {
        set power [expr {max(-15, min(9, 3 * int(floor(log10(abs($value)) / 3.0))))}]
    }
    set mantissa [format %.4g [expr {$value / pow(10, $power)}]]
    return [string map [list - \u2212] "$mantissa [dict get $prefixes $power]$unit"]
}

# One line of the characteristics table
proc ::mulcas::datasheet::characteristic {entry figures points} {
    lassign $entry bench figure unit name about
    set values [dict get $figures $bench $figure]
    lassign [extremes $values] least greatest
    set typical [dict get [::mulcas::corners::typical $points] point]
    if {![dict exists $values $typical]} {
        return -code error -errorcode {MULCAS DATASHEET} "the $bench bench gives no $figure at $typical"
    }
    set digits [significant [dict values $values]]
    set cells {}
    foreach pair [list $least $greatest] {
        lassign $pair value where
        set where [expr {[lindex $least 0] == [lindex $greatest 0] ? "every point" : [place $where $points]}]
        lappend cells "[fixed $value $digits] $unit ($where)"
    }
    return "| $name | [lindex $cells 0] | [fixed [dict get $values $typical] $digits] $unit | [lindex $cells 1] | $about (`$bench.$figure`) |"
}

# Frequency band that the noise bench integrates over, from the literal edges of its noise analyses
proc ::mulcas::datasheet::band {path} {
    if {![file readable $path]} {
        return -code error -errorcode {MULCAS DATASHEET} "$path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {[string first {sin(pi * frequency * $tcds)} $text] < 0} {
        return -code error -errorcode {MULCAS DATASHEET} "$path has no CDS weight sin(pi * frequency * \$tcds)"
    }
    set edges {}
    foreach line [split $text \n] {
        if {![regexp {^\s*noise\s+v\(out\)\s+\S+\s+(?:dec|oct|lin)\s+\S+\s+(\S+)\s+(\S+)\s*$} $line -> start stop]} {
            continue
        }
        foreach edge [list $start $stop] {
            if {![catch {::mulcas::spec::number $edge} parsed]} {
                lappend edges [lindex $parsed 0]
            }
        }
    }
    if {[llength $edges] < 2} {
        return -code error -errorcode {MULCAS DATASHEET} "$path has no noise analysis with a band edge written as a number"
    }
    set edges [lsort -real $edges]
    return [list [lindex $edges 0] [lindex $edges end]]
}

# Lines of the characteristics table
proc ::mulcas::datasheet::characteristics_table {figures band points} {
    variable characteristics
    set lines [list \
        "| Characteristic | Minimum | Typical | Maximum | Measured as |" \
        "|---|---|---|---|---|"]
    foreach {bench figure unit name about} $characteristics {
        lappend lines [characteristic [list $bench $figure $unit $name $about] $figures $points]
    }
    lassign $band low high
    lappend lines "| Noise band |  | [engineering $low Hz] to [engineering $high Hz] |  |\
        band over which the noise bench integrates the output noise, weighted by \\|2 sin(\u03c0 f T_cds)\\|\u00b2 (`benches/noise.spice`) |"
    return $lines
}

# Numbers of a LEF statement, or an error naming the line
proc ::mulcas::datasheet::lef_numbers {path number words count} {
    if {[llength $words] != $count} {
        return -code error -errorcode {MULCAS DATASHEET} "$path:$number: expected $count numbers, found '[join $words]'"
    }
    foreach word $words {
        if {![::mulcas::results::finite $word]} {
            return -code error -errorcode {MULCAS DATASHEET} "$path:$number: '$word' is not a number"
        }
    }
    return $words
}

# Macro of a LEF file: name, origin, size and every pin with its direction, use and rectangles
proc ::mulcas::datasheet::lef_read {path} {
    if {![file readable $path]} {
        return -code error -errorcode {MULCAS DATASHEET} "$path is missing"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    set macro [dict create origin {0 0} pins {}]
    set state outside
    set number 0
    foreach line $lines {
        incr number
        set words [regexp -all -inline {[^\s;]+} [regsub {#.*$} $line {}]]
        if {[llength $words] == 0} {
            continue
        }
        set rest [lrange $words 1 end]
        switch -- $state/[lindex $words 0] {
            outside/MACRO {
                if {[dict exists $macro name]} {
                    return -code error -errorcode {MULCAS DATASHEET} "$path:$number: a second MACRO"
                }
                dict set macro name [lindex $rest 0]
                set state macro
            }
            macro/ORIGIN {dict set macro origin [lef_numbers $path $number $rest 2]}
            macro/SIZE {
                if {[lindex $rest 1] ne "BY"} {
                    return -code error -errorcode {MULCAS DATASHEET} "$path:$number: SIZE is not W BY H"
                }
                dict set macro size [lef_numbers $path $number [lreplace $rest 1 1] 2]
            }
            macro/PIN {
                set pin [lindex $rest 0]
                dict set macro pins $pin [dict create line $number shapes {}]
                set state pin
            }
            macro/OBS {set state obs}
            obs/END {set state macro}
            pin/DIRECTION {dict set macro pins $pin direction [lindex $rest 0]}
            pin/USE {dict set macro pins $pin use [lindex $rest 0]}
            pin/PORT {
                set layer ""
                set state port
            }
            port/LAYER {set layer [lindex $rest 0]}
            port/RECT {
                if {$layer eq ""} {
                    return -code error -errorcode {MULCAS DATASHEET} "$path:$number: RECT before any LAYER"
                }
                set shapes [dict get $macro pins $pin shapes]
                lappend shapes [list $layer {*}[lef_numbers $path $number $rest 4]]
                dict set macro pins $pin shapes $shapes
            }
            port/END {set state pin}
            pin/END {set state macro}
            macro/END {set state outside}
        }
    }
    return [lef_finish $path $macro $state]
}

# Check that a LEF macro was read whole
proc ::mulcas::datasheet::lef_finish {path macro state} {
    if {![dict exists $macro name]} {
        return -code error -errorcode {MULCAS DATASHEET} "$path has no MACRO"
    }
    if {$state ne "outside"} {
        return -code error -errorcode {MULCAS DATASHEET} "$path ends before MACRO [dict get $macro name] is closed"
    }
    if {![dict exists $macro size]} {
        return -code error -errorcode {MULCAS DATASHEET} "$path: MACRO [dict get $macro name] has no SIZE"
    }
    if {[dict size [dict get $macro pins]] == 0} {
        return -code error -errorcode {MULCAS DATASHEET} "$path: MACRO [dict get $macro name] has no PIN"
    }
    dict for {pin body} [dict get $macro pins] {
        foreach key {direction use} {
            if {![dict exists $body $key]} {
                return -code error -errorcode {MULCAS DATASHEET} "$path:[dict get $body line]: PIN $pin has no [string toupper $key]"
            }
        }
        if {[llength [dict get $body shapes]] == 0} {
            return -code error -errorcode {MULCAS DATASHEET} "$path:[dict get $body line]: PIN $pin has no RECT"
        }
    }
    return $macro
}

# Check that the LEF abstract is the size of the layout of the sign-off run
proc ::mulcas::datasheet::lef_check {macro values} {
    variable lef_match
    array set layout [drawn $values]
    lassign [dict get $macro size] width height
    if {abs($width - $layout(width)) > $lef_match || abs($height - $layout(height)) > $lef_match} {
        return -code error -errorcode {MULCAS DATASHEET} [format \
            "the LEF abstract is %.3f x %.3f um, the layout of the sign-off run %.3f x %.3f um: run make lef and make update" \
            $width $height $layout(width) $layout(height)]
    }
}

# Point in um as text
proc ::mulcas::datasheet::point {x y} {
    return "[fixed $x 3], [fixed $y 3]"
}

# Pin section from the LEF abstract
proc ::mulcas::datasheet::pins_section {macro path} {
    lassign [dict get $macro size] width height
    lassign [dict get $macro origin] x y
    set lines [list \
        "## Pins" \
        "" \
        "The abstract `$path` of MACRO [dict get $macro name] is [fixed $width 3] \u00d7 [fixed $height 3] um,\
            the bounding box of the GDS. Its rectangles are in the cell's own coordinates, in which the lower-left corner\
            of the abstract lies at ([point [expr {-$x}] [expr {-$y}]]) um. A placer puts that corner on the placement point.\
            Every other shape of the cell is an obstruction in the abstract." \
        "" \
        "| Pin | Direction | Use | Layer | Rectangle (um) |" \
        "|---|---|---|---|---|"]
    dict for {pin body} [dict get $macro pins] {
        foreach shape [dict get $body shapes] {
            lassign $shape layer x0 y0 x1 y1
            lappend lines "| $pin | [dict get $body direction] | [dict get $body use] | $layer | ([point $x0 $y0]) to ([point $x1 $y1]) |"
        }
    }
    return $lines
}

# Corners of the limits with their supply and the temperatures of the points
proc ::mulcas::datasheet::corner_list {path points} {
    set result {}
    foreach table [::mulcas::corners::tables $path] {
        lassign $table kind current
        if {$kind ne "corner"} {
            continue
        }
        set corner [::mulcas::corners::finish $path $current]
        if {![dict exists $current vdd]} {
            return -code error -errorcode {MULCAS DATASHEET} "$path:[dict get $current line]: corner [dict get $corner name] has no vdd"
        }
        set temperatures {}
        foreach point $points {
            if {[dict get $point name] eq [dict get $corner name]} {
                lappend temperatures [dict get $point temp]
            }
        }
        if {[llength $temperatures] == 0} {
            return -code error -errorcode {MULCAS DATASHEET} "corner [dict get $corner name] has no point"
        }
        lappend result [dict merge $corner [dict create vdd [dict get $current vdd] temperatures $temperatures]]
    }
    return $result
}

# Lines of the corner table
proc ::mulcas::datasheet::corner_table {corners} {
    set lines [list \
        "| Corner | Transistors | Resistors and MIM | VDD | Temperatures |" \
        "|---|---|---|---|---|"]
    foreach corner $corners {
        set temperatures [lmap value [dict get $corner temperatures] {string map [list - \u2212] $value}]
        if {[llength $temperatures] > 1} {
            set temperatures [list [join [lrange $temperatures 0 end-1] ", "] [lindex $temperatures end]]
        }
        set rc [dict get {nom nominal high high low low} [dict get $corner rc]]
        lappend lines "| [dict get $corner name] | [dict get $corner process] | $rc | [dict get $corner vdd] V |\
            [join $temperatures { and }] \u00b0C |"
    }
    return $lines
}

# Commit of a work tree and its changed files, those that the views write left out
proc ::mulcas::datasheet::revision {folder} {
    if {[catch {exec git -C $folder rev-parse --verify HEAD} commit]} {
        return -code error -errorcode {MULCAS DATASHEET} "cannot name the commit of $folder: [lindex [split $commit \n] 0]"
    }
    if {![regexp {^[0-9a-f]{40}$} $commit]} {
        return -code error -errorcode {MULCAS DATASHEET} "git gives '$commit' as the commit of $folder"
    }
    if {[catch {exec git -C $folder status --porcelain} status]} {
        return -code error -errorcode {MULCAS DATASHEET} "cannot list the changes of $folder: [lindex [split $status \n] 0]"
    }
    return [dict create commit $commit changed [changes $status]]
}

# Paths of git status --porcelain, those that the views write left out
proc ::mulcas::datasheet::changes {status} {
    variable outputs
    set paths {}
    foreach line [split $status \n] {
        if {$line eq ""} {
            continue
        }
        if {![regexp {^[ MADRCU?!]{2} (.+)$} $line -> path]} {
            return -code error -errorcode {MULCAS DATASHEET} "git status gives '$line'"
        }
        regexp {^.* -> (.+)$} $path -> path
        set written 0
        foreach prefix $outputs {
            if {[string first $prefix $path] == 0} {
                set written 1
            }
        }
        if {!$written} {
            lappend paths $path
        }
    }
    return [lsort $paths]
}

# Line that names the commit of the views
proc ::mulcas::datasheet::commit_line {revision} {
    set line "The views were made from commit `[dict get $revision commit]`"
    set changed [dict get $revision changed]
    if {[llength $changed] == 0} {
        return "$line."
    }
    set files [expr {[llength $changed] == 1 ? "file" : "files"}]
    return "$line, with uncommitted changes in [llength $changed] $files: [join [lmap path $changed {string cat ` $path `}] {, }]."
}

# Text with its commit line replaced by a stand-in, and the line that was replaced
proc ::mulcas::datasheet::without_commit {text} {
    variable commit_pattern
    variable commit_stand_in
    set lines {}
    set found ""
    foreach line [split $text \n] {
        if {[regexp $commit_pattern $line]} {
            set found $line
            set line $commit_stand_in
        }
        lappend lines $line
    }
    return [list [join $lines \n] $found]
}

# Judge every row, check it against the report, and give the lines of the row tables
proc ::mulcas::datasheet::judged_rows {data} {
    set points [dict get $data points]
    set pending [dict get $data pending]
    set reported [reported [dict get $data report]]
    set table {}
    set about {}
    set unmet {}
    foreach row [dict get $data rows] {
        set name [dict get $row name]
        set summary [summary [dict get $data values] $row $points]
        set judged [judge $row $summary]
        if {[dict exists $reported $name]
            && [dict get $reported $name] ne [expr {[dict get $judged met] ? "met" : "unmet"}]} {
            return -code error -errorcode {MULCAS DATASHEET} \
                "report.json calls row $name [dict get $reported $name], but values.csv makes it [dict get $judged status]"
        }
        lappend table [line $row $summary $judged $points]
        set description [dict get $row about]
        if {$description eq ""} {
            set description "`[dict get $row figure]`"
        }
        lappend about "| $name | $description |"
        if {![dict get $judged met]} {
            if {![dict exists $pending $name]} {
                return -code error -errorcode {MULCAS DATASHEET} \
                    "row $name is not met and signoff/pending gives no reason for it"
            }
            lappend unmet "| $name | [limit $row] | [span $row $summary $points] | [reason $name [dict get $pending $name]] |"
        }
    }
    return [list $table $about $unmet]
}

# Opening of the datasheet: the run, the commit, the design and its ports. The first hash is the schematic's.
proc ::mulcas::datasheet::introduction {data} {
    variable command
    set hashes [dict get $data hashes]
    if {[dict size $hashes] == 0} {
        return -code error -errorcode {MULCAS DATASHEET} "the SHA-256 of the schematic is needed, none given"
    }
    set schematic [lindex [dict keys $hashes] 0]
    set report [dict get $data report]

    # Stop when the committed schematic or bench is not the one that was signed off
    dict for {path hash} $hashes {
        if {[dict exists $report inputs $path] && [dict get $report inputs $path] ne $hash} {
            return -code error -errorcode {MULCAS DATASHEET} \
                "$path has changed since the sign-off run: SHA-256 $hash, the run saw [dict get $report inputs $path]"
        }
    }
    return [list \
        "<!-- Generated by mulcas views from the sign-off run. Regenerate it with make datasheet rather than edit it. -->" \
        "" \
        "# Column amplifier datasheet" \
        "" \
        "The figures and pictures come from `$command`, whose verdict was [dict get $report verdict].\
            It ran on the committed schematic `$schematic` with SHA-256 `[dict get $hashes $schematic]`." \
        "" \
        [commit_line [dict get $data revision]] \
        "" \
        "The column amplifier is an open-loop degenerate common-source stage for the column-level readout of an image sensor.\
            You place one at the foot of every pixel column, where it takes the column line on IN and drives the correlated\
            double sampling (CDS) stage from OUT. It is built on SKY130 and runs from 3.3 V." \
        "" \
        "M1 is an nfet_g5v0d10v5 in a p-well isolated by deep n-well, with its bulk on its source, so the body effect does not\
            move its threshold with the signal. RD and RS are chains of res_high_po_0p69 units, and their ratio sets the gain.\
            CL is a cap_mim_m3_1 from OUT to VSS that sets the noise bandwidth and the settling time.\
            The operating point is the one that the pixel source follower reaches at reset, when it closes the loop from OUT back to IN.\
            The noise row is referred to IN after CDS." \
        "" \
        "## Ports" \
        "" \
        "| Port | Direction | Role |" \
        "|---|---|---|" \
        "| VDD | supply | 3.3 V, also biases the deep n-well |" \
        "| VSS | ground | substrate, guard ring, RS and CL return |" \
        "| IN | input | column line from the pixel source follower |" \
        "| OUT | output | to the correlated double sampling stage |" \
        ""]
}

# Corners, the rows with their limits, and the characteristics
proc ::mulcas::datasheet::figures_section {data table about} {
    set points [dict get $data points]
    set typical [place [dict get [::mulcas::corners::typical $points] point] $points]
    return [list \
        "## Corners" \
        "" \
        "Every row is measured at each corner of the locked limits, at each temperature of the row.\
            The resistor and MIM corners move together." \
        "" \
        {*}[corner_table [dict get $data corners]] \
        "" \
        "## Specification" \
        "" \
        "Each row is measured on the netlist extracted from the layout, at the [llength $points] points of the corners above.\
            The typical figure is the one at $typical, and a row measured at one place only gives that figure as typical. The margin is the distance from the worst figure to its limit,\
            as a share of the limit, and a negative margin means that the row is not met.\
            For a row with both bounds, the margin over the minimum comes first." \
        "" \
        "| Row | Limit | Minimum | Typical | Maximum | Margin | Status |" \
        "|---|---|---|---|---|---|---|" \
        {*}$table \
        "" \
        "| Row | Measured as |" \
        "|---|---|" \
        {*}$about \
        "" \
        "## Characteristics" \
        "" \
        "These figures carry no limit. The gain and noise benches of the same sign-off run print them at the\
            [llength $points] points, on the extracted netlist, and the typical figure is the one at $typical." \
        "" \
        {*}[characteristics_table [dict get $data figures] [dict get $data band] $points] \
        ""]
}

# Rows not met and the pictures
proc ::mulcas::datasheet::closing {data unmet} {
    set points [dict get $data points]
    set typical [place [dict get [::mulcas::corners::typical $points] point] $points]
    set count [llength $points]
    set lines [list "## Rows not met" ""]
    if {[llength $unmet] == 0} {
        lappend lines "Every row is met."
    } else {
        lappend lines \
            "The reason for each row comes from the open items of the project." \
            "" \
            "| Row | Limit | Figure | Reason |" \
            "|---|---|---|---|" \
            {*}$unmet
    }
    lappend lines \
        "" \
        "## Pictures" \
        "" \
        "The layout of the cell from the GDS of the sign-off run, with a scale bar in um and the pins named.\
            M1 sits in its isolated p-well inside the guard ring at the bottom, the resistor array lies above it,\
            and CL on metal 3 and 4 lies over the array:" \
        "" \
        "!\[Layout of column_amp\](column_amp_layout.png)" \
        "" \
        "The gain at the $count points, with the limits of the gain row:" \
        "" \
        "!\[Gain at every point\](column_amp_gain.png)" \
        "" \
        "The noise after CDS at the $count points, referred to IN, with the limit of the noise row:" \
        "" \
        "!\[Noise after CDS at every point\](column_amp_noise.png)" \
        "" \
        "The noise density referred to IN at $typical on the extracted netlist, with IN held at its reset level.\
            It is the density at OUT over the gain from IN at each frequency.\
            The shaded band is the first lobe of the CDS weight \\|2 sin(\u03c0 f T_cds)\\|\u00b2, up to 1/T_cds,\
            and the dashed line marks the \u22123 dB frequency at the same point:" \
        "" \
        "!\[Noise density referred to IN\](column_amp_noise_spectrum.png)"
    return $lines
}

# Markdown text of the datasheet from the parsed inputs of the sign-off run
proc ::mulcas::datasheet::text {data} {
    set lines [introduction $data]
    lef_check [dict get $data lef] [dict get $data values]
    lappend lines {*}[pins_section [dict get $data lef] [dict get $data lef_path]] ""
    lappend lines "## Sizes" "" [sizes_table [dict get $data sizes] [dict get $data values]] ""
    lassign [judged_rows $data] table about unmet
    lappend lines {*}[figures_section $data $table $about]
    lappend lines {*}[closing $data $unmet]
    return "[join $lines \n]\n"
}

# Lines that differ between two datasheet texts, as line number, first and second.
# Lines that both texts share are matched first, so one added line does not shift the rest.
proc ::mulcas::datasheet::compare {first second} {
    package require struct::list
    set left [split [string trimright $first \n] \n]
    set right [split [string trimright $second \n] \n]
    lassign [::struct::list longestCommonSubsequence $left $right] shared_left shared_right
    set pairs [lmap one $shared_left other $shared_right {list $one $other}]
    lappend pairs [list [llength $left] [llength $right]]

    # Pair the lines of each gap between shared lines in order
    set differences {}
    set from_left 0
    set from_right 0
    foreach pair $pairs {
        lassign $pair to_left to_right
        set gone [lrange $left $from_left [expr {$to_left - 1}]]
        set come [lrange $right $from_right [expr {$to_right - 1}]]
        set count [expr {max([llength $gone], [llength $come])}]
        for {set index 0} {$index < $count} {incr index} {
            set one [expr {$index < [llength $gone] ? [lindex $gone $index] : "(no line)"}]
            set other [expr {$index < [llength $come] ? [lindex $come $index] : "(no line)"}]
            set number [expr {$index < [llength $gone] ? $from_left + $index + 1 : $to_left + 1}]
            lappend differences [list $number $one $other]
        }
        set from_left [expr {$to_left + 1}]
        set from_right [expr {$to_right + 1}]
    }
    return $differences
}

# Path of a program on PATH, or an error
proc ::mulcas::datasheet::program {name advice} {
    if {[info exists ::env(PATH)]} {
        foreach folder [split $::env(PATH) :] {
            if {$folder eq ""} {
                continue
            }
            set path [file join $folder $name]
            if {[file isfile $path] && [file executable $path]} {
                return $path
            }
        }
    }
    return -code error -errorcode {MULCAS DATASHEET} "$name is not on the PATH: $advice"
}

# Check that a file was written as a PNG
proc ::mulcas::datasheet::check_png {path maker} {
    variable png_signature
    if {![file isfile $path] || [file size $path] == 0} {
        return -code error -errorcode {MULCAS DATASHEET} "$maker wrote no $path"
    }
    set channel [open $path rb]
    set head [read $channel 8]
    close $channel
    if {$head ne $png_signature} {
        return -code error -errorcode {MULCAS DATASHEET} "$path from $maker is not a PNG"
    }
}

# Write a text file in UTF-8
proc ::mulcas::datasheet::save {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    fconfigure $channel -encoding utf-8 -translation lf
    puts -nonewline $channel $text
    close $channel
}

# Run a gnuplot script and check its picture
proc ::mulcas::datasheet::gnuplot {script png} {
    set program [program gnuplot "install gnuplot-nox"]
    file delete $png
    if {[catch {exec $program $script 2>@1} output]} {
        set output [string trim [regsub {\n?child process exited abnormally$} $output {}]]
        return -code error -errorcode {MULCAS DATASHEET} "gnuplot failed on $script: $output"
    }
    check_png $png gnuplot
}

# Quote a text for gnuplot
proc ::mulcas::datasheet::quoted {text} {
    return "\"[string map {\\ \\\\ \" \\\"} $text]\""
}

# Figures of one row at every point, drawn with its limits
proc ::mulcas::datasheet::sweep_plot {values row points folder png title label} {
    set summary [summary $values $row $points]
    if {[dict get $summary kind] ne "sweep"} {
        return -code error -errorcode {MULCAS DATASHEET} "row [dict get $row name] has no figure at every point"
    }
    set name [dict get $row name]
    file mkdir $folder
    set data [file join $folder $name.dat]
    set rows {}
    set index 0
    foreach {point value} [dict get $summary figures] {
        lappend rows "$index [quoted [place $point $points]] $value"
        incr index
    }
    save $data "[join $rows \n]\n"

    # Leave room for the limits inside the frame
    set low [lindex [dict get $summary least] 0]
    set high [lindex [dict get $summary greatest] 0]
    set limits {}
    foreach {key words} {min minimum max maximum} {
        if {[dict exists $row $key]} {
            set bound [dict get $row $key]
            set low [expr {min($low, $bound)}]
            set high [expr {max($high, $bound)}]
            lappend limits "$bound with lines dashtype 2 linewidth 2 linecolor rgb \"#c03030\"\
                title [quoted "$words $bound [dict get $row unit]"]"
        }
    }
    set pad [expr {0.12 * ($high - $low) + 1e-12}]

    set script [file join $folder $name.gp]
    save $script [join [list \
        "set terminal pngcairo size 640,360 font \"sans,9\"" \
        "set encoding utf8" \
        "set output [quoted $png]" \
        "set termoption noenhanced" \
        "set title [quoted $title]" \
        "set ylabel [quoted $label]" \
        "set xrange \[-0.5:[expr {$index - 0.5}]\]" \
        "set yrange \[[format %.6g [expr {$low - $pad}]]:[format %.6g [expr {$high + $pad}]]\]" \
        "set xtics rotate by 45 right" \
        "set grid ytics" \
        "set key outside top center horizontal" \
        "set bmargin 7" \
        "plot [quoted $data] using 1:3:xtic(2) with linespoints pointtype 7 linecolor rgb \"#2050a0\" title \"extracted layout\", [join $limits {, }]" \
        ""] \n]
    gnuplot $script $png
}

# Layout picture with KLayout, its parts found through the resistor array's plan of the sizes
proc ::mulcas::datasheet::layout_plot {gds sizes png work} {
    variable home
    if {![info exists ::env(PYTHON_EXE)] || $::env(PYTHON_EXE) eq ""} {
        return -code error -errorcode {MULCAS DATASHEET} "PYTHON_EXE is not set: name a Python that has the klayout module"
    }
    file delete $png

    # Write the role of every place of the array
    set plan [file join $work array_plan.txt]
    set lines {}
    foreach unit [dict get [::mulcas::column_amp::array::plan $sizes] units] {
        lappend lines "[dict get $unit role] [dict get $unit row] [dict get $unit column]"
    }
    save $plan "[join $lines \n]\n"

    set script [file join $home layout render.py]
    set status [catch {exec $::env(PYTHON_EXE) $script $gds $png $plan 2>@1} output]
    set output [regsub {\n?child process exited abnormally$} $output {}]
    foreach line [split [string trim $output] \n] {
        puts "  $line"
    }
    if {$status} {
        return -code error -errorcode {MULCAS DATASHEET} "the layout picture failed: [lindex [split [string trim $output] \n] end]"
    }
    check_png $png "layout/render.py"
}

# Noise density at the typical point on the extracted netlist, as frequency, density referred to IN and at OUT
proc ::mulcas::datasheet::spectrum_run {values points netlist spec_path parameters folder} {
    variable home
    variable spectrum_lines
    variable noise_match
    foreach path [list $netlist $parameters] {
        if {![file readable $path]} {
            return -code error -errorcode {MULCAS DATASHEET} "$path is missing"
        }
    }
    set texts {}
    foreach path [list [file join $home benches noise.spice] $netlist $parameters] {
        set channel [open $path r]
        lappend texts [read $channel]
        close $channel
    }
    lassign $texts bench extracted parameter_text

    # Add the spectrum to the bench's own analyses
    set marker "\n.endc"
    set place [string last $marker $bench]
    if {$place < 0} {
        return -code error -errorcode {MULCAS DATASHEET} "the noise bench has no .endc"
    }
    set bench "[string range $bench 0 $place][string trim $spectrum_lines][string range $bench $place end]"

    set typical [::mulcas::corners::typical $points]
    set spec [::mulcas::spec::read $spec_path]
    set deck [::mulcas::netlist::deck $typical [dict get $spec vdd] $bench $parameter_text $extracted $spec_path]
    set run [file join $folder spectrum]
    file delete -force $run
    set figures [dict get [::mulcas::ngspice::run [list spectrum $run $deck] "spectrum"] spectrum]

    # Check the run against the sign-off figure at the same point
    set point [dict get $typical point]
    set signed [::mulcas::results::figure $values noise $point]
    if {![dict exists $figures vn_cds_uv]} {
        return -code error -errorcode {MULCAS DATASHEET} "the spectrum run printed no vn_cds_uv"
    }
    set ratio [expr {[dict get $figures vn_cds_uv] / $signed}]
    puts [format "  noise after CDS at %s: %.4g uV, sign-off %.4g uV, ratio %.4f" \
        $point [dict get $figures vn_cds_uv] $signed $ratio]
    if {abs($ratio - 1.0) > $noise_match} {
        return -code error -errorcode {MULCAS DATASHEET} \
            "the spectrum run gives [dict get $figures vn_cds_uv] uV at $point, the sign-off run $signed uV"
    }

    # Keep the frequency and both densities of every row
    set data [file join $folder spectrum.dat]
    set rows [spectrum_rows [file join $run spectrum.txt]]
    save $data "[join $rows \n]\n"
    puts "  [llength $rows] frequencies from [lindex $rows 0 0] Hz to [lindex $rows end 0] Hz"
    return $data
}

# Rows of frequency, density referred to IN and density at OUT, from the spectrum run's table
proc ::mulcas::datasheet::spectrum_rows {path} {
    set rows {}
    foreach row [::mulcas::ngspice::table $path] {
        if {[llength $row] != 3} {
            return -code error -errorcode {MULCAS DATASHEET} "[file tail $path] has a row of [llength $row] value(s), not 3"
        }
        lassign $row frequency output input
        if {$frequency <= 0 || $output <= 0 || $input <= 0} {
            return -code error -errorcode {MULCAS DATASHEET} \
                "[file tail $path] has $output V/sqrt(Hz) at OUT and $input V/sqrt(Hz) at IN at $frequency Hz"
        }
        lappend rows [list $frequency $input $output]
    }
    return $rows
}

# Picture of the noise density referred to IN, with the CDS band and the pole of the typical point
proc ::mulcas::datasheet::spectrum_plot {values points netlist spec_path parameters folder png figures} {
    set point [dict get [::mulcas::corners::typical $points] point]
    foreach {bench figure} {noise tcds_us gain f3db_khz} {
        if {![dict exists $figures $bench $figure $point]} {
            return -code error -errorcode {MULCAS DATASHEET} "the $bench bench gives no $figure at $point"
        }
    }
    set data [spectrum_run $values $points $netlist $spec_path $parameters $folder]
    set lobe [expr {1e6 / [dict get $figures noise tcds_us $point]}]
    set pole [expr {1e3 * [dict get $figures gain f3db_khz $point]}]
    set script [file join $folder spectrum.gp]
    save $script [join [list \
        "set terminal pngcairo size 640,400 font \"sans,9\"" \
        "set encoding utf8" \
        "set output [quoted $png]" \
        "set termoption noenhanced" \
        "set title [quoted "Noise density referred to IN at [place $point $points], extracted netlist"]" \
        "set xlabel \"frequency (Hz)\"" \
        "set ylabel \"noise density referred to IN (V/\u221aHz)\"" \
        "set logscale xy" \
        "set format x \"%.0s%c\"" \
        "set format y \"%.0s%c\"" \
        "set grid xtics ytics" \
        "set key off" \
        "set object 1 rect from graph 0, graph 0 to first [format %.6g $lobe], graph 1 behind\
            fillcolor rgb \"#dce7f5\" fillstyle solid 1.0 noborder" \
        "set label 1 [quoted "CDS band, first lobe up to 1/T_cds = [engineering $lobe Hz]"] at graph 0.03, graph 0.06" \
        "set arrow 1 from first [format %.6g $pole], graph 0 to first [format %.6g $pole], graph 1 nohead\
            dashtype 2 linewidth 2 linecolor rgb \"#c03030\"" \
        "set label 2 [quoted "\u22123 dB at [engineering $pole Hz]"] at first [format %.6g [expr {1.3 * $pole}]], graph 0.92\
            textcolor rgb \"#c03030\"" \
        "plot [quoted $data] using 1:2 with lines linewidth 2 linecolor rgb \"#2050a0\"" \
        ""] \n]
    gnuplot $script $png
}

# Inputs of the views of one build, by name
proc ::mulcas::datasheet::inputs {name limits} {
    set results [file join build signoff $name]
    return [dict create \
        limits $limits \
        configuration [file join signoff $name.toml] \
        pending [file join signoff pending] \
        report [file join $results report.json] \
        values [file join $results spec values.csv] \
        runs [file join $results spec] \
        extracted [file join $results netlists $name.spice] \
        schematic [file join cells $name.spice] \
        lef [file join lef $name.lef] \
        noise_bench [file join benches noise.spice] \
        sizes [file join build $name sizes.tcl] \
        parameters [file join benches $name.param] \
        gds [file join build $name column_amp.gds]]
}

# Parsed inputs of the datasheet
proc ::mulcas::datasheet::gather {inputs} {
    variable home
    set points [::mulcas::corners::read [dict get $inputs limits]]
    return [dict create \
        values [::mulcas::results::values [dict get $inputs values]] \
        report [::mulcas::results::report [dict get $inputs report]] \
        rows [rows [dict get $inputs limits] [dict get $inputs configuration]] \
        points $points \
        corners [corner_list [dict get $inputs limits] $points] \
        sizes [::mulcas::cli::load [dict get $inputs sizes] "size"] \
        pending [pending [dict get $inputs pending]] \
        hashes [hashes [list [dict get $inputs schematic] [dict get $inputs noise_bench]]] \
        revision [revision $home] \
        lef [lef_read [dict get $inputs lef]] \
        lef_path [dict get $inputs lef] \
        figures [characteristic_figures [dict get $inputs runs] $points] \
        band [band [dict get $inputs noise_bench]]]
}

# Datasheet text of the sign-off run, from the inputs
proc ::mulcas::datasheet::regenerate {inputs} {
    return [text [gather $inputs]]
}

# Datasheet and its four pictures into a folder, with the work files in another
proc ::mulcas::datasheet::views {inputs spec_path output work} {
    set data [gather $inputs]
    set text [text $data]
    set values [dict get $data values]
    set points [dict get $data points]
    file mkdir $output $work

    puts "views: layout picture"
    layout_plot [dict get $inputs gds] [dict get $data sizes] [file join $output column_amp_layout.png] $work

    # Draw the gain and noise rows at every point
    foreach {name title label} {
        gain  "Gain at every corner and temperature"            "gain (V/V)"
        noise "Noise after CDS at every corner and temperature" "noise referred to IN (uVrms)"
    } {
        puts "views: $name plot"
        set found [lsearch -inline -exact -index 1 [lmap row [dict get $data rows] {list $row [dict get $row name]}] $name]
        if {$found eq ""} {
            return -code error -errorcode {MULCAS DATASHEET} "the limits have no row $name"
        }
        sweep_plot $values [lindex $found 0] $points $work [file join $output column_amp_$name.png] $title $label
    }

    puts "views: noise spectrum"
    spectrum_plot $values $points [dict get $inputs extracted] $spec_path [dict get $inputs parameters] \
        $work [file join $output column_amp_noise_spectrum.png] [dict get $data figures]

    set path [file join $output column_amp_datasheet.md]
    save $path $text
    foreach name {datasheet.md layout.png gain.png noise.png noise_spectrum.png} {
        puts "views: wrote [file join $output column_amp_$name], [file size [file join $output column_amp_$name]] bytes"
    }
    return $path
}

# Differences between a committed datasheet and the one regenerated from the inputs.
# The line that names the commit is left out, because no commit can name itself.
proc ::mulcas::datasheet::check {inputs committed} {
    if {![file readable $committed]} {
        return -code error -errorcode {MULCAS DATASHEET} "$committed is missing: run make datasheet"
    }
    set channel [open $committed r]
    fconfigure $channel -encoding utf-8
    set old [read $channel]
    close $channel
    lassign [without_commit $old] old old_line
    lassign [without_commit [regenerate $inputs]] new new_line
    puts "datasheet: the line that names the commit is left out of the comparison"
    puts "  committed:   [expr {$old_line eq "" ? "(no such line)" : $old_line}]"
    puts "  regenerated: $new_line"

    set differences [compare $old $new]
    foreach difference $differences {
        lassign $difference number one other
        puts "datasheet: line $number differs"
        puts "  committed:   $one"
        puts "  regenerated: $other"
    }
    if {[llength $differences] == 0} {
        puts "datasheet: $committed matches the sign-off run"
    }
    return $differences
}
