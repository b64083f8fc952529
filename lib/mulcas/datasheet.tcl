# Column amplifier datasheet

namespace eval ::mulcas::datasheet {
    variable home [file dirname [file dirname [file dirname [file normalize [info script]]]]]

    # Sign-off command whose figures the datasheet shows
    variable command "signoff run signoff/column_amp.toml"

    # Project names that a line of signoff/pending may carry for this block
    variable owners {mulcas column_amp}

    # Largest disagreement between the spectrum run and the sign-off noise at tt, 27 C
    variable noise_match 0.01

    # Extra analysis that the spectrum picture is drawn from
    variable spectrum_lines {
noise v(out) vsig dec 20 1 1g
setplot previous
wrdata spectrum.txt onoise_spectrum
    }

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

    # Find the least and the greatest, the first point on a tie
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
    return [dict create kind $kind figures $figures typical [list [dict get $figures $typical] $typical] \
        least $least greatest $greatest]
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

# Figure of a row with its place
proc ::mulcas::datasheet::at {pair row points} {
    lassign $pair value name
    return "[fixed $value [decimals $row]] ([place $name $points])"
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
    set digits [decimals $row]
    if {[dict get $summary kind] eq "single"} {
        lassign [dict get $summary typical] value name
        set cells [list "" "[fixed $value $digits] ([place $name $points])" ""]
    } else {
        set cells [list [at [dict get $summary least] $row $points] \
            [fixed [lindex [dict get $summary typical] 0] $digits] \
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

    # Take the drawn width and area from the sign-off run
    foreach name {width area} {
        if {![dict exists $values $name points] || [dict size [dict get $values $name points]] != 1} {
            return -code error -errorcode {MULCAS DATASHEET} "values.csv has no single figure for row $name"
        }
        set drawn($name) [lindex [dict get $values $name points] 1]
    }
    if {$drawn(width) <= 0} {
        return -code error -errorcode {MULCAS DATASHEET} "values.csv gives a width of $drawn(width) um"
    }
    set height [expr {$drawn(area) / $drawn(width)}]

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

# Markdown text of the datasheet; the hashes are those of the schematic and the sizes, in that order
proc ::mulcas::datasheet::text {values report rows points sizes pending hashes} {
    variable command
    if {[dict size $hashes] != 2} {
        return -code error -errorcode {MULCAS DATASHEET} "the SHA-256 of the schematic and of the sizes are needed, [dict size $hashes] given"
    }
    lassign [dict keys $hashes] schematic sizes_path
    set verdict [dict get $report verdict]

    # Stop when the committed schematic is not the one that was signed off
    if {[dict exists $report inputs $schematic]
        && [dict get $report inputs $schematic] ne [dict get $hashes $schematic]} {
        return -code error -errorcode {MULCAS DATASHEET} \
            "$schematic has changed since the sign-off run: SHA-256 [dict get $hashes $schematic], the run saw [dict get $report inputs $schematic]"
    }

    # Judge every row and check it against the report
    set reported [reported $report]
    set table {}
    set about {}
    set unmet {}
    foreach row $rows {
        set name [dict get $row name]
        set summary [summary $values $row $points]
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

    set typical [place [dict get [::mulcas::corners::typical $points] point] $points]
    set count [llength $points]
    set lines [list \
        "<!-- Generated by mulcas views from the sign-off run. Regenerate it with make datasheet rather than edit it. -->" \
        "" \
        "# Column amplifier datasheet" \
        "" \
        "The figures and pictures come from `$command`, whose verdict was $verdict.\
            It ran on the committed schematic `$schematic` with SHA-256 `[dict get $hashes $schematic]`\
            and on the sizes `$sizes_path` with SHA-256 `[dict get $hashes $sizes_path]`." \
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
        "" \
        "## Sizes" \
        "" \
        [sizes_table $sizes $values] \
        "" \
        "## Specification" \
        "" \
        "Each row is measured on the netlist extracted from the layout, at the $count points of the locked limits\
            (every process corner at each temperature of the row).\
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
        "## Rows not met" \
        ""]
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
        "The layout of the cell, with M1 in its isolated p-well at the bottom, the resistor array above it and CL on metal 3 and 4:" \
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
        "The noise density at OUT at $typical on the extracted netlist, with IN held at its reset level:" \
        "" \
        "!\[Output noise spectrum\](column_amp_noise_spectrum.png)"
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

# Layout picture with KLayout
proc ::mulcas::datasheet::layout_plot {gds png} {
    variable home
    if {![info exists ::env(PYTHON_EXE)] || $::env(PYTHON_EXE) eq ""} {
        return -code error -errorcode {MULCAS DATASHEET} "PYTHON_EXE is not set: name a Python that has the klayout module"
    }
    file delete $png
    set script [file join $home layout render.py]
    set status [catch {exec $::env(PYTHON_EXE) $script $gds $png 2>@1} output]
    set output [regsub {\n?child process exited abnormally$} $output {}]
    foreach line [split [string trim $output] \n] {
        puts "  $line"
    }
    if {$status} {
        return -code error -errorcode {MULCAS DATASHEET} "the layout picture failed: [lindex [split [string trim $output] \n] end]"
    }
    check_png $png "layout/render.py"
}

# Output noise density at the typical point on the extracted netlist, and its picture
proc ::mulcas::datasheet::spectrum_plot {values points netlist spec_path parameters folder png} {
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

    # Keep the frequency and the density of every row
    set data [file join $folder spectrum.dat]
    set rows {}
    foreach row [::mulcas::ngspice::table [file join $run spectrum.txt]] {
        if {[llength $row] < 2} {
            return -code error -errorcode {MULCAS DATASHEET} "spectrum.txt has a row of [llength $row] value(s)"
        }
        lassign $row frequency density
        if {$frequency <= 0 || $density <= 0} {
            return -code error -errorcode {MULCAS DATASHEET} "spectrum.txt has $density V/sqrt(Hz) at $frequency Hz"
        }
        lappend rows "$frequency $density"
    }
    save $data "[join $rows \n]\n"
    puts "  [llength $rows] frequencies from [lindex $rows 0 0] Hz to [lindex $rows end 0] Hz"

    set script [file join $folder spectrum.gp]
    save $script [join [list \
        "set terminal pngcairo size 640,360 font \"sans,9\"" \
        "set encoding utf8" \
        "set output [quoted $png]" \
        "set termoption noenhanced" \
        "set title [quoted "Output noise density at [place $point $points], extracted netlist"]" \
        "set xlabel \"frequency (Hz)\"" \
        "set ylabel \"noise density at OUT (V/sqrt(Hz))\"" \
        "set logscale xy" \
        "set format x \"1e%T\"" \
        "set format y \"1e%T\"" \
        "set grid xtics ytics" \
        "set key off" \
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
        extracted [file join $results netlists $name.spice] \
        schematic [file join cells $name.spice] \
        sizes [file join build $name sizes.tcl] \
        parameters [file join benches $name.param] \
        gds [file join build $name column_amp.gds]]
}

# Datasheet text of the sign-off run, from the inputs
proc ::mulcas::datasheet::regenerate {inputs} {
    set values [::mulcas::results::values [dict get $inputs values]]
    set report [::mulcas::results::report [dict get $inputs report]]
    set rows [rows [dict get $inputs limits] [dict get $inputs configuration]]
    set points [::mulcas::corners::read [dict get $inputs limits]]
    set sizes [::mulcas::cli::load [dict get $inputs sizes] "size"]
    set pending [pending [dict get $inputs pending]]
    set hashes [hashes [list [dict get $inputs schematic] [dict get $inputs sizes]]]
    return [text $values $report $rows $points $sizes $pending $hashes]
}

# Datasheet and its four pictures into a folder, with the work files in another
proc ::mulcas::datasheet::views {inputs spec_path output work} {
    set text [regenerate $inputs]
    set values [::mulcas::results::values [dict get $inputs values]]
    set rows [rows [dict get $inputs limits] [dict get $inputs configuration]]
    set points [::mulcas::corners::read [dict get $inputs limits]]
    file mkdir $output $work

    puts "views: layout picture"
    layout_plot [dict get $inputs gds] [file join $output column_amp_layout.png]

    # Draw the gain and noise rows at every point
    foreach {name title label} {
        gain  "Gain at every corner and temperature"            "gain (V/V)"
        noise "Noise after CDS at every corner and temperature" "noise referred to IN (uVrms)"
    } {
        puts "views: $name plot"
        set found [lsearch -inline -exact -index 1 [lmap row $rows {list $row [dict get $row name]}] $name]
        if {$found eq ""} {
            return -code error -errorcode {MULCAS DATASHEET} "the limits have no row $name"
        }
        sweep_plot $values [lindex $found 0] $points $work [file join $output column_amp_$name.png] $title $label
    }

    puts "views: noise spectrum"
    spectrum_plot $values $points [dict get $inputs extracted] $spec_path [dict get $inputs parameters] \
        $work [file join $output column_amp_noise_spectrum.png]

    set path [file join $output column_amp_datasheet.md]
    save $path $text
    foreach name {datasheet.md layout.png gain.png noise.png noise_spectrum.png} {
        puts "views: wrote [file join $output column_amp_$name], [file size [file join $output column_amp_$name]] bytes"
    }
    return $path
}

# Differences between a committed datasheet and the one regenerated from the inputs
proc ::mulcas::datasheet::check {inputs committed} {
    if {![file readable $committed]} {
        return -code error -errorcode {MULCAS DATASHEET} "$committed is missing: run make datasheet"
    }
    set channel [open $committed r]
    fconfigure $channel -encoding utf-8
    set old [read $channel]
    close $channel
    set differences [compare $old [regenerate $inputs]]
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
