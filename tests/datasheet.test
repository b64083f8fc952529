# Datasheet tests

source [file join [file dirname [file normalize [info script]]] common.tcl]

set limits [file join $cases datasheet_limits.toml]
set config [file join $cases datasheet_config.toml]
set hashes {cells/column_amp.spice 5c4e0b1f}
set commit 0123456789abcdef0123456789abcdef01234567
set block $::mulcas::column_amp::datasheet::block
set owners [dict get $block owners]
set characteristics [dict get $block characteristics]

# Write the small run's bench logs, kept in tests/cases as one table, into a sign-off folder's layout
proc bench_logs {} {
    global cases run_root
    set channel [open [file join $cases datasheet_runs.tcl] r]
    set table [join [lsearch -all -inline -not -regexp [split [read $channel] \n] {^#}] \n]
    close $channel
    set folder [file join $run_root datasheet_runs]
    file delete -force $folder
    dict for {bench logs} $table {
        dict for {point text} $logs {
            file mkdir [file join $folder $bench $point]
            set channel [open [file join $folder $bench $point run.log] w]
            puts -nonewline $channel [regsub {\n +$} [string trimleft $text \n] \n]
            close $channel
        }
    }
    return $folder
}
set bench_runs [bench_logs]

# Inputs of the small run
proc small {} {
    global cases limits config commit bench_runs owners characteristics
    set points [::mulcas::corners::read $limits]
    return [dict create \
        values [::mulcas::results::values [file join $cases datasheet_values.csv]] \
        report [::mulcas::results::report [file join $cases datasheet_report.json]] \
        rows [::mulcas::datasheet::rows $limits $config] \
        points $points \
        corners [::mulcas::datasheet::corner_list $limits $points] \
        sizes [::mulcas::cli::load [file join $cases datasheet_sizes.tcl] size] \
        pending [::mulcas::datasheet::pending [file join $cases datasheet_pending] $owners] \
        revision [dict create commit $commit changed {}] \
        lef [::mulcas::datasheet::lef_read [file join $cases datasheet_column_amp.lef]] \
        lef_path lef/column_amp.lef \
        figures [::mulcas::datasheet::characteristic_figures $bench_runs $characteristics $points] \
        band [::mulcas::column_amp::datasheet::band benches/noise.spice]]
}

# Datasheet text of the small run, with some inputs replaced
proc small_text {args} {
    return [::mulcas::column_amp::datasheet::text [dict merge [small] [dict create hashes $::hashes] $args]]
}

# File inputs of the small run, as the check reads them
proc small_inputs {} {
    global cases limits config bench_runs
    return [dict create values [file join $cases datasheet_values.csv] report [file join $cases datasheet_report.json] \
        limits $limits configuration $config sizes [file join $cases datasheet_sizes.tcl] \
        pending [file join $cases datasheet_pending] schematic [file join $cases datasheet_limits.toml] \
        lef [file join $cases datasheet_column_amp.lef] runs $bench_runs \
        noise_bench benches/noise.spice]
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
    set reasons [::mulcas::datasheet::pending [file join $cases datasheet_pending] $owners]
    set garbled [scratch garbled_pending "# open items\nmulcas:bench:psrr\n"]
    list $reasons [failure {::mulcas::datasheet::pending $garbled $owners}] \
         [failure {::mulcas::datasheet::pending [file join $cases no_such_pending] $owners}]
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

test datasheet-3.1 {the text holds the run, the commit, the pins, the sizes, the corners and the rows of the small run} -body {
    set text [small_text]
    set result [list [lindex [split $text \n] 0]]
    foreach prefix {"The figures and pictures" "The views were made" "| IN | INPUT " "| OUT | OUTPUT " "| M1 " "| CL " "| Cell " "| tt " "| ss_rc_low "
                    "| gain " "| noise " "| area " "| psrr " "| width " "!*Layout"} {
        lappend result {*}[lines_of $text $prefix]
    }
    set result
} -result [list \
    "<!-- Generated by mulcas views from the sign-off run. Regenerate it with make datasheet rather than edit it. -->" \
    "The figures and pictures come from `signoff run signoff/column_amp.toml`, whose verdict was OPEN. It ran on the committed schematic `cells/column_amp.spice` with SHA-256 `5c4e0b1f`." \
    "The views were made from commit `0123456789abcdef0123456789abcdef01234567`." \
    "| IN | INPUT | SIGNAL | met2 | (9.800, 0.000) to (10.200, 0.400) |" \
    "| OUT | OUTPUT | SIGNAL | met2 | (2.780, 40.900) to (3.180, 41.300) |" \
    "| OUT | OUTPUT | SIGNAL | met1 | (2.700, 40.800) to (3.260, 41.400) |" \
    "| M1 | sky130_fd_pr__nfet_g5v0d10v5 | W/L = 229.52/1.00 um in 8 fingers of 28.69 um |" \
    "| CL | sky130_fd_pr__cap_mim_m3_1 | 1 unit of 17.60 \u00d7 28.02 um |" \
    "| Cell | column_amp | 19.46 \u00d7 142.765 um, 2778 um\u00b2, in a column pitch of 20.00 um |" \
    "| tt | tt | nominal | 3.3 V | \u221240 and 27 \u00b0C |" \
    "| ss_rc_low | ss | low | 3.3 V | \u221240 and 27 \u00b0C |" \
    "| gain | 6.5 to 9.5 V/V | 7.200 V/V (ss_rc_low, 27 \u00b0C) | 8.120 V/V | 9.100 V/V (ss_rc_low, \u221240 \u00b0C) | 10.8%, 4.2% | met |" \
    "| gain | small-signal gain from IN to OUT at 1 kHz |" \
    "| noise | at most 45 uVrms | 27.65 uVrms (tt, \u221240 \u00b0C) | 31.88 uVrms | 37.60 uVrms (ss_rc_low, \u221240 \u00b0C) | 16.4% | met |" \
    "| noise | input-referred noise after correlated double sampling |" \
    "| area | at most 10000 um\u00b2 |  | 2778 um\u00b2 (the bounding box of column_amp) |  | 72.2% | met |" \
    "| area | `column_amp.area_um2` |" \
    "| psrr | at least 30 dB | 17.91 dB (ss_rc_low, \u221240 \u00b0C) | 18.30 dB | 18.69 dB (tt, \u221240 \u00b0C) | \u221240.3% | stretch, unmet |" \
    "| psrr | gain from IN over gain from VDD, at 1 kHz |" \
    "| psrr | at least 30 dB | 17.91 dB (ss_rc_low, \u221240 \u00b0C) to 18.69 dB (tt, \u221240 \u00b0C) | RD couples VDD to OUT with a gain near 0.98 |" \
    "| width | at most 20 um |  | 19.46 um (the bounding box of column_amp) |  | 2.7% | stretch, met |" \
    "| width | cell width across the column pitch |" \
    "!\[Layout of column_amp\](column_amp_layout.png)"]

test datasheet-3.2 {the text is the same when made again and names no folder of this machine} -body {
    set first [small_text]
    set second [small_text]
    list [string equal $first $second] [string first $top $first] [regexp {/work|/home|/tmp|20[0-9][0-9]-[0-9][0-9]-} $first]
} -result {1 -1 0}

test datasheet-3.3 {a report that disagrees, a changed schematic or bench, an unmet row without a reason and no hash fail} -body {
    set inputs [small]
    set report [dict get $inputs report]
    set items [dict get $report checks spec items]
    lset items 0 [dict replace [lindex $items 0] status fail]
    set disagreeing [dict replace $report checks [dict create spec [dict create items $items]]]
    set bench_run [dict set report inputs benches/noise.spice 88]
    list [failure {small_text report $disagreeing}] \
         [failure {small_text hashes {cells/column_amp.spice 99}}] \
         [failure {small_text report $bench_run hashes {cells/column_amp.spice 5c4e0b1f benches/noise.spice 77}}] \
         [failure {small_text report $bench_run hashes {cells/column_amp.spice 5c4e0b1f benches/noise.spice 88}}] \
         [failure {small_text pending {}}] \
         [failure {small_text hashes {}}]
} -result {{report.json calls row gain unmet, but values.csv makes it met} {cells/column_amp.spice has changed since the sign-off run: SHA-256 99, the run saw 5c4e0b1f} {benches/noise.spice has changed since the sign-off run: SHA-256 77, the run saw 88} {no error} {row psrr is not met and signoff/pending gives no reason for it} {the SHA-256 of the schematic is needed, none given}}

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

test datasheet-3.5 {the characteristics of the small run give their least and greatest with the points, and the band of the noise bench} -body {
    set text [small_text]
    set result {}
    foreach prefix {"| \u22123 dB" "| CL, as" "| Capacitance on OUT" "| CDS interval" "| IN at reset" "| OUT at reset" "| Noise band"} {
        lappend result {*}[lines_of $text $prefix]
    }
    set result
} -result [list \
    "| \u22123 dB bandwidth | 260.0 kHz (ss_rc_low, 27 \u00b0C) | 281.3 kHz | 330.1 kHz (ss_rc_low, \u221240 \u00b0C) | frequency at which the gain from IN to OUT has fallen 3 dB below its value at 1 kHz (`gain.f3db_khz`) |" \
    "| CL, as specified | 1.000 pF (every point) | 1.000 pF | 1.000 pF (every point) | load that the specification gives, as the benches read it (`gain.cload_spec_pf`) |" \
    "| Capacitance on OUT | 1.050 pF (ss_rc_low, \u221240 \u00b0C) | 1.173 pF | 1.200 pF (ss_rc_low, 27 \u00b0C) | CL with the capacitance that M1, RD and the wiring add, from the admittance of OUT with IN held (`gain.cout_pf`) |" \
    "| CDS interval T_cds | 4.000 us (every point) | 4.000 us | 4.000 us (every point) | time between the reset sample and the signal sample of the CDS stage (`noise.tcds_us`) |" \
    "| IN at reset | 0.7987 V (tt, 27 \u00b0C) | 0.7987 V | 0.9200 V (ss_rc_low, \u221240 \u00b0C) | DC level of the column line where the pixel follower's loop settles at reset (`gain.vin_reset`) |" \
    "| OUT at reset | 1.725 V (tt, 27 \u00b0C) | 1.725 V | 2.000 V (ss_rc_low, \u221240 \u00b0C) | DC level of OUT at the same point (`gain.vout_reset`) |" \
    "| Noise band |  | 1 Hz to 1 GHz |  | band over which the noise bench integrates the output noise, weighted by \\|2 sin(\u03c0 f T_cds)\\|\u00b2 (`benches/noise.spice`) |"]

test datasheet-4.1 {the comparison passes equal texts and finds a changed figure, a missing line and an added one} -body {
    set text [small_text]
    set lines [split $text \n]
    set changed [string map {"| 31.88 uVrms |" "| 31.90 uVrms |"} $text]
    set differences [::mulcas::datasheet::compare $text $changed]
    puts "  changed: $differences"
    set number [lindex $differences 0 0]
    list [::mulcas::datasheet::compare $text $text] [llength $differences] \
         [string match "*| 31.88 uVrms |*" [lindex $differences 0 1]] [string match "*| 31.90 uVrms |*" [lindex $differences 0 2]] \
         [expr {[lindex $lines [expr {$number - 1}]] eq [lindex $differences 0 1]}] \
         [::mulcas::datasheet::compare $text [join [lreplace $lines 4 4] \n]] \
         [::mulcas::datasheet::compare $text [join [linsert $lines 2 "added"] \n]]
} -result [list {} 1 1 1 1 [list [list 5 "The figures and pictures come from `signoff run signoff/column_amp.toml`, whose verdict was OPEN. It ran on the committed schematic `cells/column_amp.spice` with SHA-256 `5c4e0b1f`." "(no line)"]] {{3 {(no line)} added}}]

test datasheet-4.2 {the check of a committed datasheet lists its differences, and a missing one fails} -body {
    set inputs [small_inputs]
    set regenerate [list ::mulcas::column_amp::datasheet::regenerate $inputs]
    set text [{*}$regenerate]
    set same [scratch same.md $text]
    set other [scratch other.md [string map {"| 8.120 V/V |" "| 8.100 V/V |"} $text]]
    set differences [::mulcas::datasheet::check $regenerate $other]
    list [::mulcas::datasheet::check $regenerate $same] [llength $differences] [lindex $differences 0 0] \
         [string match "*| 8.100 V/V |*" [lindex $differences 0 1]] [string match "*| 8.120 V/V |*" [lindex $differences 0 2]] \
         [string match "*cases/datasheet_limits.toml` with SHA-256 `[::sha2::sha256 -hex -file $limits]`*" $text] \
         [failure {::mulcas::datasheet::check $regenerate [file join $cases no_such.md]}] \
         [failure {::mulcas::datasheet::check [list ::mulcas::column_amp::datasheet::regenerate [dict replace $inputs values [file join $cases no_such.csv]]] $same}]
} -match glob -result {{} 1 59 1 1 1 {*no_such.md is missing: run make datasheet} {*no_such.csv is missing: run signoff first}}

test datasheet-5.1 {the layout picture fails on a missing or garbled GDS and without a Python} -body {
    set folder [file join $run_root datasheet]
    file mkdir $folder
    set sizes [::mulcas::cli::load [file join $top build column_amp sizes.tcl] size]
    set garbled [scratch garbled.gds "not a GDS\n"]
    set saved $::env(PYTHON_EXE)
    unset ::env(PYTHON_EXE)
    set no_python [failure {::mulcas::column_amp::datasheet::layout_plot $garbled $sizes [file join $folder none.png] $folder}]
    set ::env(PYTHON_EXE) $saved
    list [failure {::mulcas::column_amp::datasheet::layout_plot [file join $folder no_such.gds] $sizes [file join $folder none.png] $folder}] \
         [failure {::mulcas::column_amp::datasheet::layout_plot $garbled $sizes [file join $folder none.png] $folder}] $no_python \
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

# Run the layout picture on the built GDS with an array plan; return the status and the lines printed
proc render {gds plan png} {
    global top
    set status [catch {exec $::env(PYTHON_EXE) [file join $top layout render.py] $gds $png $plan 2>@1} output]
    return [list $status [lsearch -all -inline [split $output \n] render:*]]
}

# Copy of the built GDS with one port label taken out
proc gds_without {label path} {
    global top
    exec $::env(PYTHON_EXE) -c [join [list \
        "import sys, klayout.db as db" \
        "layout = db.Layout()" \
        "layout.read(sys.argv\[1\])" \
        "top = layout.top_cells()\[0\]" \
        "for index in layout.layer_indexes():" \
        "    for shape in list(top.shapes(index).each()):" \
        "        if shape.is_text() and shape.text_string == sys.argv\[3\]:" \
        "            top.shapes(index).erase(shape)" \
        "layout.write(sys.argv\[2\])"] \n] [file join $top build column_amp column_amp.gds] $path $label
    return $path
}

test datasheet-5.5 {the layout picture names every part of the built cell, and a plan that does not fit it fails} -body {
    set folder [file join $run_root datasheet_render]
    file delete -force $folder
    file mkdir $folder
    set gds [file join $top build column_amp column_amp.gds]
    set sizes [::mulcas::cli::load [file join $top build column_amp sizes.tcl] size]
    set png [file join $folder layout.png]
    ::mulcas::column_amp::datasheet::layout_plot $gds $sizes $png $folder
    set plan [file join $folder array_plan.txt]
    lassign [render $gds $plan $png] status lines
    set result [list $status [lrange $lines 0 5] [file size $png]]

    # Spoil the plan with one column more, a garbled line or no file, and the GDS without a label
    lappend result [failure {::mulcas::column_amp::datasheet::layout_plot $gds [dict replace $sizes per_row 13] $png $folder}]
    set garbled [scratch garbled_plan.txt "rd 0 1\nrs zero 7\n"]
    foreach case [list $garbled [file join $folder no_such_plan.txt]] {
        lappend result [render $gds $case $png]
    }

    # Write the plan of the sizes again for the GDS without VSS
    ::mulcas::column_amp::datasheet::layout_plot $gds $sizes $png $folder
    lappend result [render [gds_without VSS [file join $folder no_vss.gds]] $plan $png]
} -match glob -result {0 {{render: M1 at 3.840, 3.165 to 16.160, 34.135 um} {render: CL at 0.290, 42.900 to 19.750, 71.320 um} {render: 23 RD unit(s)} {render: 2 RS unit(s)} {render: 5 dummy unit(s)} {render: guard ring at 0.675, 0.000 to 19.325, 37.300 um}} * {the layout picture failed: render: FAIL: row 0 of the GDS has 15 resistor bodies, the plan 16 columns} {1 {{render: FAIL: *garbled_plan.txt:2: not ROLE ROW COLUMN with a role of rd, rs, dummy}}} {1 {{render: FAIL: no array plan at *no_such_plan.txt}}} {1 {* {render: FAIL: no label VSS in column_amp}}}}

test datasheet-5.6 {the spectrum table needs three positive columns, and the picture needs T_cds and the pole at the typical point} -body {
    set good [scratch good_spectrum.txt " 1.0e+00  1.3e-05  1.7e-06 \n 1.0e+09  1.1e-10  2.0e-09 \n"]
    set two [scratch two_spectrum.txt " 1.0e+00  1.3e-05 \n"]
    set zero [scratch zero_spectrum.txt " 1.0e+00  1.3e-05  0.0 \n"]
    set points [::mulcas::corners::read $limits]
    set figures [dict create noise [dict create tcds_us [dict create tt_27 4]] gain [dict create f3db_khz [dict create tt_m40 281]]]
    list [::mulcas::column_amp::datasheet::spectrum_rows $good] [failure {::mulcas::column_amp::datasheet::spectrum_rows $two}] \
         [failure {::mulcas::column_amp::datasheet::spectrum_rows $zero}] \
         [failure {::mulcas::column_amp::datasheet::spectrum_plot {} $points none.spice spec none.param $top none.png $figures}]
} -result {{{1.0e+00 1.7e-06 1.3e-05} {1.0e+09 2.0e-09 1.1e-10}} {two_spectrum.txt has a row of 2 value(s), not 3} {zero_spectrum.txt has 1.3e-05 V/sqrt(Hz) at OUT and 0.0 V/sqrt(Hz) at IN at 1.0e+00 Hz} {the gain bench gives no f3db_khz at tt_27}}

# Copy of the small run's bench logs with one log replaced, or left out when the text is empty
proc runs_with {bench folder text} {
    global top cases run_root bench_runs
    set runs [file join $run_root datasheet_logs]
    file delete -force $runs
    file copy $bench_runs $runs
    set log [file join $runs $bench $folder run.log]
    if {$text eq ""} {
        file delete $log
    } else {
        set channel [open $log w]
        puts -nonewline $channel $text
        close $channel
    }
    return $runs
}

test datasheet-7.1 {the bench logs give every figure at every point, and a missing log, figure or number fails} -body {
    set points [::mulcas::corners::read $limits]
    set figures [::mulcas::datasheet::characteristic_figures $bench_runs $characteristics $points]
    set result [list [dict keys $figures] [dict keys [dict get $figures gain]] [dict get $figures gain f3db_khz] \
        [dict get $figures noise tcds_us ss_rc_low_27]]
    foreach text [list "" "gain = 8.1\nf3db_khz = 281\n" "f3db_khz = 281\ncload_spec_pf = 1\ncout_pf = nan\nvin_reset = 0.8\nvout_reset = 1.7\n" \
                      "f3db_khz = 281\ncload_spec_pf = 1\ncout_pf = 1.2\nvin_reset = 0.8\nvout_reset = low\n"] {
        lappend result [failure {::mulcas::datasheet::characteristic_figures [runs_with gain ss_rc_low_temp_27 $text] $characteristics $points}]
    }
    set result
} -match glob -result [list {gain noise} {f3db_khz cload_spec_pf cout_pf vin_reset vout_reset} \
    {tt_m40 300.5 tt_27 281.254 ss_rc_low_m40 330.1 ss_rc_low_27 260} 4 \
    "*ss_rc_low_temp_27/run.log is missing: the sign-off run has no gain bench at ss_rc_low, 27 \u00b0C" \
    "the gain bench printed no cload_spec_pf at ss_rc_low, 27 \u00b0C (*)" \
    "the gain bench printed cout_pf = nan at ss_rc_low, 27 \u00b0C (*)" \
    "the gain bench printed vout_reset = low at ss_rc_low, 27 \u00b0C (*)"]

test datasheet-7.2 {a characteristic gives its least and greatest in both orders, and every point on equal figures} -body {
    set points [::mulcas::corners::read $limits]
    set entry {gain f3db_khz kHz "bandwidth" "about"}
    set result {}
    foreach order {{250 320} {320 250} {281 281}} {
        lassign $order first last
        set figures [dict create gain [dict create f3db_khz [dict create tt_m40 $first tt_27 281 ss_rc_low_m40 300 ss_rc_low_27 $last]]]
        lappend result [::mulcas::datasheet::characteristic $entry $figures $points]
    }
    set no_typical [dict create gain [dict create f3db_khz [dict create tt_m40 1 ss_rc_low_m40 2 ss_rc_low_27 3]]]
    lappend result [::mulcas::datasheet::extremes {a 2 b 1 c 3 d 1 e 3}] [failure {::mulcas::datasheet::characteristic $entry $no_typical $points}]
} -result [list \
    "| bandwidth | 250.0 kHz (tt, \u221240 \u00b0C) | 281.0 kHz | 320.0 kHz (ss_rc_low, 27 \u00b0C) | about (`gain.f3db_khz`) |" \
    "| bandwidth | 250.0 kHz (ss_rc_low, 27 \u00b0C) | 281.0 kHz | 320.0 kHz (tt, \u221240 \u00b0C) | about (`gain.f3db_khz`) |" \
    "| bandwidth | 281.0 kHz (tt, \u221240 \u00b0C) | 281.0 kHz | 300.0 kHz (ss_rc_low, \u221240 \u00b0C) | about (`gain.f3db_khz`) |" \
    {{1 b} {3 c}} {the gain bench gives no f3db_khz at tt_27}]

test datasheet-7.3 {numbers keep four significant digits and take the prefix of their decade} -body {
    list [::mulcas::datasheet::significant {281.254 300}] [::mulcas::datasheet::significant {0.0999 0.05}] \
         [::mulcas::datasheet::significant {-1000 2}] [::mulcas::datasheet::significant {0 0}] \
         [::mulcas::spec::engineering 1 Hz] [::mulcas::spec::engineering 999 Hz] [::mulcas::spec::engineering 1000 Hz] \
         [::mulcas::spec::engineering 250000 Hz] [::mulcas::spec::engineering 281254 Hz] [::mulcas::spec::engineering 1e9 Hz] \
         [::mulcas::spec::engineering 4e-6 s] [::mulcas::spec::engineering -0.5 V]
} -result [list 1 5 0 3 {1 Hz} {999 Hz} {1 kHz} {250 kHz} {281.3 kHz} {1 GHz} {4 us} "\u2212500 mV"]

test datasheet-7.4 {the band of the noise bench comes from its analyses in any order, and a bench without them fails} -body {
    set channel [open benches/noise.spice r]
    set bench [read $channel]
    close $channel
    set reversed [scratch reversed.spice "* weight sin(pi * frequency * \$tcds)\n  noise v(out) vsig dec 100 \$top_start 2g\n  noise v(out) vsig dec 200 10 \$fine_start\n"]
    set no_noise [scratch no_noise.spice [regsub -all -line {^\s*noise .*$} $bench {}]]
    set no_weight [scratch no_weight.spice [string map [list {sin(pi * frequency * $tcds)} {1}] $bench]]
    set garbled [scratch garbled_band.spice "* weight sin(pi * frequency * \$tcds)\n  noise v(out) vsig dec 100 1x \$top\n  noise v(out) vsig dec 100 \$a 1y\n"]
    list [::mulcas::column_amp::datasheet::band benches/noise.spice] [::mulcas::column_amp::datasheet::band $reversed] \
         [failure {::mulcas::column_amp::datasheet::band $no_noise}] [failure {::mulcas::column_amp::datasheet::band $no_weight}] \
         [failure {::mulcas::column_amp::datasheet::band $garbled}] [failure {::mulcas::column_amp::datasheet::band [file join $cases no_such.spice]}]
} -match glob -result {{1.0 1000000000.0} {10.0 2000000000.0} {*no_noise.spice has no noise analysis with a band edge written as a number} {*no_weight.spice has no CDS weight sin(pi * frequency * $tcds)} {*garbled_band.spice has no noise analysis with a band edge written as a number} {*no_such.spice is missing}}

test datasheet-8.1 {the LEF reader gives the macro, its origin, size and pins with every rectangle} -body {
    set macro [::mulcas::datasheet::lef_read [file join $cases datasheet_column_amp.lef]]
    set committed [::mulcas::datasheet::lef_read lef/column_amp.lef]
    list [dict get $macro name] [dict get $macro origin] [dict get $macro size] [dict keys [dict get $macro pins]] \
         [dict get $macro pins OUT direction] [dict get $macro pins VSS use] [dict get $macro pins OUT shapes] \
         [dict keys [dict get $committed pins]] [dict get $committed size]
} -result {column_amp {-0.290 0.185} {19.460 142.765} {IN OUT VDD VSS} OUTPUT GROUND {{met2 2.780 40.900 3.180 41.300} {met1 2.700 40.800 3.260 41.400}} {IN OUT VDD VSS} {19.460 142.765}}

test datasheet-8.2 {a missing, cut or garbled LEF fails with its line} -body {
    set channel [open [file join $cases datasheet_column_amp.lef] r]
    set text [read $channel]
    close $channel
    set result [list [failure {::mulcas::datasheet::lef_read [file join $cases no_such.lef]}]]
    foreach {name from to} {
        no_macro.lef   "MACRO column_amp"                  "SITE column_amp"
        two.lef        "END LIBRARY"                       "MACRO other\nEND other\nEND LIBRARY"
        no_size.lef    "SIZE 19.460 BY 142.765 ;"          ""
        size_by.lef    "SIZE 19.460 BY 142.765 ;"          "SIZE 19.460 142.765 ;"
        size_text.lef  "SIZE 19.460 BY 142.765 ;"          "SIZE 19.460 BY wide ;"
        rect.lef       "RECT 9.800 0.000 10.200 0.400 ;"   "RECT 9.800 0.000 10.200 ;"
        layer.lef      "LAYER met2 ;\n        RECT 9.800" "RECT 9.800"
        use.lef        "USE POWER ;"                       ""
        direction.lef  "DIRECTION INPUT ;"                 ""
        cut.lef        "END column_amp\nEND LIBRARY"       ""
        no_rect.lef    "        RECT 18.725 18.650 19.325 19.050 ;\n" ""
    } {
        lappend result [failure {::mulcas::datasheet::lef_read [scratch $name [string map [list $from $to] $text]]}]
    }
    set result
} -match glob -result {{*no_such.lef is missing} {*no_macro.lef has no MACRO} {*two.lef:51: a second MACRO} {*no_size.lef: MACRO column_amp has no SIZE} {*size_by.lef:10: SIZE is not W BY H} {*size_text.lef:10: 'wide' is not a number} {*rect.lef:17: expected 4 numbers, found '9.800 0.000 10.200'} {*layer.lef:16: RECT before any LAYER} {*use.lef:30: PIN VDD has no USE} {*direction.lef:11: PIN IN has no DIRECTION} {*cut.lef ends before MACRO column_amp is closed} {*no_rect.lef:38: PIN VSS has no RECT}}

test datasheet-8.3 {the LEF must be the size of the layout to half a grid step, on either side} -body {
    set values [::mulcas::results::values [file join $cases datasheet_values.csv]]
    set result {}
    foreach size {{19.460 142.765} {19.460 142.7654} {19.460 142.7656} {19.460 142.7644} {19.4604 142.765} {19.4596 142.765} {19.4595 142.765} {19.460 142.580}} {
        lappend result [failure {::mulcas::datasheet::lef_check [dict create size $size] $values}]
    }
    set result
} -result [list {no error} {no error} \
    {the LEF abstract is 19.460 x 142.766 um, the layout of the sign-off run 19.460 x 142.765 um: run make lef and make update} \
    {the LEF abstract is 19.460 x 142.764 um, the layout of the sign-off run 19.460 x 142.765 um: run make lef and make update} \
    {no error} {no error} \
    {the LEF abstract is 19.459 x 142.765 um, the layout of the sign-off run 19.460 x 142.765 um: run make lef and make update} \
    {the LEF abstract is 19.460 x 142.580 um, the layout of the sign-off run 19.460 x 142.765 um: run make lef and make update}]

test datasheet-9.1 {the corners come with their supply and the temperatures of their points, and one without a supply fails} -body {
    set points [::mulcas::corners::read $limits]
    set channel [open $limits r]
    set text [read $channel]
    close $channel
    set no_vdd [scratch no_vdd.toml [string map [list "process = \"ss\"\nvdd = 3.3\n" "process = \"ss\"\n"] $text]]
    set garbled [scratch garbled_vdd.toml [string map [list "vdd = 3.3\n" "vdd = high\n"] $text]]
    list [::mulcas::datasheet::corner_table [::mulcas::datasheet::corner_list $limits $points]] \
         [failure {::mulcas::datasheet::corner_list $no_vdd $points}] [failure {::mulcas::datasheet::corner_list $garbled $points}] \
         [failure {::mulcas::datasheet::corner_list $limits [lrange $points 0 1]}]
} -match glob -result [list [list \
    "| Corner | Transistors | Resistors and MIM | VDD | Temperatures |" "|---|---|---|---|---|" \
    "| tt | tt | nominal | 3.3 V | \u221240 and 27 \u00b0C |" "| ss_rc_low | ss | low | 3.3 V | \u221240 and 27 \u00b0C |"] \
    "*no_vdd.toml:12: corner ss_rc_low has no vdd" "*garbled_vdd.toml:9: unreadable vdd 'high'" "corner ss_rc_low has no point"]

# Run git in a folder with a fixed name and address for its commits
proc git_in {folder args} {
    exec git -C $folder -c user.name=mulcas-tests -c user.email=tests@localhost {*}$args
}

test datasheet-10.1 {the revision names the commit and the changed files outside doc and models, and fails outside git} -body {
    set folder [file join $run_root datasheet_git]
    file delete -force $folder
    file mkdir [file join $folder doc]
    foreach name {a.txt c.txt doc/datasheet.md} {
        set channel [open [file join $folder $name] w]
        puts $channel $name
        close $channel
    }
    git_in $folder init -q
    git_in $folder add .
    git_in $folder commit -q -m base
    set clean [::mulcas::datasheet::revision $folder]
    set head [git_in $folder rev-parse HEAD]

    # Change a file, the datasheet and a name, and add a file
    foreach name {a.txt doc/datasheet.md b.txt} {
        set channel [open [file join $folder $name] a]
        puts $channel changed
        close $channel
    }
    git_in $folder mv c.txt d.txt
    set changed [::mulcas::datasheet::revision $folder]
    set ::env(GIT_DIR) [file join $folder no_such_git]
    set outside [failure {::mulcas::datasheet::revision $folder}]
    unset ::env(GIT_DIR)
    list [expr {[dict get $clean commit] eq $head}] [dict get $clean changed] [dict get $changed changed] $outside \
         [regexp {^[0-9a-f]{40}$} [dict get [::mulcas::datasheet::revision $top] commit]]
} -match glob -result {1 {} {a.txt b.txt d.txt} {cannot name the commit of *datasheet_git: *} 1}

test datasheet-10.2 {changed paths come from every kind of status line, and a garbled one fails} -body {
    list [::mulcas::datasheet::changes " M lib/mulcas/datasheet.tcl\n?? tests/cases/new.lef\nR  old.tcl -> layout/new.tcl\n M doc/column_amp_datasheet.md\nA  models/column_amp.va\n"] \
         [::mulcas::datasheet::changes ""] [failure {::mulcas::datasheet::changes "M\n"}]
} -result {{layout/new.tcl lib/mulcas/datasheet.tcl tests/cases/new.lef} {} {git status gives 'M'}}

test datasheet-10.3 {the commit line names the changed files, and every form of it is the one that a check leaves out} -body {
    set commit 0123456789abcdef0123456789abcdef01234567
    set lines [lmap changed {{} {a.tcl} {a.tcl b.tcl}} {::mulcas::datasheet::commit_line [dict create commit $commit changed $changed]}]
    set short "The views were made from commit `0123abc`."
    list $lines [lmap line [concat $lines [list $short]] {regexp $::mulcas::datasheet::commit_pattern $line}]
} -result [list [list \
    "The views were made from commit `0123456789abcdef0123456789abcdef01234567`." \
    "The views were made from commit `0123456789abcdef0123456789abcdef01234567`, with uncommitted changes in 1 file: `a.tcl`." \
    "The views were made from commit `0123456789abcdef0123456789abcdef01234567`, with uncommitted changes in 2 files: `a.tcl`, `b.tcl`."] {1 1 1 0}]

test datasheet-10.4 {the check passes another commit line, and fails on any other change, a missing or a garbled commit line} -body {
    set inputs [small_inputs]
    set regenerate [list ::mulcas::column_amp::datasheet::regenerate $inputs]
    set text [{*}$regenerate]
    set lines [split $text \n]
    set index [lsearch -regexp $lines $::mulcas::datasheet::commit_pattern]
    set other [lreplace $lines $index $index "The views were made from commit `[string repeat ab 20]`, with uncommitted changes in 1 file: `x.tcl`."]
    set result [llength [::mulcas::datasheet::check $regenerate [scratch other_commit.md [join $other \n]]]]
    set figure [string map {"| 8.120 V/V |" "| 8.100 V/V |"} [join $other \n]]
    lappend result [lmap difference [::mulcas::datasheet::check $regenerate [scratch other_figure.md $figure]] {lindex $difference 0}]
    lappend result [llength [::mulcas::datasheet::check $regenerate [scratch no_commit.md [join [lreplace $lines $index $index] \n]]]]
    set garbled [lreplace $lines $index $index "The views were made from commit `0123abc`."]
    lappend result [lmap difference [::mulcas::datasheet::check $regenerate [scratch short_commit.md [join $garbled \n]]] {lindex $difference 1}]
} -match glob -output "*datasheet: the line that names the commit is left out of the comparison\n  committed:   The views were made from commit `abab*`, with uncommitted changes in 1 file: `x.tcl`.\n  regenerated: The views were made from commit `*`*matches the sign-off run*" \
  -result {0 59 1 {{The views were made from commit `0123abc`.}}}

test datasheet-11.1 {a shared proc fails on a block without one of its entries, on a block file with a shared name, without owners and on garbled characteristics} -body {
    set inputs [small_inputs]
    set paths [::mulcas::datasheet::inputs $block column_amp $limits]
    set result [list [dict get $paths gds] [dict get $paths noise_bench]]
    foreach key {cell files} {
        lappend result [failure {::mulcas::datasheet::inputs [dict remove $block $key] column_amp $limits}]
    }
    lappend result [failure {::mulcas::datasheet::inputs [dict replace $block files {lef other.lef}] column_amp $limits}]
    foreach key {owners characteristics hashed} {
        lappend result [failure {::mulcas::datasheet::gather [dict remove $block $key] $inputs}]
    }
    lappend result [failure {::mulcas::datasheet::gather [dict replace $block hashed {schematic no_such_input}] $inputs}]
    set data [dict merge [small] [dict create hashes $hashes]]
    foreach key {title command} {
        lappend result [failure {::mulcas::datasheet::opening [dict remove $block $key] $data}]
    }
    lappend result [failure {::mulcas::datasheet::pending [file join $cases datasheet_pending] {}}] \
        [::mulcas::datasheet::pending [file join $cases datasheet_pending] buffer_shaper]
    set points [::mulcas::corners::read $limits]
    lappend result [failure {::mulcas::datasheet::characteristic_figures $bench_runs [lrange $characteristics 0 end-1] $points}] \
        [failure {::mulcas::datasheet::characteristics_table "gain \"f3db" {} $points}]
} -match glob -result {build/column_amp/column_amp.gds benches/noise.spice {the block has no cell} {the block has no files} {the block's file 'lef' has the name of a shared input} {the block has no owners} {the block has no characteristics} {the block has no hashed} {the list of inputs has no no_such_input} {the block has no title} {the block has no command} {no owner names to pick the lines of *datasheet_pending by} {gain {another block's row of the same name}} {the block's characteristics are not in fives of bench, figure, unit, name and meaning} {the block's characteristics are not in fives of bench, figure, unit, name and meaning}}

# The last test reads the results of a sign-off run, and fails without them
set real [::mulcas::column_amp::datasheet::inputs column_amp [file join signoff column_amp.limits.toml]]

test datasheet-6.1 {the views of the sign-off run: a datasheet that regenerates the same and four PNG files} -body {
    set output [file join $top build column_amp views]
    set work [file join $output work]
    foreach name {datasheet.md layout.png gain.png noise.png noise_spectrum.png} {
        file delete [file join $output column_amp_$name]
    }
    set started [clock milliseconds]
    set path [::mulcas::column_amp::datasheet::views $real specs/column_amp.spec $output $work]
    puts "  views took [format %.1f [expr {([clock milliseconds] - $started) / 1000.0}]] s"
    set result {}
    foreach name {layout gain noise noise_spectrum} {
        set png [file join $output column_amp_$name.png]
        set channel [open $png rb]
        set head [read $channel 8]
        close $channel
        lappend result [expr {$head eq "\x89PNG\r\n\x1a\n" && [file size $png] < 200000}]
    }
    lappend result [::mulcas::datasheet::check [list ::mulcas::column_amp::datasheet::regenerate $real] $path]
} -result {1 1 1 1 {}}

cleanupTests
