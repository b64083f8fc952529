# Datasheet tests

source [file join [file dirname [file normalize [info script]]] common.tcl]

set limits [file join $cases datasheet_limits.toml]
set config [file join $cases datasheet_config.toml]
set hashes {cells/column_amp.spice 5c4e0b1f build/column_amp/sizes.tcl 0123abcd}

# Inputs of the small run
proc small {} {
    global cases limits config
    return [dict create \
        values [::mulcas::results::values [file join $cases datasheet_values.csv]] \
        report [::mulcas::results::report [file join $cases datasheet_report.json]] \
        rows [::mulcas::datasheet::rows $limits $config] \
        points [::mulcas::corners::read $limits] \
        sizes [::mulcas::cli::load [file join $cases datasheet_sizes.tcl] size] \
        pending [::mulcas::datasheet::pending [file join $cases datasheet_pending]]]
}

# Datasheet text of the small run, with one input replaced
proc small_text {args} {
    set inputs [dict merge [small] [dict create hashes $::hashes] $args]
    dict with inputs {
        return [::mulcas::datasheet::text $values $report $rows $points $sizes $pending $hashes]
    }
}

# Row of a row list by name
proc row_named {rows name} {
    foreach row $rows {
        if {[dict get $row name] eq $name} {
            return $row
        }
    }
    error "no row $name"
}

# Lines of a text that start with a prefix
proc lines_of {text prefix} {
    return [lsearch -all -inline -glob [split $text \n] "$prefix*"]
}

# Folder on PATH holding one fake program
proc fake_path {name script} {
    global top run_root
    set folder [file join $run_root datasheet_fake_$name]
    file delete -force $folder
    file mkdir $folder
    if {$script ne ""} {
        set path [file join $folder gnuplot]
        set channel [open $path w]
        puts $channel "#!/bin/sh\n$script"
        close $channel
        file attributes $path -permissions 0755
    }
    return $folder
}

# Run a script with PATH set to one folder
proc with_path {folder script} {
    set saved $::env(PATH)
    set ::env(PATH) $folder
    set status [catch {uplevel 1 $script} result]
    set ::env(PATH) $saved
    return [expr {$status ? $result : "no error"}]
}

test datasheet-1.1 {rows come from the limits and the configuration, binding rows first} -body {
    set rows [::mulcas::datasheet::rows $limits $config]
    list [lmap row $rows {dict get $row name}] [lmap row $rows {dict get $row stretch}] \
         [dict get [row_named $rows gain] at] [dict get [row_named $rows area] at] [dict get [row_named $rows psrr] min]
} -result {{gain noise area follower_drop psrr width} {0 0 0 0 1 1} {-40 27} {} 30}

test datasheet-1.2 {a row without a bound, a row given twice and a missing file fail} -body {
    set unbounded [scratch unbounded.toml "\[\[spec\]\]\nname = \"gain\"\nunit = \"V/V\"\n"]
    set twice [scratch twice.toml "\[\[spec\]\]\nname = \"gain\"\nmax = 1\n\[\[spec\]\]\nname = \"gain\"\nmin = 0\n"]
    set none [scratch none.toml "kind = \"analog\"\n"]
    set crossed [scratch crossed.toml "\[\[spec\]\]\nname = \"gain\"\nmin = 9.5\nmax = 6.5\n"]
    list [failure {::mulcas::datasheet::rows $unbounded}] [failure {::mulcas::datasheet::rows $twice}] \
         [failure {::mulcas::datasheet::rows $none}] [failure {::mulcas::datasheet::rows [file join $cases no_such.toml]}] \
         [failure {::mulcas::datasheet::rows $crossed}]
} -match glob -result {{*unbounded.toml:1: row 'gain' has no min or max} {*twice.toml:4: row 'gain' is given twice} {no *spec* rows in *none.toml} {*no_such.toml: cannot read the limits} {*crossed.toml:1: row 'gain' has its min above its max}}

test datasheet-1.3 {pending gives this block's reasons only, and a garbled or missing file fails} -body {
    set reasons [::mulcas::datasheet::pending [file join $cases datasheet_pending]]
    set garbled [scratch garbled_pending "# open items\nmulcas:bench:psrr\n"]
    list $reasons [failure {::mulcas::datasheet::pending $garbled}] \
         [failure {::mulcas::datasheet::pending [file join $cases no_such_pending]}]
} -match glob -result {{psrr {stretch row psrr is unmet at 17.91 dB against 30 dB; RD couples VDD to OUT with a gain near 0.98} datasheet {not written yet}} {*garbled_pending:2: not NAME:CHECK:ITEM and a reason} {*no_such_pending is missing}}

test datasheet-1.4 {a reason drops the figures that it restates, and is kept whole otherwise} -body {
    list [::mulcas::datasheet::reason psrr "stretch row psrr is unmet at 17.9 dB; the topology caps it"] \
         [::mulcas::datasheet::reason gain "row gain is unmet at 6.1 V/V; RD is short"] \
         [::mulcas::datasheet::reason psrr "the supply couples through RD; no sizing helps"] \
         [::mulcas::datasheet::reason psrr "stretch row psrr is out of reach"]
} -result {{The topology caps it} {RD is short} {The supply couples through RD; no sizing helps} {Stretch row psrr is out of reach}}

test datasheet-2.1 {the least and the greatest are found in both orders, with their points} -body {
    set rows [::mulcas::datasheet::rows $limits]
    set points [::mulcas::corners::read $limits]
    set result {}
    foreach order {{7.2 9.1} {9.1 7.2}} {
        lassign $order first last
        set values [dict create gain [dict create unit V/V points \
            [dict create tt_m40 $first tt_27 8.1 ss_rc_low_m40 8.3 ss_rc_low_27 $last]]]
        set summary [::mulcas::datasheet::summary $values [row_named $rows gain] $points]
        lappend result [dict get $summary least] [dict get $summary greatest] [dict get $summary typical]
    }
    set result
} -result {{7.2 tt_m40} {9.1 ss_rc_low_27} {8.1 tt_27} {7.2 ss_rc_low_27} {9.1 tt_m40} {8.1 tt_27}}

test datasheet-2.2 {margins of a max row, a min-max row and an unmet min row match the hand values} -body {
    set inputs [small]
    set result {}
    foreach name {noise gain psrr} {
        set row [row_named [dict get $inputs rows] $name]
        set summary [::mulcas::datasheet::summary [dict get $inputs values] $row [dict get $inputs points]]
        set judged [::mulcas::datasheet::judge $row $summary]
        lappend result [::mulcas::datasheet::margins $row $judged] [dict get $judged status]
    }

    # Work the same margins out by hand
    set hand [list [format %.1f%% [expr {100.0 * (45 - 37.6) / 45}]] \
        [format "%.1f%%, %.1f%%" [expr {100.0 * (7.2 - 6.5) / 6.5}] [expr {100.0 * (9.5 - 9.1) / 9.5}]] \
        [format %.1f%% [expr {100.0 * (17.91 - 30) / 30}]]]
    puts "  by hand: $hand"
    list $result $hand
} -result [list [list 16.4% met "10.8%, 4.2%" met "\u221240.3%" "stretch, unmet"] {16.4% {10.8%, 4.2%} -40.3%}]

test datasheet-2.3 {a missing row, a missing point and a single row at two places fail} -body {
    set inputs [small]
    set values [dict get $inputs values]
    set rows [dict get $inputs rows]
    set points [dict get $inputs points]
    set no_row [dict remove $values noise]
    set no_point [dict unset values gain points ss_rc_low_m40]
    set values [dict get $inputs values]
    set two_places [dict set values area points other 1.0]
    list [failure {::mulcas::datasheet::summary $no_row [row_named $rows noise] $points}] \
         [failure {::mulcas::datasheet::summary $no_point [row_named $rows gain] $points}] \
         [failure {::mulcas::datasheet::summary $two_places [row_named $rows area] $points}] \
         [failure {small_text values $no_point}]
} -result {{values.csv has no row noise} {values.csv has no gain at ss_rc_low_m40} {values.csv gives row area at 2 places, where the limits name one} {values.csv has no gain at ss_rc_low_m40}}

test datasheet-2.4 {decimals follow the larger bound, whichever side it is on} -body {
    list [::mulcas::datasheet::decimals {min 0.05 max 150}] [::mulcas::datasheet::decimals {min -150 max 0.05}] \
         [::mulcas::datasheet::decimals {max 0.005}] [::mulcas::datasheet::decimals {min 30}] \
         [::mulcas::datasheet::decimals {max 10000}] [::mulcas::datasheet::decimals {max 0}]
} -result {1 1 6 2 0 3}

test datasheet-3.1 {the text holds the run, the sizes and the rows of the small run} -body {
    set text [small_text]
    set result [list [lindex [split $text \n] 0]]
    foreach prefix {"The figures and pictures" "| M1 " "| CL " "| Cell " "| gain " "| noise " "| area " "| psrr " "| width " "!*Layout"} {
        lappend result {*}[lines_of $text $prefix]
    }
    set result
} -result [list \
    "<!-- Generated by mulcas views from the sign-off run. Regenerate it with make datasheet rather than edit it. -->" \
    "The figures and pictures come from `signoff run signoff/column_amp.toml`, whose verdict was OPEN. It ran on the committed schematic `cells/column_amp.spice` with SHA-256 `5c4e0b1f` and on the sizes `build/column_amp/sizes.tcl` with SHA-256 `0123abcd`." \
    "| M1 | sky130_fd_pr__nfet_g5v0d10v5 | W/L = 229.52/1.00 um in 8 fingers of 28.69 um |" \
    "| CL | sky130_fd_pr__cap_mim_m3_1 | 1 unit of 17.60 \u00d7 28.02 um |" \
    "| Cell | column_amp | 19.46 \u00d7 142.765 um, 2778 um\u00b2, in a column pitch of 20.00 um |" \
    "| gain | 6.5 to 9.5 V/V | 7.200 (ss_rc_low, 27 \u00b0C) | 8.120 | 9.100 (ss_rc_low, \u221240 \u00b0C) | 10.8%, 4.2% | met |" \
    "| gain | small-signal gain from IN to OUT at 1 kHz |" \
    "| noise | at most 45 uVrms | 27.65 (tt, \u221240 \u00b0C) | 31.88 | 37.60 (ss_rc_low, \u221240 \u00b0C) | 16.4% | met |" \
    "| noise | input-referred noise after correlated double sampling |" \
    "| area | at most 10000 um\u00b2 |  | 2778 (the bounding box of column_amp) |  | 72.2% | met |" \
    "| area | `column_amp.area_um2` |" \
    "| psrr | at least 30 dB | 17.91 (ss_rc_low, \u221240 \u00b0C) | 18.30 | 18.69 (tt, \u221240 \u00b0C) | \u221240.3% | stretch, unmet |" \
    "| psrr | gain from IN over gain from VDD, at 1 kHz |" \
    "| psrr | at least 30 dB | 17.91 dB (ss_rc_low, \u221240 \u00b0C) to 18.69 dB (tt, \u221240 \u00b0C) | RD couples VDD to OUT with a gain near 0.98 |" \
    "| width | at most 20 um |  | 19.46 (the bounding box of column_amp) |  | 2.7% | stretch, met |" \
    "| width | cell width across the column pitch |" \
    "!\[Layout of column_amp\](column_amp_layout.png)"]

test datasheet-3.2 {the text is the same when made again and names no folder of this machine} -body {
    set first [small_text]
    set second [small_text]
    list [string equal $first $second] [string first $top $first] [regexp {/work|/home|/tmp|20[0-9][0-9]-[0-9][0-9]-} $first]
} -result {1 -1 0}

test datasheet-3.3 {a report that disagrees, a changed schematic and an unmet row without a reason fail} -body {
    set inputs [small]
    set report [dict get $inputs report]
    set items [dict get $report checks spec items]
    lset items 0 [dict replace [lindex $items 0] status fail]
    set disagreeing [dict replace $report checks [dict create spec [dict create items $items]]]
    list [failure {small_text report $disagreeing}] \
         [failure {small_text hashes {cells/column_amp.spice 99 build/column_amp/sizes.tcl 0123abcd}}] \
         [failure {small_text pending {}}] \
         [failure {small_text hashes {cells/column_amp.spice 5c4e0b1f}}]
} -result {{report.json calls row gain unmet, but values.csv makes it met} {cells/column_amp.spice has changed since the sign-off run: SHA-256 99, the run saw 5c4e0b1f} {row psrr is not met and signoff/pending gives no reason for it} {the SHA-256 of the schematic and of the sizes are needed, 1 given}}

test datasheet-3.4 {a row that fails its limit is unmet, on either side} -body {
    set inputs [small]
    set values [dict get $inputs values]
    set rows [dict get $inputs rows]
    set points [dict get $inputs points]
    set result {}
    foreach figure {6.4 9.6} {
        set changed [dict set values gain points tt_27 $figure]
        set judged [::mulcas::datasheet::judge [row_named $rows gain] \
            [::mulcas::datasheet::summary $changed [row_named $rows gain] $points]]
        lappend result [dict get $judged status] [::mulcas::datasheet::margins [row_named $rows gain] $judged]
    }
    set result
} -result [list unmet "\u22121.5%, 4.2%" unmet "10.8%, \u22121.1%"]

test datasheet-4.1 {the comparison passes equal texts and finds a changed figure, a missing line and an added one} -body {
    set text [small_text]
    set lines [split $text \n]
    set changed [string map {"| 31.88 |" "| 31.90 |"} $text]
    set differences [::mulcas::datasheet::compare $text $changed]
    puts "  changed: $differences"
    set number [lindex $differences 0 0]
    list [::mulcas::datasheet::compare $text $text] [llength $differences] \
         [string match "*| 31.88 |*" [lindex $differences 0 1]] [string match "*| 31.90 |*" [lindex $differences 0 2]] \
         [expr {[lindex $lines [expr {$number - 1}]] eq [lindex $differences 0 1]}] \
         [::mulcas::datasheet::compare $text [join [lreplace $lines 4 4] \n]] \
         [::mulcas::datasheet::compare $text [join [linsert $lines 2 "added"] \n]]
} -result [list {} 1 1 1 1 [list [list 5 "The figures and pictures come from `signoff run signoff/column_amp.toml`, whose verdict was OPEN. It ran on the committed schematic `cells/column_amp.spice` with SHA-256 `5c4e0b1f` and on the sizes `build/column_amp/sizes.tcl` with SHA-256 `0123abcd`." "(no line)"]] {{3 {(no line)} added}}]

test datasheet-4.2 {the check of a committed datasheet lists its differences, and a missing one fails} -body {
    set inputs [dict create values [file join $cases datasheet_values.csv] report [file join $cases datasheet_report.json] \
        limits $limits configuration $config sizes [file join $cases datasheet_sizes.tcl] \
        pending [file join $cases datasheet_pending] schematic [file join $cases datasheet_limits.toml]]
    set text [::mulcas::datasheet::regenerate $inputs]
    set same [scratch same.md $text]
    set other [scratch other.md [string map {"| 8.120 |" "| 8.100 |"} $text]]
    set differences [::mulcas::datasheet::check $inputs $other]
    list [::mulcas::datasheet::check $inputs $same] [llength $differences] [lindex $differences 0 0] \
         [string match "*| 8.100 |*" [lindex $differences 0 1]] [string match "*| 8.120 |*" [lindex $differences 0 2]] \
         [string match "*cases/datasheet_limits.toml` with SHA-256 `[::sha2::sha256 -hex -file $limits]`*" $text] \
         [failure {::mulcas::datasheet::check $inputs [file join $cases no_such.md]}] \
         [failure {::mulcas::datasheet::check [dict replace $inputs values [file join $cases no_such.csv]] $same}]
} -match glob -result {{} 1 36 1 1 1 {*no_such.md is missing: run make datasheet} {*no_such.csv is missing: run signoff first}}

test datasheet-5.1 {the layout picture fails on a missing or garbled GDS and without a Python} -body {
    set folder [file join $run_root datasheet]
    file mkdir $folder
    set garbled [scratch garbled.gds "not a GDS\n"]
    set saved $::env(PYTHON_EXE)
    unset ::env(PYTHON_EXE)
    set no_python [failure {::mulcas::datasheet::layout_plot $garbled [file join $folder none.png]}]
    set ::env(PYTHON_EXE) $saved
    list [failure {::mulcas::datasheet::layout_plot [file join $folder no_such.gds] [file join $folder none.png]}] \
         [failure {::mulcas::datasheet::layout_plot $garbled [file join $folder none.png]}] $no_python \
         [file exists [file join $folder none.png]]
} -match glob -result {{the layout picture failed: render: FAIL: no GDS at *no_such.gds} {the layout picture failed: render: FAIL: cannot read *garbled.gds*} {PYTHON_EXE is not set*} 0}

test datasheet-5.2 {a plot fails without gnuplot, on gnuplot's error and when no picture comes out} -body {
    set inputs [small]
    set row [row_named [dict get $inputs rows] gain]
    set folder [file join $run_root datasheet]
    set png [file join $folder gain.png]
    set plot {::mulcas::datasheet::sweep_plot [dict get $inputs values] $row [dict get $inputs points] $folder $png gain V/V}
    list [with_path [fake_path none ""] $plot] \
         [with_path [fake_path failing "echo 'line 3: unknown terminal' >&2; exit 1"] $plot] \
         [with_path [fake_path silent "exit 0"] $plot] \
         [file exists $png]
} -match glob -result {{gnuplot is not on the PATH: install gnuplot-nox} {gnuplot failed on *gain.gp: line 3: unknown terminal} {gnuplot wrote no *gain.png} 0}

test datasheet-5.3 {the gain plot of the small run is a PNG, and a row at one place cannot be plotted} -body {
    set inputs [small]
    set folder [file join $run_root datasheet]
    set png [file join $folder gain.png]
    ::mulcas::datasheet::sweep_plot [dict get $inputs values] [row_named [dict get $inputs rows] gain] \
        [dict get $inputs points] $folder $png "Gain" "gain (V/V)"
    puts "  wrote $png, [file size $png] bytes"
    set channel [open [file join $folder gain.dat] r]
    set data [read $channel]
    close $channel
    list [file size $png] [llength [split [string trim $data] \n]] \
         [failure {::mulcas::datasheet::sweep_plot [dict get $inputs values] [row_named [dict get $inputs rows] area] \
             [dict get $inputs points] $folder $png "Area" "um2"}]
} -match glob -result {* 4 {row area has no figure at every point}}

test datasheet-5.4 {the plot's range holds the figures and the limit, whichever lies higher or lower} -body {
    set points [::mulcas::corners::read $limits]
    set folder [file join $run_root datasheet]
    set result {}
    foreach {bound first last} {45 30 40 45 40 30 20 30 40 20 40 30} {
        set row [dict create name noise unit uVrms at {-40 27} stretch 0 max $bound]
        set values [dict create noise [dict create unit uVrms points \
            [dict create tt_m40 $first tt_27 35 ss_rc_low_m40 36 ss_rc_low_27 $last]]]
        ::mulcas::datasheet::sweep_plot $values $row $points $folder [file join $folder noise.png] Noise uVrms
        set channel [open [file join $folder noise.gp] r]
        regexp {set yrange \[([^:]+):([^\]]+)\]} [read $channel] -> low high
        close $channel
        lappend result $low $high
    }
    set result
} -result {28.2 46.8 28.2 46.8 17.6 42.4 17.6 42.4}

# The last test reads the results of a sign-off run, and fails without them
set real [::mulcas::datasheet::inputs column_amp [file join signoff column_amp.limits.toml]]

test datasheet-6.1 {the views of the sign-off run: a datasheet that regenerates the same and four PNG files} -body {
    set output [file join $top build column_amp views]
    set work [file join $output work]
    foreach name {datasheet.md layout.png gain.png noise.png noise_spectrum.png} {
        file delete [file join $output column_amp_$name]
    }
    set started [clock milliseconds]
    set path [::mulcas::datasheet::views $real specs/column_amp.spec $output $work]
    puts "  views took [format %.1f [expr {([clock milliseconds] - $started) / 1000.0}]] s"
    set result {}
    foreach name {layout gain noise noise_spectrum} {
        set png [file join $output column_amp_$name.png]
        set channel [open $png rb]
        set head [read $channel 8]
        close $channel
        lappend result [expr {$head eq "\x89PNG\r\n\x1a\n" && [file size $png] < 200000}]
    }
    lappend result [::mulcas::datasheet::check $real $path]
} -result {1 1 1 1 {}}

cleanupTests
