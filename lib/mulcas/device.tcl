# Device characterisation

namespace eval ::mulcas::device {
    # Gate lengths of the nfet fits, in um
    variable lengths {1.0 1.5 2.0 2.5 3.0 3.5 4.0}
    variable reference_width 20.0
    # Inversion levels of the gm/I check and of the Early-voltage table
    variable check_levels {0.1 1}
    variable early_levels {0.001 0.01 0.1 1 10}
    variable boltzmann 1.380649e-23
    variable charge 1.602176634e-19
}

# Thermal voltage at a temperature in C
proc ::mulcas::device::thermal_voltage {temperature} {
    variable boltzmann
    variable charge
    return [expr {$boltzmann * ($temperature + 273.15) / $charge}]
}

# Characterisation deck of one corner and temperature
proc ::mulcas::device::deck {point spec} {
    variable lengths
    variable reference_width
    set vdd [dict get $spec vdd]
    set lines [list "* nfet_g5v0d10v5 and pixel follower at [dict get $point point]"]
    lappend lines [::mulcas::ngspice::header $point [dict get $point temp]]

    # Input device, bulk on source, one per candidate length
    lappend lines "Vg g 0 0"
    set index 0
    foreach length $lengths {
        incr index
        lappend lines "Vd$index d$index 0 [expr {$vdd / 2.0}]"
        lappend lines "XM$index d$index g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=$reference_width l=$length"
    }

    # Pixel follower, bulk on VSS, sunk by the column bias
    set width [expr {[dict get $spec sf_width] * 1e6}]
    set length [expr {[dict get $spec sf_length] * 1e6}]
    lappend lines "Vp vp 0 $vdd"
    lappend lines "Vsg sg 0 0"
    lappend lines "XMsf vp sg ss 0 sky130_fd_pr__nfet_g5v0d10v5 w=$width l=$length"
    lappend lines "Isf ss 0 [dict get $spec sf_current]"

    set currents {}
    set small {}
    for {set k 1} {$k <= $index} {incr k} {
        lappend currents "i(Vd$k)"
        lappend small "@m.xm$k.msky130_fd_pr__nfet_g5v0d10v5\[gm\]" "@m.xm$k.msky130_fd_pr__nfet_g5v0d10v5\[gds\]"
    }
    lappend lines ".control"
    lappend lines "set wr_singlescale"
    # Save gm and gds of the kit's inner devices, which ngspice drops by default.
    # Keep "all" in the list too, because a save list drops every vector it does not name.
    lappend lines "save all [join $small]"
    lappend lines "dc Vg 0 [format %.3f [expr {min(2.5, $vdd)}]] 0.005"
    lappend lines "wrdata input.txt [join $currents]"
    lappend lines "wrdata small.txt [join $small]"
    lappend lines "dc Vsg 0.5 $vdd 0.01"
    lappend lines "wrdata follower.txt v(ss)"
    lappend lines "echo MULCAS_END"
    lappend lines ".endc"
    lappend lines ".end"
    return "[join $lines \n]\n"
}

# Fit n, I_spec per square and the threshold to one current curve
proc ::mulcas::device::fit {gates currents ratio temperature} {
    set thermal [thermal_voltage $temperature]
    set count [llength $gates]
    if {$count < 5 || $count != [llength $currents]} {
        return -code error -errorcode {MULCAS DEVICE} "too few points to fit"
    }

    # Slope of ln I, from central differences
    set slopes {}
    for {set k 1} {$k < $count - 1} {incr k} {
        set low [lindex $currents [expr {$k - 1}]]
        set high [lindex $currents [expr {$k + 1}]]
        if {$low <= 0 || $high <= 0} {
            lappend slopes 0.0
            continue
        }
        set step [expr {[lindex $gates [expr {$k + 1}]] - [lindex $gates [expr {$k - 1}]]}]
        lappend slopes [expr {(log($high) - log($low)) / $step}]
    }
    set slopes [linsert $slopes 0 0.0]
    lappend slopes 0.0

    # Slope factor from the steepest weak-inversion slope
    set floor [expr {1e-9 * $ratio}]
    set best 0.0
    set peak -1
    for {set k 1} {$k < $count - 1} {incr k} {
        if {[lindex $currents $k] > $floor && [lindex $slopes $k] > $best} {
            set best [lindex $slopes $k]
            set peak $k
        }
    }
    if {$peak < 0} {
        return -code error -errorcode {MULCAS DEVICE} "no weak-inversion region above [format %.2g $floor] A"
    }
    set n [expr {1.0 / ($thermal * $best)}]

    # Specific current where gm n UT / I falls to one half (IC = 2)
    set half ""
    for {set k $peak} {$k < $count - 2} {incr k} {
        set here [expr {[lindex $slopes $k] * $n * $thermal}]
        set next [expr {[lindex $slopes [expr {$k + 1}]] * $n * $thermal}]
        if {$here >= 0.5 && $next < 0.5} {
            set part [expr {($here - 0.5) / ($here - $next)}]
            set low [lindex $currents $k]
            set high [lindex $currents [expr {$k + 1}]]
            set half [expr {exp(log($low) + $part * (log($high) - log($low)))}]
            break
        }
    }
    if {$half eq ""} {
        return -code error -errorcode {MULCAS DEVICE} "the sweep does not reach moderate inversion"
    }
    set ispec [expr {$half / (2.0 * $ratio)}]

    # Threshold where the pinch-off voltage meets the source, 2q + ln q = 0
    set target [expr {[threshold_inversion] * $ispec * $ratio}]
    set threshold ""
    for {set k 0} {$k < $count - 1} {incr k} {
        set low [lindex $currents $k]
        set high [lindex $currents [expr {$k + 1}]]
        if {$low > 0 && $low <= $target && $high > $target} {
            set part [expr {(log($target) - log($low)) / (log($high) - log($low))}]
            set threshold [expr {[lindex $gates $k] + $part * ([lindex $gates [expr {$k + 1}]] - [lindex $gates $k])}]
            break
        }
    }
    if {$threshold eq ""} {
        return -code error -errorcode {MULCAS DEVICE} "no threshold crossing in the sweep"
    }
    return [dict create n $n ispec $ispec vt0 $threshold]
}

# Fit one current curve, compare gm/I with ngspice's and keep the Early voltage
proc ::mulcas::device::fit_curve {gates currents gms conductances ratio temperature} {
    variable check_levels
    variable early_levels
    set fitted [fit $gates $currents $ratio $temperature]
    dict set fitted check [gm_check $gates $currents $gms $fitted $ratio $temperature $check_levels]
    dict set fitted early [early_table $gates $currents $conductances $fitted $ratio $early_levels]
    return $fitted
}

# Characterise every corner and temperature, and keep the results
proc ::mulcas::device::characterise {spec points folder} {
    variable lengths
    variable reference_width
    set jobs {}
    foreach point $points {
        set name [dict get $point point]
        lappend jobs $name [file join $folder characterise $name] [deck $point $spec]
    }
    puts "characterise: [llength $points] points, [::mulcas::ngspice::cores] at once"
    ::mulcas::ngspice::run $jobs characterise

    set result [dict create]
    foreach point $points {
        set name [dict get $point point]
        set run [file join $folder characterise $name]
        set temperature [dict get $point temp]

        # Fit the input device at each length
        set rows [::mulcas::ngspice::table [file join $run input.txt]]
        set small [small_signal $name $run $rows [llength $lengths]]
        set gates {}
        foreach row $rows {
            lappend gates [lindex $row 0]
        }
        set fits [dict create]
        set index 0
        foreach length $lengths {
            set currents {}
            foreach row $rows {
                # Drain current flows into the device, out of the source Vd
                lappend currents [expr {-[lindex $row [expr {$index + 1}]]}]
            }
            set ratio [expr {$reference_width / $length}]
            if {[llength [lindex $rows 0]] != [llength $lengths] + 1} {
                return -code error -errorcode {MULCAS DEVICE} "$name: input.txt has the wrong columns"
            }
            set gms {}
            set conductances {}
            foreach row $small {
                lappend gms [lindex $row [expr {2 * $index + 1}]]
                lappend conductances [lindex $row [expr {2 * $index + 2}]]
            }
            if {[catch {fit_curve $gates $currents $gms $conductances $ratio $temperature} fitted]} {
                return -code error -errorcode {MULCAS DEVICE} "$name, L = $length um: $fitted"
            }
            dict set fits $length $fitted
            incr index
        }

        # Keep the follower's drop against its source voltage
        set follower {}
        foreach row [::mulcas::ngspice::table [file join $run follower.txt]] {
            lassign $row gate source
            if {$source > 0.05} {
                lappend follower [list $source [expr {$gate - $source}]]
            }
        }
        if {[llength $follower] < 2} {
            return -code error -errorcode {MULCAS DEVICE} "$name: the pixel follower never conducts"
        }
        dict set result $name [dict create fits $fits follower $follower]
    }

    # Report the largest gm/I deviation of each length
    foreach length $lengths {
        lassign [worst_deviation $result $length] ratio name level
        puts "characterise: L = $length um, worst gm/I of ngspice over the model [format %.3f $ratio] at $name, IC = $level"
    }
    return $result
}

# Largest gm/I deviation of one length over every point, as the ratio, the point and the level
proc ::mulcas::device::worst_deviation {device length} {
    set worst ""
    dict for {name data} $device {
        if {![dict exists $data fits $length check]} {
            return -code error -errorcode {MULCAS DEVICE} "$name, L = $length um: no gm/I check"
        }
        dict for {level entry} [dict get $data fits $length check] {
            set ratio [expr {[dict exists $entry ratio] ? [dict get $entry ratio] : ""}]
            if {![string is double -strict $ratio] || $ratio <= 0} {
                return -code error -errorcode {MULCAS DEVICE} \
                    "$name, L = $length um, IC = $level: unreadable gm/I ratio '$ratio'"
            }
            if {$worst eq "" || abs($ratio - 1.0) > abs([lindex $worst 0] - 1.0)} {
                set worst [list $ratio $name $level]
            }
        }
    }
    if {$worst eq ""} {
        return -code error -errorcode {MULCAS DEVICE} "no gm/I check at L = $length um"
    }
    return $worst
}

# Rows of gm and gds, two columns per length, on the gates of the current table
proc ::mulcas::device::small_signal {name run rows count} {
    set small [::mulcas::ngspice::table [file join $run small.txt]]
    if {[llength $small] != [llength $rows]} {
        return -code error -errorcode {MULCAS DEVICE} \
            "$name: small.txt has [llength $small] rows, input.txt [llength $rows]"
    }
    foreach row $small current $rows {
        if {[llength $row] != 2 * $count + 1} {
            return -code error -errorcode {MULCAS DEVICE} "$name: small.txt has the wrong columns"
        }
        if {abs([lindex $row 0] - [lindex $current 0]) > 1e-9} {
            return -code error -errorcode {MULCAS DEVICE} "$name: small.txt and input.txt sweep different gates"
        }
    }
    return $small
}

# Equal-length lists of numbers from one sweep
proc ::mulcas::device::sweep_lists {names lists} {
    set count [llength [lindex $lists 0]]
    foreach name $names list $lists {
        if {[llength $list] != $count} {
            return -code error -errorcode {MULCAS DEVICE} \
                "the $name list has [llength $list] values, the gate list $count"
        }
        foreach value $list {
            if {![string is double -strict $value]} {
                return -code error -errorcode {MULCAS DEVICE} "unreadable $name value '$value'"
            }
        }
    }
    if {$count < 2} {
        return -code error -errorcode {MULCAS DEVICE} "too few points in the sweep"
    }
}

# Point where a rising current first reaches a target, as an index and a fraction on log I
proc ::mulcas::device::crossing {currents target} {
    for {set k 0} {$k < [llength $currents] - 1} {incr k} {
        set low [lindex $currents $k]
        set high [lindex $currents [expr {$k + 1}]]
        if {$low > 0 && $low <= $target && $high > $target} {
            return [list $k [expr {(log($target) - log($low)) / (log($high) - log($low))}]]
        }
    }
    return -code error -errorcode {MULCAS DEVICE} "the sweep never reaches [format %.3g $target] A"
}

# Value of a list at a crossing, on a log scale where both ends are positive
proc ::mulcas::device::at_crossing {values index part} {
    set low [lindex $values $index]
    set high [lindex $values [expr {$index + 1}]]
    if {$low > 0 && $high > 0} {
        return [expr {exp(log($low) + $part * (log($high) - log($low)))}]
    }
    return [expr {$low + $part * ($high - $low)}]
}

# Model and simulated gm/I at each inversion level, and simulated over model
proc ::mulcas::device::gm_check {gates currents gms fit ratio temperature levels} {
    sweep_lists {gate current gm} [list $gates $currents $gms]
    set result [dict create]
    foreach level $levels {
        if {![string is double -strict $level] || $level <= 0} {
            return -code error -errorcode {MULCAS DEVICE} "unreadable inversion level '$level'"
        }
        set current [expr {$level * [dict get $fit ispec] * $ratio}]
        lassign [crossing $currents $current] index part
        set simulated [expr {[at_crossing $gms $index $part] / $current}]
        set model [expr {[gm $fit $current $ratio $temperature] / $current}]
        dict set result $level [dict create model $model simulated $simulated ratio [expr {$simulated / $model}]]
    }
    return $result
}

# Early voltage I/gds at each inversion level, as rows of IC and volts
proc ::mulcas::device::early_table {gates currents conductances fit ratio levels} {
    sweep_lists {gate current gds} [list $gates $currents $conductances]
    set table {}
    foreach level [lsort -real $levels] {
        set current [expr {$level * [dict get $fit ispec] * $ratio}]
        lassign [crossing $currents $current] index part
        set conductance [at_crossing $conductances $index $part]
        if {$conductance <= 0} {
            return -code error -errorcode {MULCAS DEVICE} "gds is not positive at IC = $level"
        }
        lappend table [list $level [expr {$current / $conductance}]]
    }
    return $table
}

# Output resistance 1/gds at a drain current, the Early voltage interpolated on log IC
proc ::mulcas::device::rds {fit current ratio} {
    if {![dict exists $fit early]} {
        return -code error -errorcode {MULCAS DEVICE} "the fit has no Early-voltage table (early)"
    }
    set table [dict get $fit early]
    set previous 0.0
    foreach row $table {
        lassign $row level volts
        if {[llength $row] != 2 || ![string is double -strict $level] || ![string is double -strict $volts]
            || $level <= $previous || $volts <= 0} {
            return -code error -errorcode {MULCAS DEVICE} "garbled row '$row' in the Early-voltage table (early)"
        }
        set previous $level
    }
    if {[llength $table] < 2} {
        return -code error -errorcode {MULCAS DEVICE} "the Early-voltage table (early) has fewer than two rows"
    }

    # Allow for rounding at the table ends, since IC comes from a division
    set ic [inversion $fit $current $ratio]
    set first [lindex $table 0 0]
    set last [lindex $table end 0]
    if {!($ic >= $first * (1.0 - 1e-9) && $ic <= $last * (1.0 + 1e-9))} {
        return -code error -errorcode {MULCAS DEVICE} \
            "IC = [format %.4g $ic] is outside the Early-voltage table (early), $first to $last"
    }
    set ic [expr {min(max($ic, $first), $last)}]

    # Take the segment that holds the inversion level
    set low [expr {min([lsearch -bisect -real -index 0 $table $ic], [llength $table] - 2)}]
    lassign [lindex $table $low] x0 y0
    lassign [lindex $table [expr {$low + 1}]] x1 y1
    set early [expr {$y0 + (log($ic) - log($x0)) / (log($x1) - log($x0)) * ($y1 - $y0)}]
    return [expr {$early / $current}]
}

# Inversion coefficient where 2q + ln q = 0, q being the normalised charge
proc ::mulcas::device::threshold_inversion {} {
    set q [bisect {apply {{q} {expr {2.0 * $q + log($q)}}}} 0.1 1.0]
    return [expr {$q * $q + $q}]
}

# Root of a rising or falling function between two bounds that bracket it
proc ::mulcas::device::bisect {function low high {scale linear}} {
    set sign [expr {[{*}$function $low] < 0}]
    if {[expr {[{*}$function $high] < 0}] == $sign} {
        return -code error -errorcode {MULCAS DEVICE} "no sign change between $low and $high"
    }
    for {set step 0} {$step < 60} {incr step} {
        set middle [expr {$scale eq "log" ? sqrt($low * $high) : ($low + $high) / 2.0}]
        if {([{*}$function $middle] < 0) == $sign} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {$scale eq "log" ? sqrt($low * $high) : ($low + $high) / 2.0}]
}

# Gate-source voltage from the charge-based EKV model, bulk on source
proc ::mulcas::device::vgs {fit current ratio temperature} {
    set thermal [thermal_voltage $temperature]
    set ic [expr {$current / ([dict get $fit ispec] * $ratio)}]
    set q [expr {(sqrt(1.0 + 4.0 * $ic) - 1.0) / 2.0}]
    # Use q = IC where the square root loses digits in deep weak inversion
    if {$ic < 1e-9} {
        set q $ic
    }
    return [expr {[dict get $fit vt0] + [dict get $fit n] * $thermal * (2.0 * $q + log($q))}]
}

# Transconductance from the EKV interpolation
proc ::mulcas::device::gm {fit current ratio temperature} {
    set thermal [thermal_voltage $temperature]
    set ic [expr {$current / ([dict get $fit ispec] * $ratio)}]
    return [expr {$current / ([dict get $fit n] * $thermal) * 2.0 / (1.0 + sqrt(1.0 + 4.0 * $ic))}]
}

# Inversion coefficient
proc ::mulcas::device::inversion {fit current ratio} {
    return [expr {$current / ([dict get $fit ispec] * $ratio)}]
}

# Thermal noise factor, n/2 in weak and 2n/3 in strong inversion
proc ::mulcas::device::gamma {fit ic} {
    set n [dict get $fit n]
    return [expr {$n * (0.5 + (2.0 / 3.0 - 0.5) * $ic / (1.0 + $ic))}]
}

# Pixel follower drop at a source voltage, by linear interpolation
proc ::mulcas::device::follower_drop {table source} {
    set first [lindex $table 0]
    set last [lindex $table end]
    if {$source < [lindex $first 0] || $source > [lindex $last 0]} {
        return -code error -errorcode {MULCAS DEVICE} \
            "column voltage [format %.3f $source] V is outside the follower sweep"
    }

    # Take the segment that holds the source voltage
    set low [expr {min([lsearch -bisect -real -index 0 $table $source], [llength $table] - 2)}]
    set high [expr {$low + 1}]
    lassign [lindex $table $low] x0 y0
    lassign [lindex $table $high] x1 y1
    if {$x1 == $x0} {
        return $y0
    }
    return [expr {$y0 + ($source - $x0) / ($x1 - $x0) * ($y1 - $y0)}]
}
