# Sizing of the column amplifier

namespace eval ::mulcas::column_amp::size {
    # Design choices
    variable rules {
        unit_length_min     2.0
        unit_length_max     60.0
        rows_max            8
        extraction          0.10
        gm_rs_min           3.0
        ic_floor            0.1
        finger_min          20.0
        drain_fraction_max  0.05
        wiring              5e-15
        headroom            0.3
        ceiling             0.1
        rounds              10
        width_max           1000.0
        mim_units_max       12
        columns_spare       3
        length_min          1.0
        cin_max             1e-12
        row_share           0.9
        gain_margin         0.1
        widen_step          1.09
        inl_steps           32
        probes              12
    }

    # Quiet while a changed specification is tried for the stop message
    variable quiet 0
}

# One rule value
proc ::mulcas::column_amp::size::rule {name} {
    variable rules
    return [dict get $rules $name]
}

# Stop with the quantity that passed its bound
proc ::mulcas::column_amp::size::bound {name value low high unit} {
    if {$value < $low || $value > $high} {
        return -code error -errorcode [list MULCAS BOUND [dict create quantity $name value $value low $low high $high]] \
            "$name = [format %.4g $value] $unit is outside its bound ($low to $high $unit)"
    }
    return $value
}

# Slowest point: the largest time constant, ties to the first
proc ::mulcas::column_amp::size::slowest {taus} {
    set found ""
    set largest -1.0
    dict for {point tau} $taus {
        if {$tau > $largest} {
            set largest $tau
            set found $point
        }
    }
    if {$found eq ""} {
        return -code error -errorcode {MULCAS SIZE} "no time constants to compare"
    }
    return $found
}

# Greatest or least figure and its point, ties to the first
proc ::mulcas::column_amp::size::extreme {table key {sense greatest}} {
    set found ""
    set kept ""
    dict for {point figures} $table {
        if {![dict exists $figures $key]} {
            return -code error -errorcode {MULCAS SIZE} "$point has no figure '$key'"
        }
        set figure [dict get $figures $key]
        if {$kept eq "" || ($sense eq "greatest" && $figure > $kept) || ($sense eq "least" && $figure < $kept)} {
            set kept $figure
            set found $point
        }
    }
    if {$found eq ""} {
        return -code error -errorcode {MULCAS SIZE} "no points to compare"
    }
    return [dict create point $found value $kept]
}

# Unit length for a resistance at tt
proc ::mulcas::column_amp::size::unit_length {context ohms} {
    set width [::mulcas::kit::fact unit_width]
    set short [rule unit_length_min]
    set long 400.0
    set low [dict get [::mulcas::kit::resistor $context $width $short 27.0] total]
    set high [dict get [::mulcas::kit::resistor $context $width $long 27.0] total]
    # Invert the kit's straight line R(l)
    set length [expr {$short + ($ohms - $low) * ($long - $short) / ($high - $low)}]
    return [expr {round($length * 100.0) / 100.0}]
}

# MIM units for the load at tt
proc ::mulcas::column_amp::size::mim_size {context cload cell_width} {
    # Leave room for the generator's bottom-plate strip beside the MIM
    set spare [expr {[::mulcas::kit::fact mim_overhang] + 2.0 * [::mulcas::column_amp::floorplan::rule mim_margin]}]
    set short [::mulcas::kit::fact mim_side_min]
    set long [::mulcas::kit::fact mim_side_max]
    set width [expr {floor(min($long, $cell_width - $spare) * 10.0) / 10.0}]
    bound "CL width" $width $short $long um
    set units [expr {int(ceil($cload / [::mulcas::kit::mim $context $width $long]))}]
    bound "CL units" $units 1 [rule mim_units_max] units

    # Square unit for small loads
    set unit_load [expr {$cload / $units}]
    if {[::mulcas::kit::mim $context $width $width] >= $unit_load} {
        set side [::mulcas::device::bisect [list apply {{context unit_load side} {
            expr {[::mulcas::kit::mim $context $side $side] - $unit_load}}} $context $unit_load] $short $width]
        set side [expr {round($side * 100.0) / 100.0}]
        bound "CL side" $side $short $long um
        return [dict create width $side length $side units $units]
    }

    # Invert the straight line C(l) at this width
    set low [::mulcas::kit::mim $context $width $short]
    set high [::mulcas::kit::mim $context $width $long]
    set length [expr {$short + ($unit_load - $low) * ($long - $short) / ($high - $low)}]
    set length [expr {round($length * 100.0) / 100.0}]
    bound "CL length" $length $short $long um
    return [dict create width $width length $length units $units]
}

# Aims inside the rows of the limits
proc ::mulcas::column_amp::size::targets {path limit_rows} {
    set row_share [rule row_share]
    set inl [::mulcas::corners::bound $path $limit_rows inl max "% of output span"]
    set noise [::mulcas::corners::bound $path $limit_rows noise max uVrms]
    set low [::mulcas::corners::bound $path $limit_rows gain min V/V]
    set current [::mulcas::corners::bound $path $limit_rows current max uA]
    set high [::mulcas::corners::bound $path $limit_rows gain max V/V]
    set settling [::mulcas::corners::bound $path $limit_rows settling max us]
    set row_limits [dict create gain_min $low gain_max $high noise_max $noise current_max $current \
        settling_max $settling inl_max $inl input_capacitance_max [expr {[rule cin_max] * 1e12}]]
    return [dict create inl [expr {$row_share * $inl}] noise [expr {$row_share * $noise * 1e-6}] \
        gain_low [expr {(1.0 + [rule gain_margin]) * $low}] current [expr {$current * 1e-6}] row_limits $row_limits]
}

# M1 in an even number of fingers
proc ::mulcas::column_amp::size::fold {width length cell_width} {
    set most [::mulcas::column_amp::floorplan::fingers $length $cell_width]
    if {$most < 2} {
        return -code error -errorcode {MULCAS SIZE} \
            "M1 at L = $length um with its rings does not fit [format %.1f $cell_width] um"
    }
    set fingers [expr {max(2, min($most, 2 * int(floor($width / (2.0 * [rule finger_min])))))}]
    set finger [expr {max([rule finger_min], ceil($width / $fingers * 100.0) / 100.0)}]
    return [dict create width [expr {$fingers * $finger}] length $length fingers $fingers finger $finger]
}

# Kit values at every point
proc ::mulcas::column_amp::size::corner_values {points unit_length mim} {
    set width [::mulcas::kit::fact unit_width]
    set values [dict create]
    foreach entry $points {
        set context [::mulcas::kit::context [dict get $entry process] [dict get $entry rc]]
        dict set values [dict get $entry point] [dict create \
            context $context temp [dict get $entry temp] \
            unit [dict get [::mulcas::kit::resistor $context $width $unit_length [dict get $entry temp]] total] \
            unit_capacitance [::mulcas::kit::resistor_capacitance $context $width $unit_length] \
            load [expr {[dict get $mim units] * [::mulcas::kit::mim $context [dict get $mim width] [dict get $mim length]]}] \
            fet [::mulcas::kit::nfet_capacitance $context]]
    }
    return $values
}

# Every figure of one design at every point
proc ::mulcas::column_amp::size::evaluate {spec device design values wiring} {
    set vdd [dict get $spec vdd]
    set range [dict get $spec input_range]
    set length [dict get $design length]
    set width [dict get $design width]
    set ratio [expr {$width / $length}]
    set table [dict create]
    dict for {name point_values} $values {
        set temperature [dict get $point_values temp]
        set rd [expr {[dict get $design rd_units] * [dict get $point_values unit]}]
        set rs [expr {[dict get $design rs_units] * [dict get $point_values unit]}]
        set data [dict get $device $name]
        set fit [dict get $data fits $length]

        # Reset point from the loop
        set current [::mulcas::column_amp::model::reset_current $vdd $rd $rs $fit $ratio $temperature [dict get $data follower]]
        set vin [expr {[::mulcas::device::vgs $fit $current $ratio $temperature] + $current * $rs}]
        set vout [expr {$vdd - $current * $rd}]
        set gm [::mulcas::device::gm $fit $current $ratio $temperature]
        set ic [::mulcas::device::inversion $fit $current $ratio]
        set gain [::mulcas::column_amp::model::gain $gm $rd $rs]
        set thermal [::mulcas::device::thermal_voltage $temperature]

        # Noise on CL, settling on OUT
        set gamma [::mulcas::device::gamma $fit $ic]
        set terms [::mulcas::column_amp::model::noise $temperature $rs $rd $gm $gamma [dict get $point_values load]]
        set parts [::mulcas::column_amp::model::output_capacitance [dict get $point_values fet] $design \
            [dict get $design rd_units] [dict get $point_values unit_capacitance] [dict get $wiring out]]
        set tau [::mulcas::column_amp::model::time_constant $rd [dict get $point_values load] [dict get $parts total]]

        # Linearity and input load
        set linear [::mulcas::column_amp::model::linearity $vdd $rd $rs $fit $ratio $temperature $vin $range [rule inl_steps]]
        set input [::mulcas::column_amp::model::input_capacitance [dict get $point_values fet] $width $length $gain $gm $rs [dict get $fit n]]
        set coupling [expr {[dict get $wiring in] * (1.0 + $gain)}]

        dict set table $name [dict create current $current vin $vin vout $vout vsf [expr {$vout - $vin}] \
            rd $rd rs $rs gm $gm gain $gain ic $ic gamma $gamma \
            vds [expr {$vout - $current * $rs}] \
            saturation [expr {2.0 * $thermal * sqrt($ic + 0.25) + 3.0 * $thermal}] \
            top [expr {$vout + $gain * $range}] \
            load [dict get $point_values load] cout [dict get $parts total] cout_parts $parts \
            tau $tau settle [expr {log(100.0) * $tau}] \
            noise [dict get $terms total] noise_before [dict get $terms before] noise_rs [dict get $terms rs] noise_m1 [dict get $terms m1] \
            noise_rd [dict get $terms rd] inl [dict get $linear inl] span [dict get $linear span] \
            cin_device [dict get $input total] cin [expr {[dict get $input total] + $coupling}]]
    }
    return $table
}

# Headroom of M1 and OUT at every point, as a list of faults
proc ::mulcas::column_amp::size::operating {spec table} {
    set vdd [dict get $spec vdd]
    set faults {}
    dict for {name figures} $table {
        if {[dict get $figures vds] < [dict get $figures saturation] + [rule headroom]} {
            lappend faults "$name: M1 leaves saturation at reset (VDS [format %.3f [dict get $figures vds]] V)"
        }
        if {[dict get $figures top] > $vdd - [rule ceiling]} {
            lappend faults "$name: OUT reaches [format %.3f [dict get $figures top]] V at the end of the input range"
        }
    }
    return $faults
}

# RD at tt for the slowest point
proc ::mulcas::column_amp::size::settling_rd {design values cout tau_target nominal} {
    set width [::mulcas::kit::fact unit_width]
    set unit_nominal [dict get [::mulcas::kit::resistor $nominal $width [dict get $design unit_length] 27.0] total]
    set taus [dict create]
    dict for {name point_values} $values {
        dict set taus $name [::mulcas::column_amp::model::time_constant [expr {[dict get $point_values unit] / $unit_nominal}] \
            [dict get $point_values load] [dict get $cout $name]]
    }
    set slowest [slowest $taus]
    set scale [expr {[dict get $values $slowest unit] / $unit_nominal}]
    return [dict create slowest $slowest scale $scale capacitance [expr {[dict get $taus $slowest] / $scale}] \
        rd_nominal [expr {$tau_target / [dict get $taus $slowest]}]]
}

# RD in whole units and rows
proc ::mulcas::column_amp::size::resistors {design rd_nominal nominal per_row_max} {
    set width [::mulcas::kit::fact unit_width]

    # Add rows until the unit is short enough
    set ratio [expr {double([dict get $design rd_units]) / [dict get $design rs_units]}]
    set rows 1
    while 1 {
        set rd_units [expr {max(1, int(round($ratio * $rows)))}]
        set unit_length [unit_length $nominal [expr {$rd_nominal / $rd_units}]]
        if {$unit_length <= [rule unit_length_max] || $rows >= [rule rows_max]} {
            break
        }
        incr rows
    }
    bound "resistor unit length" $unit_length [rule unit_length_min] [rule unit_length_max] um
    set per_row [expr {($rd_units + $rows - 1) / $rows}]
    bound "RD units per row" $per_row 1 $per_row_max units
    set unit_ohms [dict get [::mulcas::kit::resistor $nominal $width $unit_length 27.0] total]
    return [dict create unit_ohms $unit_ohms design [dict merge $design [dict create unit_length $unit_length \
        rows $rows rs_units $rows rd_units $rd_units per_row $per_row]]]
}

# M1 for the gm RS aim at tt
proc ::mulcas::column_amp::size::input_device {fits here cell_width cload nominal held} {
    set current [dict get $here current]
    set rs [dict get $here rs]
    set thermal [::mulcas::device::thermal_voltage 27.0]
    set chosen ""
    foreach candidate $::mulcas::device::lengths {
        if {$held ne "" && $candidate != $held} {
            continue
        }
        if {[::mulcas::column_amp::floorplan::fingers $candidate $cell_width] < 2} {
            continue
        }
        set fit [dict get $fits $candidate]

        # Hold the inversion for the gm RS aim above its floor
        set efficiency [expr {[rule gm_rs_min] / $rs * [dict get $fit n] * $thermal / $current}]
        set ic 0.0
        if {$efficiency < 1.0} {
            set ic [expr {((2.0 / $efficiency - 1.0) ** 2 - 1.0) / 4.0}]
        }
        set reachable [expr {$ic >= [rule ic_floor]}]
        set ic [expr {max($ic, [rule ic_floor])}]
        set shape [fold [expr {$candidate * $current / ($ic * [dict get $fit ispec])}] $candidate $cell_width]

        # Take the longest length whose drain stays a small part of the load
        set drain [::mulcas::column_amp::model::output_capacitance [::mulcas::kit::nfet_capacitance $nominal] $shape 0 0.0 0.0]
        set drain_fraction [expr {([dict get $drain overlap] + [dict get $drain junction]) / $cload}]
        if {$held ne "" || $drain_fraction <= [rule drain_fraction_max] || $chosen eq ""} {
            set chosen [dict merge $shape [dict create reachable $reachable drain_fraction $drain_fraction]]
        }
    }
    if {$chosen eq ""} {
        return -code error -errorcode {MULCAS SIZE} "M1 with its rings does not fit [format %.1f $cell_width] um at any length"
    }
    bound "M1 width" [dict get $chosen width] [rule finger_min] [rule width_max] um
    return $chosen
}

# RD units for the target gain
proc ::mulcas::column_amp::size::gain_units {spec design fit here} {
    set ratio [expr {[dict get $design width] / [dict get $design length]}]
    set gm [::mulcas::device::gm $fit [dict get $here current] $ratio 27.0]
    set rs_wanted [expr {[dict get $here rd] / [dict get $spec gain] - 1.0 / $gm}]
    if {$rs_wanted <= 0} {
        return -code error -errorcode {MULCAS SIZE} "gm is too small for the target gain"
    }
    set rd_units [expr {int(round([dict get $design rs_units] * [dict get $here rd] / $rs_wanted))}]
    return [dict create rd_units $rd_units gm $gm rs_wanted $rs_wanted]
}

# M1 shapes of rising W/L
proc ::mulcas::column_amp::size::shapes {base cell_width} {
    set shapes [list $base]
    set width [dict get $base width]
    foreach length [lsort -real -decreasing $::mulcas::device::lengths] {
        if {$length < [dict get $base length] && $length >= [rule length_min]} {
            lappend shapes [fold $width $length $cell_width]
        }
    }
    set length [dict get [lindex $shapes end] length]
    while {$width * [rule widen_step] <= [rule width_max]} {
        set width [expr {$width * [rule widen_step]}]
        lappend shapes [fold $width $length $cell_width]
    }
    return $shapes
}

# Linearity step
# When the aim is out of reach, the best design found is returned with the reason, so a later round can still meet it.
proc ::mulcas::column_amp::size::linearity_step {spec device design values wiring targets cell_width} {
    set base_table [evaluate $spec $device $design $values $wiring]
    set base [extreme $base_table inl]
    if {[dict get $base value] <= [dict get $targets inl]} {
        return [dict create design $design table $base_table unmet "" findings [list [dict create verdict within inl $base]]]
    }
    set findings [list [dict create verdict above inl $base]]

    set start [dict get $design rd_units]
    set rows [dict get $design rows]
    set best ""
    foreach shape [shapes $design $cell_width] {
        set capped 0
        for {set rd_units $start} {$rd_units > [dict get $design rs_units]} {incr rd_units -1} {
            set candidate [dict merge $design $shape [dict create rd_units $rd_units \
                per_row [expr {($rd_units + $rows - 1) / $rows}]]]
            if {[catch {::mulcas::column_amp::array::plan $candidate} message]} {
                lappend findings [dict create verdict unplaced rd_units $rd_units message $message]
                break
            }

            # Hand the findings on with a model error, so the round still prints them before it stops
            if {[catch {evaluate $spec $device $candidate $values $wiring} table options]} {
                return -options [dict replace $options -findings $findings] $table
            }
            set finding [examine $table $targets [expr {$rd_units < $start}]]
            dict set finding label [format "M1 %.2f/%.2f um, RD/RS = %.2f" [dict get $shape width] [dict get $shape length] \
                [expr {double($rd_units) / [dict get $design rs_units]}]]

            # Over the cap, try the next lower ratio, because a lower gain also lowers the Miller part of the
            # input capacitance.
            switch -- [dict get $finding verdict] {
                capped {
                    lappend findings $finding
                    set capped 1
                    if {[dict get $finding gain_short]} {
                        break
                    }
                    continue
                }
                low_gain - noisy {
                    lappend findings $finding
                    break
                }
            }
            if {$best eq "" || [dict get $finding inl value] < [dict get $best inl value]} {
                set best [dict create label [dict get $finding label] inl [dict get $finding inl] design $candidate table $table]
            }
            if {[dict get $finding verdict] eq "met"} {
                lappend findings $finding
                return [dict create design $candidate table $table unmet "" findings $findings]
            }
        }

        # Stop widening at the cap
        if {$capped && [dict get $shape width] > (1.0 + [rule widen_step]) / 2.0 * [dict get $design width]} {
            break
        }
    }
    set reason [format "INL cannot reach %.2f%% with the input capacitance of M1 under its %.3g pF cap" \
        [dict get $targets inl] [expr {[rule cin_max] * 1e12}]]
    if {$best eq ""} {
        return [dict create design $design table $base_table findings $findings unmet [format \
            "%s: no shape under the cap, %.2f%% at %s as sized for the gain" $reason [dict get $base value] [dict get $base point]]]
    }
    lappend findings [dict create verdict best label [dict get $best label] inl [dict get $best inl]]
    return [dict create design [dict get $best design] table [dict get $best table] findings $findings unmet [format \
        "%s: best %.2f%% at %s (%s)" $reason [dict get $best inl value] [dict get $best inl point] [dict get $best label]]]
}

# Verdict on one linearity candidate
proc ::mulcas::column_amp::size::examine {table targets lowered} {
    set finding [dict create cin [extreme $table cin] inl [extreme $table inl] \
        gain [extreme $table gain least] noise [extreme $table noise]]
    set gain_short [expr {$lowered && [dict get $finding gain value] < [dict get $targets gain_low]}]
    if {[dict get $finding cin value] > [rule cin_max]} {
        set verdict capped
    } elseif {$gain_short} {
        set verdict low_gain
    } elseif {$lowered && [dict get $finding noise value] >= [dict get $targets noise]} {
        set verdict noisy
    } elseif {[dict get $finding inl value] <= [dict get $targets inl]} {
        set verdict met
    } else {
        set verdict over
    }
    return [dict merge $finding [dict create verdict $verdict gain_short $gain_short]]
}

# One finding of the linearity step in words
proc ::mulcas::column_amp::size::linearity_line {finding targets} {
    switch -- [dict get $finding verdict] {
        within {
            return [format "INL %.2f%% at %s, within %.2f%%" [dict get $finding inl value] [dict get $finding inl point] \
                [dict get $targets inl]]
        }
        above {
            return [format "INL %.2f%% at %s is above %.2f%%: lower RD/RS, then raise W/L" [dict get $finding inl value] \
                [dict get $finding inl point] [dict get $targets inl]]
        }
        unplaced {
            return [format "RD = %d units: %s" [dict get $finding rd_units] [dict get $finding message]]
        }
        capped {
            return [format "%s: input capacitance %.3f pF at %s is above the %.3g pF cap" [dict get $finding label] \
                [expr {[dict get $finding cin value] * 1e12}] [dict get $finding cin point] [expr {[rule cin_max] * 1e12}]]
        }
        low_gain {
            return [format "%s: gain %.3f at %s is under %.3f" [dict get $finding label] [dict get $finding gain value] \
                [dict get $finding gain point] [dict get $targets gain_low]]
        }
        noisy {
            return [format "%s: noise %.2f uV at %s is not under %.2f uV" [dict get $finding label] [expr {[dict get $finding noise value] * 1e6}] \
                [dict get $finding noise point] [expr {[dict get $targets noise] * 1e6}]]
        }
        met {
            return [format "%s: INL %.2f%% at %s, input capacitance %.3f pF" [dict get $finding label] [dict get $finding inl value] \
                [dict get $finding inl point] [expr {[dict get $finding cin value] * 1e12}]]
        }
        best {
            return [format "best: %s, INL %.2f%% at %s" [dict get $finding label] [dict get $finding inl value] [dict get $finding inl point]]
        }
    }
    return -code error -errorcode {MULCAS SIZE} "no words for the linearity finding '[dict get $finding verdict]'"
}

# Print a line, unless a trial sizing runs
proc ::mulcas::column_amp::size::print {text} {
    variable quiet
    if {!$quiet} {
        puts $text
    }
}

# Print one computed term
proc ::mulcas::column_amp::size::say {text args} {
    print "  [format $text {*}$args]"
}

# Sizes that no round moved
proc ::mulcas::column_amp::size::settled {old new} {
    foreach key {rd_units rs_units rows fingers length} {
        if {[dict get $old $key] != [dict get $new $key]} {
            return 0
        }
    }
    foreach key {width unit_length} {
        if {abs([dict get $old $key] - [dict get $new $key]) > 0.01 * [dict get $new $key]} {
            return 0
        }
    }
    return 1
}

# Specification against the limits
proc ::mulcas::column_amp::size::conflicts {spec path limit_rows} {
    set budget [dict get $spec current_budget]
    set most [::mulcas::corners::bound $path $limit_rows current max uA]
    if {$budget > $most * 1e-6} {
        return -code error -errorcode {MULCAS SIZE} [format \
            "current_budget %s is above the current row of %s (max %s uA)" \
            [dict get $spec text current_budget] $path $most]
    }

    # Settling aimed at
    set settle [expr {log(100.0) * (1.0 - [rule extraction]) * [dict get $spec tcds] / [dict get $spec n_tau]}]
    set longest [::mulcas::corners::bound $path $limit_rows settling max us]
    if {$settle > $longest * 1e-6} {
        return -code error -errorcode {MULCAS SIZE} [format \
            "tcds %s and n_tau %s size for %.3f us of 1%% settling (ln 100 x %.0f%% of T_cds / n_tau), beyond the settling row of %s (max %s us)" \
            [dict get $spec text tcds] [dict get $spec text n_tau] [expr {$settle * 1e6}] \
            [expr {100.0 * (1.0 - [rule extraction])}] $path $longest]
    }

    set low [::mulcas::corners::bound $path $limit_rows gain min V/V]
    set high [::mulcas::corners::bound $path $limit_rows gain max V/V]
    if {[dict get $spec gain] < $low || [dict get $spec gain] > $high} {
        return -code error -errorcode {MULCAS SIZE} \
            "gain [dict get $spec text gain] is outside the gain row of $path ($low to $high V/V)"
    }
}

# Budget against the reset loop
proc ::mulcas::column_amp::size::check_budget {spec targets table slowest tau_target} {
    set highest [extreme $table current]
    set needed [dict get $highest value]
    set budget [dict get $spec current_budget]
    if {$needed <= $budget} {
        return
    }
    set figures [dict get $table $slowest]
    set least [expr {ceil($needed * 1e8) / 1e8}]
    return -code error -errorcode {MULCAS SIZE} [join [list \
        [format "current_budget %s (%.4g A) is below the %.4g A that the reset loop needs at %s." \
            [dict get $spec text current_budget] $budget $needed [dict get $highest point]] \
        [format "Settling caps RD at tau_max / (CL + C_out) = %.4g us / %.4g pF = %.1f kOhm at %s, the slowest point," \
            [expr {$tau_target * 1e6}] [expr {([dict get $figures load] + [dict get $figures cout]) * 1e12}] \
            [expr {[dict get $figures rd] / 1e3}] $slowest] \
        "and the loop then fixes the current at (VDD - V_sf - V_GS) / (RD + RS)." \
        [format "The smallest budget that sizes is the largest of these currents over all points: current_budget %gu.%s" \
            [expr {$least * 1e6}] [expr {$least > [dict get $targets current] ? [format \
            " That is above the current row's %g uA, so no budget sizes this specification under these limits." \
            [expr {[dict get $targets current] * 1e6}]] : ""}]]] \n]
}

# Wiring on OUT and to IN
proc ::mulcas::column_amp::size::wiring_from {extracted} {
    if {$extracted eq ""} {
        return [dict create out [rule wiring] in 0.0]
    }
    return [dict create out [dict get $extracted total] \
        in [expr {[dict exists $extracted IN] ? [dict get $extracted IN] : 0.0}]]
}

# First guess
proc ::mulcas::column_amp::size::first_design {spec} {
    return [dict create rd_units [expr {int(round([dict get $spec gain] * (1.0 + 1.0 / [rule gm_rs_min])))}] \
        rs_units 1 rows 1 per_row 1 unit_length 20.0 length 2.0 fingers 2 finger [rule finger_min] \
        width [expr {2.0 * [rule finger_min]}]]
}

# One sizing round
proc ::mulcas::column_amp::size::sizing_round {setup design cout held} {
    dict with setup {}

    # RD units for settling
    set values [corner_values $points [dict get $design unit_length] $mim]
    set rd_for_settling [settling_rd $design $values $cout $tau_target $nominal]
    set slowest [dict get $rd_for_settling slowest]
    say "slowest point %s: RD x %.3f, C = %.1f fF, RD at tt = %.1f kOhm" $slowest [dict get $rd_for_settling scale] \
        [expr {[dict get $rd_for_settling capacitance] * 1e15}] [expr {[dict get $rd_for_settling rd_nominal] / 1e3}]
    set sized [resistors $design [dict get $rd_for_settling rd_nominal] $nominal $per_row_max]
    set design [dict get $sized design]
    say "unit %.2f um x %.2f um = %.4g kOhm; RD = %d units, RS = %d units, %d row(s)" [::mulcas::kit::fact unit_width] \
        [dict get $design unit_length] [expr {[dict get $sized unit_ohms] / 1e3}] [dict get $design rd_units] \
        [dict get $design rs_units] [dict get $design rows]
    set values [corner_values $points [dict get $design unit_length] $mim]

    # Reset point at every point
    set table [evaluate $spec $device $design $values $wiring]
    set here [dict get $table $typical]
    say "reset at tt: I = %.3f uA, IN = %.3f V, OUT = %.3f V, V_sf = %.3f V" \
        [expr {[dict get $here current] * 1e6}] [dict get $here vin] [dict get $here vout] [dict get $here vsf]

    # M1 and RD/RS for gain
    set fits [dict get $device $typical fits]
    set shape [input_device $fits $here $cell_width [dict get $spec cload] $nominal $held]
    set design [dict merge $design [dict remove $shape reachable drain_fraction]]
    set fit [dict get $fits [dict get $shape length]]
    set ratio [expr {[dict get $shape width] / [dict get $shape length]}]
    set gm [::mulcas::device::gm $fit [dict get $here current] $ratio 27.0]
    say "M1 W/L = %.2f/%.2f um in %d fingers, IC = %.3f, drain capacitance %.1f%% of CL" \
        [dict get $shape width] [dict get $shape length] [dict get $shape fingers] \
        [::mulcas::device::inversion $fit [dict get $here current] $ratio] [expr {100.0 * [dict get $shape drain_fraction]}]
    if {![dict get $shape reachable]} {
        say "gm RS = %.2f: %.1f is out of reach at %.2f uA, so IC stops at %.2f" \
            [expr {$gm * [dict get $here rs]}] [rule gm_rs_min] [expr {[dict get $here current] * 1e6}] [rule ic_floor]
    }
    set rd_for_gain [gain_units $spec $design $fit $here]
    say "gm = %.2f uS at tt; RS wanted %.2f kOhm, so RD = %d units over %d RS units" [expr {[dict get $rd_for_gain gm] * 1e6}] \
        [expr {[dict get $rd_for_gain rs_wanted] / 1e3}] [dict get $rd_for_gain rd_units] [dict get $design rs_units]
    dict set design rd_units [dict get $rd_for_gain rd_units]
    dict set design per_row [expr {([dict get $design rd_units] + [dict get $design rows] - 1) / [dict get $design rows]}]
    bound "RD units per row" [dict get $design per_row] 1 $per_row_max units

    # Print what the linearity step tried, even when a model error stops it
    if {[catch {linearity_step $spec $device $design $values $wiring $targets $cell_width} linearity options]} {
        foreach finding [expr {[dict exists $options -findings] ? [dict get $options -findings] : {}}] {
            print "  [linearity_line $finding $targets]"
        }
        return -options [dict remove $options -findings] $linearity
    }
    foreach finding [dict get $linearity findings] {
        print "  [linearity_line $finding $targets]"
    }
    set design [dict get $linearity design]
    set table [dict get $linearity table]
    bound "M1 width" [dict get $design width] [rule finger_min] [rule width_max] um

    # Every term at every point
    set parts [dict get $table $slowest cout_parts]
    say "C_out at %s: overlap %.1f fF, junction %.1f fF, RD poly / 3 %.1f fF, wiring %.1f fF" $slowest \
        [expr {[dict get $parts overlap] * 1e15}] [expr {[dict get $parts junction] * 1e15}] \
        [expr {[dict get $parts poly] * 1e15}] [expr {[dict get $parts wiring] * 1e15}]
    report $table
    return [dict create design $design table $table slowest $slowest held [dict get $shape length] \
        unmet [dict get $linearity unmet]]
}

# The whole sizing procedure: the sizes, or a stop that names every cause
proc ::mulcas::column_amp::size::run {spec points device targets {extracted ""}} {
    set outcome [attempt $spec $points $device $targets $extracted]
    if {[llength [dict get $outcome causes]] == 0} {
        return [dict get $outcome sizes]
    }
    set lines [dict get $outcome causes]
    foreach line [remedies $spec $points $device $targets $extracted [dict get $outcome misses]] {
        lappend lines $line
    }
    return -code error -errorcode {MULCAS SIZE} [join $lines \n]
}

# Rounds until no size moves, then every row checked on the design kept
proc ::mulcas::column_amp::size::attempt {spec points device targets extracted} {
    set nominal [::mulcas::kit::context tt nom]
    set cell_width [expr {[dict get $spec cell_width] * 1e6}]

    # Resistor columns in the cell
    set columns [::mulcas::column_amp::floorplan::columns $cell_width]
    set per_row_max [expr {$columns - [rule columns_spare]}]
    print "sizing: $columns resistor columns fit [format %.1f $cell_width] um, so at most $per_row_max RD units per row"

    # Load, sized once at the typical corner
    set mim [mim_size $nominal [dict get $spec cload] $cell_width]
    say "CL = %d x %.2f um x %.2f um, %.4g pF at tt" [dict get $mim units] [dict get $mim width] [dict get $mim length] \
        [expr {[dict get $mim units] * [::mulcas::kit::mim $nominal [dict get $mim width] [dict get $mim length]] * 1e12}]

    # Settling target with extraction reserve
    set tau_target [expr {(1.0 - [rule extraction]) * [dict get $spec tcds] / [dict get $spec n_tau]}]
    say "tau target = %.4g us (T_cds / n_tau less %.0f%% for extraction)" \
        [expr {$tau_target * 1e6}] [expr {100.0 * [rule extraction]}]
    say "aims: INL under %.2f%%; when RD/RS falls, gain over %.3f and noise under %.2f uV" \
        [dict get $targets inl] [dict get $targets gain_low] [expr {[dict get $targets noise] * 1e6}]

    # Wiring on OUT and to IN
    set wiring [wiring_from $extracted]
    if {$extracted eq ""} {
        say "wiring on OUT = %.1f fF, the estimate before any extraction" [expr {[dict get $wiring out] * 1e15}]
    } else {
        say "wiring on OUT = %.1f fF, %.1f fF of it to IN, from the last extraction" \
            [expr {[dict get $wiring out] * 1e15}] [expr {[dict get $wiring in] * 1e15}]
    }
    set setup [dict create spec $spec points $points device $device targets $targets \
        wiring $wiring mim $mim tau_target $tau_target nominal $nominal \
        typical [dict get [::mulcas::corners::typical $points] point] \
        cell_width $cell_width per_row_max $per_row_max]

    # Rounds until the sizes settle
    set rounds [iterate $setup]
    if {[dict exists $rounds outcome]} {
        return [dict get $rounds outcome]
    }
    set cycle [dict get $rounds cycle]
    if {[llength $cycle] == 0} {
        return [dict create causes [list "the sizing did not settle in [rule rounds] rounds"] misses {}]
    }

    # Kept design, worst figures
    set outcome [choose $setup $cycle]
    if {[llength [dict get $outcome causes]] == 0} {
        if {[llength $cycle] > 1} {
            print "kept: [label [dict get $outcome design]], round [dict get $outcome kept], which holds every row"
        }
        set sizes [dict get $outcome sizes]
        set current [extreme [dict get $sizes points] current]
        say "worst INL %.2f%% at %s, input capacitance %.3f pF at %s, current %.3f uA at %s" \
            [dict get $sizes linearity worst] [dict get $sizes linearity point] \
            [expr {[dict get $sizes input_capacitance worst] * 1e12}] [dict get $sizes input_capacitance point] \
            [expr {[dict get $current value] * 1e6}] [dict get $current point]
    }
    return $outcome
}

# Rounds from the first guess to a cycle, or to a stop
proc ::mulcas::column_amp::size::iterate {setup} {
    set design [first_design [dict get $setup spec]]
    set cout [dict create]
    foreach entry [dict get $setup points] {
        dict set cout [dict get $entry point] [dict get $setup wiring out]
    }
    set held ""
    set rounds {}
    for {set count 1} {$count <= [rule rounds]} {incr count} {
        print "round $count"
        set previous $design
        if {[catch {sizing_round $setup $design $cout $held} result options]} {
            return [dict create outcome [bounded $result $options]]
        }
        set design [dict get $result design]
        set held [dict get $result held]
        set cout [dict map {name figures} [dict get $result table] {dict get $figures cout}]
        set earlier [lsearch -exact [lmap round $rounds {settled [dict get $round design] $design}] 1]
        lappend rounds [dict create design $design table [dict get $result table] slowest [dict get $result slowest] \
            unmet [dict get $result unmet] round $count]

        # End on a design that stays or comes back
        if {[settled $previous $design]} {
            return [dict create cycle [list [lindex $rounds end]]]
        }
        if {$earlier >= 0} {
            set cycle [lrange $rounds [expr {$earlier + 1}] end]
            print "round $count: the sizes of round [dict get [lindex $rounds $earlier] round] came back, a cycle of [llength $cycle] designs"
            return [dict create cycle $cycle]
        }
    }
    return [dict create cycle {}]
}

# A round stopped by a bound: the cause, and a remedy where the gain decides it
proc ::mulcas::column_amp::size::bounded {message options} {
    lassign [dict get $options -errorcode] - kind passed
    if {$kind ne "BOUND"} {
        return -options $options $message
    }
    set misses {}
    if {[dict get $passed quantity] eq "RD units per row" && [dict get $passed value] > [dict get $passed high]} {
        lappend misses [dict create row rd_per_row side max figure [dict get $passed value] limit [dict get $passed high]]
    }
    return [dict create causes [list "the array of the cell: $message"] misses $misses]
}

# Run a script, and give the message of a MULCAS stop or raise any other error
proc ::mulcas::column_amp::size::stop_of {script} {
    if {[catch {uplevel 1 $script} message options]} {
        if {[lindex [dict get $options -errorcode] 0] ne "MULCAS"} {
            return -options $options $message
        }
        return $message
    }
    return ""
}

# The first design of a cycle that holds every row, or every cause of each
proc ::mulcas::column_amp::size::choose {setup cycle} {
    set judged {}
    foreach round $cycle {
        set judgement [judge $setup $round]
        if {[llength [dict get $judgement lines]] == 0} {
            return [dict create causes {} misses {} kept [dict get $round round] design [dict get $round design] \
                sizes [record $setup [dict get $round design] [dict get $round table] [dict get $round slowest]]]
        }
        lappend judged [dict create round $round judgement $judgement]
    }
    if {[llength $judged] == 1} {
        set judgement [dict get [lindex $judged 0] judgement]
        return [dict create causes [dict get $judgement lines] misses [dict get $judgement misses]]
    }

    # Name every design of the cycle with what it misses
    set lines [list "the rounds cycle between [llength $judged] designs, and none holds every row"]
    foreach entry $judged {
        set round [dict get $entry round]
        lappend lines "[label [dict get $round design]] (round [dict get $round round]):"
        foreach line [split [join [dict get $entry judgement lines] \n] \n] {
            lappend lines "  $line"
        }
    }
    return [dict create causes $lines misses [dict get [lindex $judged end] judgement misses]]
}

# Every cause that keeps one design from being written
proc ::mulcas::column_amp::size::judge {setup round} {
    dict with setup {}
    set table [dict get $round table]
    set lines {}
    set misses [misses $table [dict get $targets row_limits]]
    foreach miss $misses {
        lappend lines [describe $miss]
    }
    if {[dict get $round unmet] ne ""} {
        lappend lines [dict get $round unmet]
    }
    lappend lines {*}[operating $spec $table]
    foreach message [list [stop_of {check_budget $spec $targets $table [dict get $round slowest] $tau_target}] \
            [stop_of {::mulcas::column_amp::array::plan [dict get $round design]}]] {
        if {$message ne ""} {
            lappend lines $message
        }
    }
    return [dict create lines $lines misses $misses]
}

# Short name of a design
proc ::mulcas::column_amp::size::label {design} {
    return [format "RD %d / RS %d units of %.2f um, M1 %.2f/%.2f um" [dict get $design rd_units] \
        [dict get $design rs_units] [dict get $design unit_length] [dict get $design width] [dict get $design length]]
}

# Rows that the predicted figures miss, each at its worst point
proc ::mulcas::column_amp::size::misses {table row_limits} {
    set found {}
    foreach {row key side scale unit} {
        gain              gain    min 1.0  V/V
        gain              gain    max 1.0  V/V
        noise             noise   max 1e6  uV
        current           current max 1e6  uA
        settling          settle  max 1e6  us
        inl               inl     max 1.0  %
        input_capacitance cin     max 1e12 pF
    } {
        set limit [dict get $row_limits ${row}_$side]
        set extremum [extreme $table $key [expr {$side eq "min" ? "least" : "greatest"}]]
        set outside 0
        dict for {name figures} $table {
            set figure [expr {[dict get $figures $key] * $scale}]
            if {($side eq "min" && $figure < $limit) || ($side eq "max" && $figure > $limit)} {
                incr outside
            }
        }
        if {$outside > 0} {
            lappend found [dict create row $row side $side point [dict get $extremum point] \
                figure [expr {[dict get $extremum value] * $scale}] \
                limit $limit unit $unit outside $outside points [dict size $table]]
        }
    }
    return $found
}

# One missed row in words
proc ::mulcas::column_amp::size::describe {miss} {
    dict with miss {}
    set sense [expr {$side eq "min" ? "under" : "over"}]
    return [format "row %s: predicted %.4g %s at %s is %s its %s of %g %s (%d of %d points outside)" \
        $row $figure $unit $point $sense [expr {$side eq "min" ? "minimum" : "maximum"}] $limit $unit $outside $points]
}

# One spec key value that would hold each missed row, by trial sizings
proc ::mulcas::column_amp::size::remedies {spec points device targets extracted misses} {
    set lines {}
    foreach miss $misses {
        set row [dict get $miss row]
        set side [dict get $miss side]
        switch -- $row,$side {
            gain,min {
                set start [expr {ceil(20.0 * [dict get $spec gain] * [dict get $miss limit] / [dict get $miss figure]) / 20.0}]
                lappend lines [search $spec $points $device $targets $extracted gain $row $side \
                    [lmap step [steps] {expr {$start + 0.05 * $step}}] "the smallest target gain whose low corner stays inside the gain row"]
            }
            gain,max {
                set start [expr {floor(20.0 * [dict get $spec gain] * [dict get $miss limit] / [dict get $miss figure]) / 20.0}]
                lappend lines [search $spec $points $device $targets $extracted gain $row $side \
                    [lmap step [steps] {expr {$start - 0.05 * $step}}] "the largest target gain whose high corner stays inside the gain row"]
            }
            noise,max {
                set start [expr {[dict get $spec cload] * ([dict get $miss figure] / [dict get $miss limit]) ** 2}]
                set start [expr {ceil($start * 1e14) / 1e14}]
                lappend lines [search $spec $points $device $targets $extracted cload $row $side \
                    [lmap step [steps] {expr {$start * 1.05 ** $step}}] "the smallest load whose noise meets its row"]
            }
            inl,max {
                set start [expr {floor([dict get $spec input_range] * [dict get $miss limit] / [dict get $miss figure] * 1e3) / 1e3}]
                lappend lines [search $spec $points $device $targets $extracted input_range $row $side \
                    [lmap step [steps] {expr {$start - 2e-3 * $step}}] "the largest input range whose INL meets its row"]
            }
            rd_per_row,max {
                set start [expr {floor(20.0 * [dict get $spec gain] * [dict get $miss limit] / [dict get $miss figure]) / 20.0}]
                lappend lines [search $spec $points $device $targets $extracted gain $row $side \
                    [lmap step [steps] {expr {$start - 0.1 * $step}}] "the largest target gain whose RD units fit the rows of the cell"]
            }
            current,max {
                lappend lines "row current: current_budget decides it, and the budget line above gives the smallest budget that sizes"
            }
            default {
                lappend lines "row $row: no one key of the specification decides it"
            }
        }
    }
    return $lines
}

# Trial steps, by count
proc ::mulcas::column_amp::size::steps {} {
    set result {}
    for {set step 0} {$step < [rule probes]} {incr step} {
        lappend result $step
    }
    return $result
}

# First value of a key, in the order given, at which a trial sizing holds one row
proc ::mulcas::column_amp::size::search {spec points device targets extracted key row side tries what} {
    variable quiet
    foreach value $tries {
        if {$value <= 0} {
            break
        }
        set trial [dict replace $spec $key $value]
        set saved $quiet
        set quiet 1
        set status [catch {attempt $trial $points $device $targets $extracted} outcome options]
        set quiet $saved
        if {$status != 0 && [lindex [dict get $options -errorcode] 0] ne "MULCAS"} {
            return -options $options $outcome
        }
        if {$status != 0} {
            continue
        }
        set held 1
        foreach miss [dict get $outcome misses] {
            if {[dict get $miss row] eq $row && [dict get $miss side] eq $side} {
                set held 0
            }
        }
        if {!$held} {
            continue
        }
        set others [lmap miss [dict get $outcome misses] {dict get $miss row}]
        set extra [expr {[llength [dict get $outcome causes]] - [llength $others]}]
        if {[llength [dict get $outcome causes]] == 0} {
            set rest "and the design then holds every row"
        } else {
            if {$extra > 0} {
                lappend others "$extra other cause(s)"
            }
            set rest "though the design then misses [join $others {, }]"
        }
        return [format "row %s: %s is %s %s, %s" $row $what $key [number $key $value] $rest]
    }
    return [format "row %s: %s was not found in %d trial sizings of %s (last tried %s)" $row $what \
        [llength $tries] $key [number $key [lindex $tries end]]]
}

# A key's value as the specification would write it
proc ::mulcas::column_amp::size::number {key value} {
    switch -- $key {
        cload {
            return [format %gf [expr {round($value * 1e15)}]]
        }
        input_range {
            return [format %gm [expr {round($value * 1e4) / 10.0}]]
        }
        default {
            return [format %g [expr {round($value * 100.0) / 100.0}]]
        }
    }
}

# Sizes for the record
proc ::mulcas::column_amp::size::record {setup design table slowest} {
    set nominal [dict get $setup nominal]
    set here [dict get $table [dict get $setup typical]]
    set unit_ohms [dict get [::mulcas::kit::resistor $nominal [::mulcas::kit::fact unit_width] [dict get $design unit_length] 27.0] total]
    set inl [extreme $table inl]
    set cin [extreme $table cin]
    return [dict create \
        cell_width [dict get $setup cell_width] \
        m1 [dict create width [dict get $design width] length [dict get $design length] \
            fingers [dict get $design fingers] finger [dict get $design finger]] \
        unit [dict create width [::mulcas::kit::fact unit_width] length [dict get $design unit_length] ohms $unit_ohms] \
        rd_units [dict get $design rd_units] rs_units [dict get $design rs_units] \
        rows [dict get $design rows] per_row [dict get $design per_row] \
        cl [dict get $setup mim] \
        slowest $slowest tau_target [dict get $setup tau_target] \
        linearity [dict create worst [dict get $inl value] point [dict get $inl point] aim [dict get $setup targets inl]] \
        input_capacitance [dict create worst [dict get $cin value] point [dict get $cin point] cap [rule cin_max]] \
        typical [dict create current [dict get $here current] vsf [dict get $here vsf] \
            vin [dict get $here vin] vout [dict get $here vout] gain [dict get $here gain] \
            noise [dict get $here noise] cin [dict get $here cin]] \
        points $table]
}

# Every computed term at every point
proc ::mulcas::column_amp::size::report {table} {
    print "  terms at every point (noise after CDS in the thesis form, settling as ln 100 RD (CL + C_out))"
    print [format "  %-16s %6s %6s %6s %5s %6s %6s %6s %6s %6s %6s %6s" \
        point I_uA V_sf gain gmRS RS_uV M1_uV RD_uV all_uV set_us inl_% cin_pF]
    dict for {name figures} $table {
        print [format "  %-16s %6.3f %6.3f %6.3f %5.2f %6.2f %6.2f %6.2f %6.2f %6.3f %6.2f %6.3f" $name \
            [expr {[dict get $figures current] * 1e6}] [dict get $figures vsf] [dict get $figures gain] \
            [expr {[dict get $figures gm] * [dict get $figures rs]}] \
            [expr {[dict get $figures noise_rs] * 1e6}] [expr {[dict get $figures noise_m1] * 1e6}] \
            [expr {[dict get $figures noise_rd] * 1e6}] [expr {[dict get $figures noise] * 1e6}] \
            [expr {[dict get $figures settle] * 1e6}] [dict get $figures inl] [expr {[dict get $figures cin] * 1e12}]]
    }
}
