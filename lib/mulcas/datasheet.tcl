# Datasheet parts

namespace eval ::mulcas::datasheet {
    variable home [file dirname [file dirname [file dirname [file normalize [info script]]]]]

    # Largest LEF to layout difference, um
    variable lef_match 0.0005

    # Commit line, left out of a check
    variable commit_pattern {^The views were made from commit `[0-9a-f]{40}`(\.|, with uncommitted changes in [0-9]+ files?: .+\.)$}
    variable commit_stand_in "The views were made from commit (left out of the comparison)."

    # Paths the views write
    # Their changes do not count as changed inputs.
    variable outputs {doc/ models/}

    variable png_signature "\x89PNG\r\n\x1a\n"
}

# Required key path
proc ::mulcas::datasheet::need {data what args} {
    if {![dict exists $data {*}$args]} {
        return -code error -errorcode {MULCAS DATASHEET} "$what has no [join $args { }]"
    }
    return [dict get $data {*}$args]
}

# Limit rows, binding rows first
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

# Open items of one block, by item
proc ::mulcas::datasheet::pending {path owners} {
    if {[llength $owners] == 0} {
        return -code error -errorcode {MULCAS DATASHEET} "no owner names to pick the lines of $path by"
    }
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

# Open item reason
# The figures that a reason restates are dropped, because values.csv gives them.
proc ::mulcas::datasheet::reason {name text} {
    set split [string first "; " $text]
    set restated [expr {[string first "row $name " $text] == 0 || [string first "stretch row $name " $text] == 0}]
    if {$restated && $split >= 0} {
        set text [string range $text [expr {$split + 2}] end]
    }
    return "[string toupper [string index $text 0]][string range $text 1 end]"
}

# SHA-256 by path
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

# Corner names in limit order
proc ::mulcas::datasheet::corners {points} {
    set names {}
    foreach point $points {
        if {[dict get $point name] ni $names} {
            lappend names [dict get $point name]
        }
    }
    return $names
}

# Points of a row
# A row at one place gives no point names.
proc ::mulcas::datasheet::places {row points} {
    set result {}
    foreach corner [corners $points] {
        foreach temperature [dict get $row at] {
            lappend result [::mulcas::results::point $corner $temperature]
        }
    }
    return $result
}

# Row summary over the points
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

# Least and greatest place-value pairs
# Each comes back as value and place, and a tie keeps the first place.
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

# Margin as a share of the limit
# The share is negative when the figure fails the limit, and empty for a limit of zero.
proc ::mulcas::datasheet::margin {figure limit side} {
    if {$limit == 0} {
        return ""
    }
    if {$side eq "min"} {
        return [expr {($figure - $limit) / abs($limit)}]
    }
    return [expr {($limit - $figure) / abs($limit)}]
}

# Status and margins of a row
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

# Decimals at the size of the limit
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

# Fixed-point text
# A negative zero loses its sign, and a minus sign replaces the hyphen.
proc ::mulcas::datasheet::fixed {value decimals} {
    set text [format "%.*f" $decimals $value]
    if {[regexp {^-0\.?0*$} $text]} {
        set text [string range $text 1 end]
    }
    return [string map [list - \u2212] $text]
}

# Unit as written
proc ::mulcas::datasheet::unit {row} {
    return [string map [list um2 "um\u00b2"] [dict get $row unit]]
}

# Corner and temperature of a point
proc ::mulcas::datasheet::place {name points} {
    foreach point $points {
        if {[dict get $point point] eq $name} {
            set temperature [string map [list - \u2212] [dict get $point temp]]
            return "[dict get $point name], $temperature \u00b0C"
        }
    }
    return $name
}

# Limit in words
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

# Margins in percent, minimum first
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

# Figure with unit
proc ::mulcas::datasheet::figure {value row} {
    return [string trim "[fixed $value [decimals $row]] [unit $row]"]
}

# Figure with unit and place
proc ::mulcas::datasheet::at {pair row points} {
    lassign $pair value name
    return "[figure $value $row] ([place $name $points])"
}

# Figures, least to greatest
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

# Specification table line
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

# Row statuses of report.json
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

# Layout width, height and area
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

# Figures of one bench, by figure and point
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

# Characteristics entries
proc ::mulcas::datasheet::entries {entries} {
    if {[catch {llength $entries} count] || $count % 5 != 0} {
        return -code error -errorcode {MULCAS DATASHEET} \
            "the block's characteristics are not in fives of bench, figure, unit, name and meaning"
    }
    return $entries
}

# Figures of every bench, by bench, figure and point
proc ::mulcas::datasheet::characteristic_figures {folder entries points} {
    set names [dict create]
    foreach {bench figure unit name about} [entries $entries] {
        dict lappend names $bench $figure
    }
    set result [dict create]
    dict for {bench figures} $names {
        dict set result $bench [bench_figures $folder $bench $figures $points]
    }
    return $result
}

# Decimals for four significant digits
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

# Characteristics table line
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

# Characteristics table
proc ::mulcas::datasheet::characteristics_table {entries figures points} {
    set lines [list \
        "| Characteristic | Minimum | Typical | Maximum | Measured as |" \
        "|---|---|---|---|---|"]
    foreach {bench figure unit name about} [entries $entries] {
        lappend lines [characteristic [list $bench $figure $unit $name $about] $figures $points]
    }
    return $lines
}

# LEF statement numbers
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

# LEF macro reader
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

# Whole-macro checks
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

# LEF size against the layout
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

# Point in um
proc ::mulcas::datasheet::point {x y} {
    return "[fixed $x 3], [fixed $y 3]"
}

# Pins section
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

# Corners with supply and temperatures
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

# Corner table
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

# Commit and changed files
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

# Changed paths of git status
# Paths that the views write are left out.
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

# Commit line
proc ::mulcas::datasheet::commit_line {revision} {
    set line "The views were made from commit `[dict get $revision commit]`"
    set changed [dict get $revision changed]
    if {[llength $changed] == 0} {
        return "$line."
    }
    set files [expr {[llength $changed] == 1 ? "file" : "files"}]
    return "$line, with uncommitted changes in [llength $changed] $files: [join [lmap path $changed {string cat ` $path `}] {, }]."
}

# Text without its commit line
# The replaced line comes back beside the text.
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

# Row tables
# Every row is judged and checked against the report on the way.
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

# Opening of a datasheet
# The first hash must be the schematic's.
proc ::mulcas::datasheet::opening {block data} {
    set title [need $block "the block" title]
    set command [need $block "the block" command]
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
        "# $title" \
        "" \
        "The figures and pictures come from `$command`, whose verdict was [dict get $report verdict].\
            It ran on the committed schematic `$schematic` with SHA-256 `[dict get $hashes $schematic]`." \
        "" \
        [commit_line [dict get $data revision]] \
        ""]
}

# Corners and specification sections
proc ::mulcas::datasheet::specification_section {data table about} {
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
        ""]
}

# Rows not met section
proc ::mulcas::datasheet::unmet_section {unmet} {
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
    lappend lines ""
    return $lines
}

# Input paths of one build
# A block's own files must not take the key of a shared one.
proc ::mulcas::datasheet::inputs {block name limits} {
    set cell [need $block "the block" cell]
    set results [file join build signoff $name]
    set inputs [dict create \
        limits $limits \
        configuration [file join signoff $name.toml] \
        pending [file join signoff pending] \
        report [file join $results report.json] \
        values [file join $results spec values.csv] \
        runs [file join $results spec] \
        extracted [file join $results netlists $name.spice] \
        schematic [file join cells $name.spice] \
        lef [file join lef $name.lef] \
        sizes [file join build $name sizes.tcl] \
        parameters [file join benches $name.param] \
        gds [file join build $name $cell.gds]]
    dict for {key path} [need $block "the block" files] {
        if {[dict exists $inputs $key]} {
            return -code error -errorcode {MULCAS DATASHEET} "the block's file '$key' has the name of a shared input"
        }
        dict set inputs $key $path
    }
    return $inputs
}

# Parsed inputs of a datasheet
proc ::mulcas::datasheet::gather {block inputs} {
    variable home
    set owners [need $block "the block" owners]
    set entries [need $block "the block" characteristics]
    set hashed [lmap key [need $block "the block" hashed] {need $inputs "the list of inputs" $key}]
    set points [::mulcas::corners::read [dict get $inputs limits]]
    return [dict create \
        values [::mulcas::results::values [dict get $inputs values]] \
        report [::mulcas::results::report [dict get $inputs report]] \
        rows [rows [dict get $inputs limits] [dict get $inputs configuration]] \
        points $points \
        corners [corner_list [dict get $inputs limits] $points] \
        sizes [::mulcas::cli::load [dict get $inputs sizes] "size"] \
        pending [pending [dict get $inputs pending] $owners] \
        hashes [hashes $hashed] \
        revision [revision $home] \
        lef [lef_read [dict get $inputs lef]] \
        lef_path [dict get $inputs lef] \
        figures [characteristic_figures [dict get $inputs runs] $entries $points]]
}

# Differing lines of two texts
# Shared lines are matched first, so one added line does not shift the rest.
# Each difference is a line number, the first text's line and the second's.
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

# Committed datasheet against a regenerated one
# The regenerating command runs after the committed file is found. The line that names
# the commit is left out, because no commit can name itself.
proc ::mulcas::datasheet::check {regenerate committed} {
    if {![file readable $committed]} {
        return -code error -errorcode {MULCAS DATASHEET} "$committed is missing: run make datasheet"
    }
    set channel [open $committed r]
    fconfigure $channel -encoding utf-8
    set old [read $channel]
    close $channel
    lassign [without_commit $old] old old_line
    lassign [without_commit [{*}$regenerate]] new new_line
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

# Program on PATH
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

# PNG check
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

# UTF-8 text file
proc ::mulcas::datasheet::save {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    fconfigure $channel -encoding utf-8 -translation lf
    puts -nonewline $channel $text
    close $channel
}

# Gnuplot run
proc ::mulcas::datasheet::gnuplot {script png} {
    set program [program gnuplot "install gnuplot-nox"]
    file delete $png
    if {[catch {exec $program $script 2>@1} output]} {
        set output [string trim [regsub {\n?child process exited abnormally$} $output {}]]
        return -code error -errorcode {MULCAS DATASHEET} "gnuplot failed on $script: $output"
    }
    check_png $png gnuplot
}

# Gnuplot string
proc ::mulcas::datasheet::quoted {text} {
    return "\"[string map {\\ \\\\ \" \\\"} $text]\""
}

# Row figures at every point, with the limits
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

# Row by name
proc ::mulcas::datasheet::named_row {rows name} {
    foreach row $rows {
        if {[dict get $row name] eq $name} {
            return $row
        }
    }
    return -code error -errorcode {MULCAS DATASHEET} "the limits have no row $name"
}

# Layout picture from a KLayout script
proc ::mulcas::datasheet::layout_plot {script gds png arguments} {
    if {![info exists ::env(PYTHON_EXE)] || $::env(PYTHON_EXE) eq ""} {
        return -code error -errorcode {MULCAS DATASHEET} "PYTHON_EXE is not set: name a Python that has the klayout module"
    }
    file delete $png
    set status [catch {exec $::env(PYTHON_EXE) $script $gds $png {*}$arguments 2>@1} output]
    set output [regsub {\n?child process exited abnormally$} $output {}]
    foreach line [split [string trim $output] \n] {
        puts "  $line"
    }
    if {$status} {
        return -code error -errorcode {MULCAS DATASHEET} "the layout picture failed: [lindex [split [string trim $output] \n] end]"
    }
    check_png $png [file join [file tail [file dirname $script]] [file tail $script]]
}
