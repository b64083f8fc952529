# Device table tests

source [file join [file dirname [file normalize [info script]]] common.tcl]

set nfet sky130_fd_pr__nfet_g5v0d10v5
set pfet sky130_fd_pr__pfet_g5v0d10v5
set pnp_device sky130_fd_pr__pnp_05v5_W3p40L3p40
set vdd 3.3
set plan [dict create \
    follower [dict create widths {0.5 0.75 1} lengths {1} currents {0.5e-6 1e-6 0.025e-6}] \
    sink     [dict create width 0.5 length 8 currents {0.5e-6 1e-6 0.025e-6} drains {1.5 2.0}] \
    pfet     [dict create lengths {1 2}] \
    reset    [dict create width 0.42 length 2 copies 1000 currents {10e-9 60e-9 2e-9}] \
    pnp      [dict create device $pnp_device count 8 currents {5e-9 100e-9 1e-9}] \
    resistor [dict create device sky130_fd_pr__res_xhigh_po_0p35 length 135]]

# A typical-process point at a temperature
proc point_at {temperature} {
    return [dict create name tt process tt rc nom temp $temperature point "tt_[string map {- m} $temperature]"]
}

# The plan with one key changed
proc changed {args} {
    global plan
    set copy $plan
    dict set copy {*}$args
    return $copy
}

# Tables of the small plan at -40, 27 and 85 C, simulated once
proc simulated {} {
    global plan vdd run_root tables_of
    if {![info exists tables_of]} {
        set points [lmap temperature {27 -40 85} {point_at $temperature}]
        set tables_of [::mulcas::tables::characterise $plan $points [file join $run_root characterise] $vdd]
    }
    return $tables_of
}

# Direct operating points of the devices that the tables interpolate, at tt 27 C
proc direct {} {
    global nfet pfet vdd run_root direct_of
    if {[info exists direct_of]} {
        return $direct_of
    }
    set lines [list "* direct checks" [::mulcas::ngspice::header [point_at 27] 27] "Vdd vdd 0 $vdd"]
    set control {}
    set saves {}

    # Followers between the table's widths and current rows
    foreach name {a b c d e f} width {0.55 0.7 0.8 0.95 0.6 0.9} current {0.705e-6 0.72e-6 0.705e-6 0.72e-6 0.705e-6 0.72e-6} {
        lappend lines "X$name vdd vdd f$name 0 $nfet w=$width l=1" "I$name f$name 0 $current"
        lappend control "let vs_$name = v(f$name)"
        foreach {key parameter} {gm gm gmb gmbs gds gds} {
            lappend saves "@m.x$name.m$nfet\[$parameter\]"
            lappend control "let ${key}_$name = @m.x$name.m$nfet\[$parameter\]"
        }
    }

    # Sinks with copies between the table's drain voltages
    foreach name {a b} drain {1.6 1.9} current {0.7e-6 0.71e-6} {
        lappend lines "IS$name vdd s$name $current" "XS$name s$name s$name 0 0 $nfet w=0.5 l=8"
        lappend lines "XK$name k$name s$name 0 0 $nfet w=0.5 l=8" "VK$name k$name 0 $drain"
        lappend control "let ratio_$name = -i(VK$name) / $current"
    }

    # Reset pairs at copies and currents off the table's rows
    foreach name {a b} copies {800 1200} current {21.1e-9 33e-9} {
        lappend lines "IR$name p$name 0 $current" "XD$name p$name p$name vdd vdd $pfet w=0.42 l=2 m=$copies"
        lappend lines "XR$name r$name p$name vdd vdd $pfet w=0.42 l=2" "VR$name vdd r$name 1m"
        lappend control "let vsg_$name = $vdd - v(p$name)" "let reset_$name = 1e-3 / -i(VR$name)"
    }
    lappend lines "VC c 0 dc 0 ac 1" "XC c c 0 sky130_fd_pr__res_xhigh_po_0p35 l=135"

    lappend lines ".control" "save all [join $saves]" "op" {*}$control
    foreach line $control {
        set name [lindex $line 1]
        lappend lines "echo \"$name = \$&$name\""
    }
    lappend lines "ac lin 1 1k 1k" "let capacitance = imag(-i(VC)) / (2 * pi * 1e3)" \
        "echo \"capacitance = \$&capacitance\"" "echo MULCAS_END" ".endc" ".end"
    set figures [::mulcas::ngspice::run [list direct [file join $run_root direct] "[join $lines \n]\n"] direct]
    set direct_of [dict get $figures direct]
    return $direct_of
}

# A hand-made point: two widths and three currents, every figure a straight line in current
proc toy {} {
    set values {}
    foreach scale {1.0 2.0} {
        set rows {}
        foreach current {1e-6 2e-6 3e-6} {
            set gm [expr {$scale * $current * 20.0}]
            lappend rows [list [expr {1.0 + $current * 1e5}] $gm [expr {$gm / 5.0}] [expr {$gm / 100.0}] \
                [expr {$scale * 1e-15}] [expr {$scale * 1e-18}] [expr {$scale * 1.2e-15}] 1e-17 2e-17]
        }
        lappend values $rows
    }
    return [dict create temp 27.0 process tt rc nom \
        follower [dict create widths {2 8} lengths {1 2} currents {1e-6 2e-6 3e-6} values [list $values $values]] \
        sink [dict create currents {1e-6 2e-6} drains {1 3} vgs {1.0 1.1} \
            copies {{{1.0 1e-9 1e-17} {1.1 2e-9 2e-17}} {{1.2 3e-9 3e-17} {1.3 4e-9 4e-17}}}] \
        reset [dict create copies 100 currents {1e-7 2e-7 3e-7} vsg {0.5 0.6 0.7} \
            resistance [lmap current {1e-7 2e-7 3e-7} rho {1.0 1.1 1.3} {
                expr {$rho * [::mulcas::device::thermal_voltage 27.0] / ($current / 100.0)}}]] \
        pnp [dict create count 8 currents {1e-9 2e-9 4e-9 8e-9 1e-7} \
            veb1 {0.50 0.52 0.54 0.56 0.62} vebn {0.45 0.47 0.49 0.51 0.57}] \
        resistor [dict create device sky130_fd_pr__res_xhigh_po_0p35 length 135 resistance 1e6]]
}

# Copy of the typical point's run folder with one file changed, read back
proc garbled {name change} {
    global plan vdd run_root
    simulated
    set folder [file join $run_root garbled_$name]
    file delete -force $folder
    file copy [file join $run_root characterise tables tt_27] $folder
    set path [file join $folder $name]
    if {$change eq "delete"} {
        file delete $path
    } else {
        set channel [open $path r]
        set lines [split [string trimright [read $channel] \n] \n]
        close $channel
        set words [regexp -all -inline {\S+} [lindex $lines 0]]
        if {$change eq "cell"} {
            lset words end 1.2.3
        } else {
            set words [lrange $words 0 end-1]
        }
        lset lines 0 [join $words " "]
        set channel [open $path w]
        puts $channel [join $lines \n]
        close $channel
    }
    return [failure {::mulcas::tables::read_point [point_at 27] $folder $plan $vdd}]
}

test tables-1.1 {the deck holds every device and saves every inner figure it writes} -body {
    set deck [::mulcas::tables::deck [point_at 27] $vdd $plan]
    set saved {}
    set written {}
    foreach line [split $deck \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] eq "save"} {
            lappend saved {*}[lrange $words 1 end]
        } elseif {[lindex $words 0] eq "wrdata"} {
            lappend written {*}[lsearch -all -inline -glob [lrange $words 2 end] @*]
        }
    }
    set devices [lmap pattern [list "XF1 vdd vdd f1 0 $nfet w=0.5 l=1" "XF3 vdd vdd f3 0 $nfet w=1 l=1" \
        "XS sg sg 0 0 $nfet w=0.5 l=8" "XK2 k2 sg 0 0 $nfet w=0.5 l=8" "VK2 k2 0 2" \
        "XP2 p2 pg vdd vdd $pfet w=20 l=2" "VP1 vdd p1 1.65" "XMD pr pr vdd vdd $pfet w=0.42 l=2 m=1000" \
        "XMR rr pr vdd vdd $pfet w=0.42 l=2" "VR vdd rr 0.001" "XQ1 0 0 e1 $pnp_device" \
        "XQN 0 0 en $pnp_device m=8" "XRES rt 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=135"] {
        expr {[string first "\n$pattern\n" $deck] >= 0}
    }]
    set missing [lmap vector $written {
        if {$vector in $saved} continue
        set vector
    }]
    list $devices [llength $written] $missing [lindex $saved 0] \
        [expr {"@m.xf3.m$nfet\[capbd\]" in $written}] [expr {"@m.xk1.m$nfet\[capbd\]" in $written}] \
        [expr {"@m.xp2.m$pfet\[gds\]" in $written}]
} -result {{1 1 1 1 1 1 1 1 1 1 1 1 1} 32 {} all 1 1 1}

test tables-1.2 {a plan without a part, key, rising widths or a readable sweep fails} -body {
    list [failure {::mulcas::tables::deck [point_at 27] $vdd [dict remove $plan pnp]}] \
         [failure {::mulcas::tables::deck [point_at 27] $vdd [dict replace $plan sink [dict remove [dict get $plan sink] drains]]}] \
         [failure {::mulcas::tables::deck [point_at 27] $vdd [changed follower widths {1 0.5}]}] \
         [failure {::mulcas::tables::deck [point_at 27] $vdd [changed pfet lengths {1 1.0}]}] \
         [failure {::mulcas::tables::deck [point_at 27] $vdd [changed reset currents {1e-9 2e-9}]}] \
         [failure {::mulcas::tables::deck [point_at 27] $vdd [changed pnp currents {2e-9 1e-9 1e-10}]}] \
         [failure {::mulcas::tables::deck [point_at 27] $vdd [changed resistor length x]}]
} -result {{the plan has no pnp part} {the plan's sink part has no drains} {the plan's follower widths must rise} {the plan's pfet lengths holds a value twice} {the plan's reset currents are '1e-9 2e-9', not a rising from, to and step in A} {the plan's pnp currents are '2e-9 1e-9 1e-10', not a rising from, to and step in A} {the plan's resistor length is 'x', not a positive number}}

test tables-1.3 {bin edges between the follower widths are named when the widths skip them} -body {
    list [::mulcas::kit::width_edges $nfet] \
         [::mulcas::tables::skipped_edges [changed follower widths {0.42 0.5 0.6 0.75 1 1.5 2 3 5 10 20 50}]] \
         [::mulcas::tables::skipped_edges $plan] [::mulcas::tables::skipped_edges [changed follower widths {0.5 1}]] \
         [::mulcas::tables::skipped_edges [changed follower widths {0.75 1}]] \
         [failure {::mulcas::kit::width_edges sky130_fd_pr__nokit}]
} -result {{0.42 0.75 1 3 5 7 15 20 1010} {7 15} {} 0.75 {} {no subcircuit sky130_fd_pr__nokit in continuous/models_fet.spice}}

test tables-2.1 {follower figures interpolate on log W and linearly in current, nearer either neighbour} -body {
    set table [toy]
    # Width 4 um is halfway on log W between 2 and 8 um, so conductances take the geometric mean.
    # Whole numbers go in too, because the fractions must not round as integers.
    lmap {width current} {4 1.25e-6 4 2.75e-6 2.4 2e-6 7 2e-6} {
        set figures [::mulcas::tables::follower $table $width 2 $current]
        set across [expr {log($width / 2.0) / log(4.0)}]
        set scale [expr {pow(2.0, $across)}]
        set row [expr {int(($current - 1e-6) / 1e-6)}]
        set low [expr {($row + 1) * 1e-6}]
        set part [expr {log($current / $low) / log(($low + 1e-6) / $low)}]
        list [near [dict get $figures gm] [expr {$scale * $current * 20.0}] 1e-9] \
             [near [dict get $figures gds] [expr {$scale * $current * 0.2}] 1e-9] \
             [near [dict get $figures cgg] [expr {$scale * 1.2e-15}] 1e-9] \
             [near [dict get $figures vs] [expr {1.0 + ($low + $part * 1e-6) * 1e5}] 1e-9]
    }
} -result {{1 1 1 1} {1 1 1 1} {1 1 1 1} {1 1 1 1}}

test tables-2.2 {sink figures interpolate in current and drain voltage, nearer either neighbour} -body {
    set table [toy]
    lmap {current drain} {1.2e-6 2 1.8e-6 2 1.5e-6 1.2 1.5e-6 2.8} {
        set figures [::mulcas::tables::sink $table $current $drain]
        set across [expr {($current - 1e-6) / 1e-6}]
        set low [expr {1.0 + $across * 0.2}]
        set high [expr {1.1 + $across * 0.2}]
        list [format %.6f [dict get $figures ratio]] [format %.6f [expr {$low + ($drain - 1.0) / 2.0 * ($high - $low)}]] \
             [near [dict get $figures vgs] [expr {1.0 + 0.1 * log($current / 1e-6) / log(2.0)}] 1e-9]
    }
} -result {{1.090000 1.090000 1} {1.210000 1.210000 1} {1.110000 1.110000 1} {1.190000 1.190000 1}}

test tables-2.3 {the reset pair scales the per-copy current to the asked copies, nearer either row} -body {
    set table [toy]
    set thermal [::mulcas::device::thermal_voltage 27.0]
    lmap {current copies} {1.2e-7 100 3.6e-7 200 2.8e-8 10} {
        set figures [::mulcas::tables::reset $table $current $copies 27.0]
        set share [expr {$current / $copies}]
        set rho [expr {$share < 2e-9 ? 1.0 + 0.1 * ($share - 1e-9) / 1e-9 : 1.1 + 0.2 * ($share - 2e-9) / 1e-9}]
        list [format %.6f [dict get $figures rho]] [format %.6f $rho] \
             [near [dict get $figures r_reset] [expr {$rho * $copies * $thermal / $current}] 1e-9]
    }
} -result {{1.020000 1.020000 1} {1.080000 1.080000 1} {1.260000 1.260000 1}}

test tables-2.4 {pnp ratio and fit of an exact exponential pair} -body {
    set thermal [::mulcas::device::thermal_voltage 27.0]
    set currents {1e-9 2e-9 4e-9 8e-9 16e-9}
    set single [lmap current $currents {expr {1.05 * $thermal * log($current / 1e-17)}}]
    set multiple [lmap current $currents {expr {1.05 * $thermal * log($current / 8e-17)}}]
    set table [dict create temp 27.0 pnp [dict create count 8 currents $currents veb1 $single vebn $multiple]]
    lmap current {2.2e-9 3.8e-9} {
        set figures [::mulcas::tables::pnp $table $current 27.0]
        list [format %.6f [dict get $figures eta]] [format %.6f [dict get $figures nf]] \
             [near [dict get $figures is] 1e-17 1e-6] \
             [near [dict get $figures veb1] [expr {1.05 * $thermal * log($current / 1e-17)}] 1e-9]
    }
} -result {{1.050000 1.050000 1 1} {1.050000 1.050000 1 1}}

test tables-3.1 {every accessor just past either end of its table fails naming the range} -body {
    set table [toy]
    list [failure {::mulcas::tables::follower $table 1.999 1 2e-6}] \
         [failure {::mulcas::tables::follower $table 8.001 1 2e-6}] \
         [failure {::mulcas::tables::follower $table 4 1 0.999e-6}] \
         [failure {::mulcas::tables::follower $table 4 1 3.001e-6}] \
         [failure {::mulcas::tables::sink $table 0.999e-6 1.5}] \
         [failure {::mulcas::tables::sink $table 2.001e-6 1.5}] \
         [failure {::mulcas::tables::sink $table 1.5e-6 0.999}] \
         [failure {::mulcas::tables::sink $table 1.5e-6 3.001}] \
         [failure {::mulcas::tables::reset $table 0.999e-7 100 27.0}] \
         [failure {::mulcas::tables::reset $table 3.001e-7 100 27.0}] \
         [failure {::mulcas::tables::pnp $table 0.999e-9 27.0}] \
         [failure {::mulcas::tables::pnp $table 1.001e-7 27.0}]
} -result {{follower width 1.999 um is outside the table, 2 to 8 um} {follower width 8.001 um is outside the table, 2 to 8 um} {follower current 9.99e-07 A is outside the table, 1e-06 to 3e-06 A} {follower current 3.001e-06 A is outside the table, 1e-06 to 3e-06 A} {sink current 9.99e-07 A is outside the table, 1e-06 to 2e-06 A} {sink current 2.001e-06 A is outside the table, 1e-06 to 2e-06 A} {sink drain voltage 0.999 V is outside the table, 1 to 3 V} {sink drain voltage 3.001 V is outside the table, 1 to 3 V} {reset current per copy 9.99e-10 A is outside the table, 1e-09 to 3e-09 A} {reset current per copy 3.001e-09 A is outside the table, 1e-09 to 3e-09 A} {pnp current 9.99e-10 A is outside the table, 1e-09 to 1e-07 A} {pnp current 1.001e-07 A is outside the table, 1e-09 to 1e-07 A}}

test tables-3.2 {the table ends themselves are inside} -body {
    set table [toy]
    list [format %.6g [dict get [::mulcas::tables::follower $table 2 1 1e-6] gm]] \
         [format %.6g [dict get [::mulcas::tables::follower $table 8 1 3e-6] gm]] \
         [format %.6g [dict get [::mulcas::tables::sink $table 2e-6 3] ratio]] \
         [format %.6g [dict get [::mulcas::tables::reset $table 3e-7 100 27.0] rho]]
} -result {2e-05 0.00012 1.3 1.3}

test tables-3.3 {an unknown length, a garbled value, another temperature or a missing part fails} -body {
    set table [toy]
    list [failure {::mulcas::tables::follower $table 4 1.5 2e-6}] \
         [failure {::mulcas::tables::follower $table 4 1.0000001 2e-6}] \
         [failure {::mulcas::tables::follower $table wide 1 2e-6}] \
         [failure {::mulcas::tables::sink $table 1.5e-6 high}] \
         [failure {::mulcas::tables::reset $table 2e-7 100 85.0}] \
         [failure {::mulcas::tables::pnp $table 2e-9 -40.0}] \
         [failure {::mulcas::tables::pnp $table 5e-8 27.0}] \
         [failure {::mulcas::tables::resistor [dict remove $table resistor]}] \
         [failure {::mulcas::tables::resistor [dict set table resistor resistance x]}]
} -result {{follower length 1.5 um is not in the table, which holds 1, 2 um} {no error} {unreadable follower width 'wide'} {unreadable sink drain voltage 'high'} {reset temperature 85.0 C is not the table's, 27.0 C} {pnp temperature -40.0 C is not the table's, 27.0 C} {pnp current 5e-08 A has 2 rows within a decade, too few to fit} {the point's tables have no resistor part} {the resistor table holds no resistance}}

test tables-4.1 {a run folder with a garbled cell, a missing column or a missing file fails naming the file} -body {
    list [garbled follower_1.txt cell] [garbled sink.txt column] [garbled pnp.txt delete] \
         [garbled pfet_small.txt column] [garbled resistor.txt cell] [garbled reset.txt delete]
} -match glob -result {{unreadable value '1.2.3' in */garbled_follower_1.txt/follower_1.txt} {*/garbled_sink.txt/sink.txt: row 1 has 7 columns, expected 8} {no table */garbled_pnp.txt/pnp.txt} {*/garbled_pfet_small.txt/pfet_small.txt: row 1 has 4 columns, expected 5} {unreadable value '1.2.3' in */garbled_resistor.txt/resistor.txt} {no table */garbled_reset.txt/reset.txt}}

# Figures of the follower table against the direct operating points, one list per width
proc follower_check {table names widths currents} {
    set figures [direct]
    lmap name $names width $widths current $currents {
        set looked [::mulcas::tables::follower $table $width 1 $current]
        puts [format "  W = %.2f um, %.3f uA: vs %.4f / %.4f V, gm %.4g / %.4g S, gmb %.4g / %.4g S, gds %.4g / %.4g S (table / direct)" \
            $width [expr {$current * 1e6}] [dict get $looked vs] [dict get $figures vs_$name] \
            [dict get $looked gm] [dict get $figures gm_$name] [dict get $looked gmb] [dict get $figures gmb_$name] \
            [dict get $looked gds] [dict get $figures gds_$name]]
        list [expr {abs([dict get $looked vs] - [dict get $figures vs_$name]) < 5e-3}] \
             [near [dict get $looked gm] [dict get $figures gm_$name] 0.03] \
             [near [dict get $looked gmb] [dict get $figures gmb_$name] 0.03] \
             [near [dict get $looked gds] [dict get $figures gds_$name] 0.03]
    }
}

test tables-5.1 {follower off the grid against a direct operating point, nearer either neighbour} -body {
    follower_check [dict get [simulated] tt_27] {a b c d} {0.55 0.7 0.8 0.95} {0.705e-6 0.72e-6 0.705e-6 0.72e-6}
} -result {{1 1 1 1} {1 1 1 1} {1 1 1 1} {1 1 1 1}}

# Listed miss: the kit's nfet_g5v0d10v5 changes bin at W = 0.75 um, where gds has a corner
# (about 5.4e-8 S at 0.75 um against 4.9e-8 S at 0.5 and 1 um, 0.705 uA). A table whose widths
# skip the bin edge misses gds by more than 3 % between them, so the follower widths of a plan
# must hold every bin edge in their range. The result below is that failing outcome.
test tables-5.5 {follower between 0.5 and 1 um, across the 0.75 um bin edge, against a direct operating point} -body {
    set table [dict get [simulated] tt_27]
    set data [dict get $table follower]
    dict set data widths {0.5 1}
    dict set data values [lmap blocks [dict get $data values] {list [lindex $blocks 0] [lindex $blocks 2]}]
    dict set table follower $data
    set result [follower_check $table {e f} {0.6 0.9} {0.705e-6 0.72e-6}]
    if {$result ne {{1 1 1 1} {1 1 1 1}}} {
        puts "MISS tables-5.5 follower gds across the 0.75 um bin edge is more than 3% off"
    }
    set result
} -result {{1 1 1 0} {1 1 1 0}}

test tables-5.2 {sink ratio between drain voltages against a direct simulation, nearer either neighbour} -body {
    set table [dict get [simulated] tt_27]
    set figures [direct]
    lmap name {a b} drain {1.6 1.9} current {0.7e-6 0.71e-6} {
        set looked [::mulcas::tables::sink $table $current $drain]
        puts [format "  %.2f uA at %.1f V: ratio %.5f / %.5f (table / direct), V_GS %.4f V" \
            [expr {$current * 1e6}] $drain [dict get $looked ratio] [dict get $figures ratio_$name] [dict get $looked vgs]]
        near [dict get $looked ratio] [dict get $figures ratio_$name] 0.005
    }
} -result {1 1}

test tables-5.3 {reset pair at other copies and off-row currents against a direct simulation} -body {
    set table [dict get [simulated] tt_27]
    set figures [direct]
    lmap name {a b} copies {800 1200} current {21.1e-9 33e-9} {
        set looked [::mulcas::tables::reset $table $current $copies 27]
        puts [format "  K = %d, %.1f nA: R_r %.4g / %.4g Ohm, V_SG %.4f / %.4f V (table / direct), rho %.4f" \
            $copies [expr {$current * 1e9}] [dict get $looked r_reset] [dict get $figures reset_$name] \
            [dict get $looked vsg] [dict get $figures vsg_$name] [dict get $looked rho]]
        list [near [dict get $looked r_reset] [dict get $figures reset_$name] 0.03] \
             [near [dict get $looked vsg] [dict get $figures vsg_$name] 0.03]
    }
} -result {{1 1} {1 1}}

test tables-5.4 {pnp ratio against the card's nf, and I_S against one row by hand} -body {
    set table [dict get [simulated] tt_27]
    set context [::mulcas::kit::context tt nom]
    set lines [::mulcas::kit::subckt continuous/models_bjt.spice $pnp_device]
    set locals [::mulcas::kit::subckt_locals $context $lines {}]
    set card [::mulcas::kit::model $lines sky130_fd_pr__pnp_05v5_W0p68L0p68par5x_model]
    set nf [::mulcas::kit::evaluate $context [dict get $card nf] $locals]
    set figures [::mulcas::tables::pnp $table 26e-9 27]

    # Take the 26 nA row, the 22nd of the sweep from 5 nA in 1 nA steps
    set row 21
    set current [lindex [dict get $table pnp currents] $row]
    set veb [lindex [dict get $table pnp veb1] $row]
    set thermal [::mulcas::device::thermal_voltage 27]
    set hand [expr {$current / exp($veb / ([dict get $figures nf] * $thermal))}]
    puts [format "  26 nA: eta %.4f against the card's nf %.4f, fitted nf %.4f, I_S %.4g A, by hand %.4g A at %.1f nA" \
        [dict get $figures eta] $nf [dict get $figures nf] [dict get $figures is] $hand [expr {$current * 1e9}]]
    list [near [dict get $figures eta] $nf 0.02] [near [dict get $figures is] $hand 0.02] \
         [expr {abs($current - 26e-9) < 1e-12}]
} -result {1 1 1}

test tables-6.1 {the kit's xhigh unit against the simulated one at 27 C, and the heads' drift} -body {
    set tables [simulated]
    set context [::mulcas::kit::context tt nom]
    set kit [lmap temperature {-40 27 85} {
        dict get [::mulcas::kit::xhigh_resistor $context 0.35 135 $temperature] total
    }]
    set simulated [lmap name {tt_m40 tt_27 tt_85} {::mulcas::tables::resistor [dict get $tables $name]}]
    puts [format "  simulated %.1f, %.1f, %.1f Ohm, kit %.1f, %.1f, %.1f Ohm at -40, 27, 85 C" {*}$simulated {*}$kit]

    # Expect the simulated value to hold within 1e-4 over temperature, since ngspice
    # drifts only the heads, and to move as the kit's heads do, within 1 Ohm
    lassign $simulated cold typical hot
    lassign $kit kit_cold kit_typical kit_hot
    list [near $kit_typical $typical 0.01] [near $cold $typical 1e-4] [near $hot $typical 1e-4] \
         [expr {abs(($cold - $typical) - ($kit_cold - $kit_typical)) < 1.0}] \
         [expr {abs(($hot - $typical) - ($kit_hot - $kit_typical)) < 1.0}]
} -result {1 1 1 1 1}

test tables-6.2 {the drifted xhigh unit at 85 C against a hand calculation} -body {
    # Body 2000 (135 - 0.0592) / (0.35 - 0.056 - 0.0672 * 0.34) with tc1 -2.47e-3, tc2 2.7e-6 from 25 C,
    # two heads 188.2 / (0.271152 + 1.41) with tc1 -4.3e-4, tc2 -1.3e-5 from 25 C
    set body [expr {2000.0 * 134.9408 / 0.271152 * (1.0 - 2.47e-3 * 60.0 + 2.7e-6 * 3600.0)}]
    set heads [expr {2.0 * 188.2 / 1.681152 * (1.0 - 4.3e-4 * 60.0 - 1.3e-5 * 3600.0)}]
    set parts [::mulcas::kit::xhigh_resistor [::mulcas::kit::context tt nom] 0.35 135 85]
    puts [format "  drifted %.1f Ohm, by hand %.1f Ohm" [dict get $parts drifted] [expr {$body + $heads}]]
    list [near [dict get $parts drifted] [expr {$body + $heads}] 1e-6] [near [dict get $parts drifted] 857691.0 1e-5] \
         [dict get $parts tc rbody] [dict get $parts tc rhead]
} -result {1 1 {tc1 -0.00247 tc2 2.7e-6 tnom 25.0} {tc1 -0.00043 tc2 -1.3e-5 tnom 25.0}}

test tables-6.3 {the substrate term is 1 at 0 V and rises with the substrate voltage, the capacitance meets ngspice's} -body {
    set context [::mulcas::kit::context tt nom]
    set zero [::mulcas::kit::xhigh_resistor $context 0.35 135 27]
    set raised [::mulcas::kit::xhigh_resistor $context 0.35 135 27 1.0]
    set lowered [::mulcas::kit::xhigh_resistor $context 0.35 135 27 -1.0]
    set body [expr {2000.0 * 134.9408 / 0.271152}]
    set capacitance [::mulcas::kit::xhigh_capacitance $context 0.35 135]
    puts [format "  C = %.4g F, ngspice %.4g F" $capacitance [dict get [direct] capacitance]]
    list [near [dict get $zero rbody] $body 1e-6] [expr {[dict get $raised rbody] > $body}] \
         [expr {[dict get $lowered rbody] < $body}] [near $capacitance [dict get [direct] capacitance] 1e-4]
} -result {1 1 1 1}

# Listed miss: at -40 C the fit of the 2 um pfet is 11.5 % low against ngspice's gm/I at
# IC = 0.1, the same hump that device-6.1 lists for the nfet. The result below is that outcome.
test tables-7.1 {pfet fits at every point: n between 1 and 2, gm/I within 10 % at IC 0.1 and 1} -body {
    set slopes {}
    set misses {}
    dict for {name table} [simulated] {
        dict for {length fit} [::mulcas::tables::pfet_fits $table] {
            set ratios [lmap level {0.1 1} {dict get $fit check $level ratio}]
            puts [format "  %s, L = %s um: n %.3f, I_spec %.3g A, V_T0 %.3f V, gm/I ratios %.3f %.3f, %d Early voltages" \
                $name $length [dict get $fit n] [dict get $fit ispec] [dict get $fit vt0] {*}$ratios [llength [dict get $fit early]]]
            lappend slopes [expr {[dict get $fit n] > 1.0 && [dict get $fit n] < 2.0}]
            foreach level {0.1 1} ratio $ratios {
                if {abs($ratio - 1.0) >= 0.1} {
                    puts "MISS tables-7.1 $name, L = $length um, gm/I at IC = $level is [format %.1f [expr {100.0 * ($ratio - 1.0)}]]% off"
                    lappend misses [list $name $length $level]
                }
            }
        }
    }
    list [lsort -unique $slopes] [llength $slopes] $misses
} -result {1 6 {{tt_m40 2 0.1}}}

cleanupTests
