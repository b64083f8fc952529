# Sizing of the column amplifier

namespace eval ::mulcas::size {
    # Design rules
    variable rules {
        unit_width        0.69
        unit_length_min   2.0
        unit_length_max   60.0
        rows_max          8
        extraction        0.10
        gm_rs_min         3.0
        ic_floor          0.1
        finger_min        20.0
        drain_share       0.05
        wiring            5e-15
        headroom          0.3
        ceiling           0.1
        rounds            10
        width_max         1000.0
        mim_width_max     19.0
        mim_length_max    150.0
        columns_spare     3
    }
    variable boltzmann 1.380649e-23
}

# One rule value
proc ::mulcas::size::rule {name} {
    variable rules
    return [dict get $rules $name]
}

# Stop with the quantity that passed its bound
proc ::mulcas::size::bound {name value low high unit} {
    if {$value < $low || $value > $high} {
        return -code error -errorcode {MULCAS BOUND} \
            "$name = [format %.4g $value] $unit is outside its bound ($low to $high $unit)"
    }
    return $value
}

# Slowest point: the largest time constant, ties to the first
proc ::mulcas::size::slowest {taus} {
    set worst ""
    set largest -1.0
    dict for {point tau} $taus {
        if {$tau > $largest} {
            set largest $tau
            set worst $point
        }
    }
    if {$worst eq ""} {
        return -code error -errorcode {MULCAS SIZE} "no time constants to compare"
    }
    return $worst
}

# Unit length for a unit resistance at the typical corner
proc ::mulcas::size::unit_length {context ohms} {
    set width [rule unit_width]
    set short [rule unit_length_min]
    set long 400.0
    set low [dict get [::mulcas::kit::resistor $context $width $short 27.0] total]
    set high [dict get [::mulcas::kit::resistor $context $width $long 27.0] total]
    # Invert the straight line R(l), which the kit's model is
    set length [expr {$short + ($ohms - $low) * ($long - $short) / ($high - $low)}]
    return [expr {round($length * 100.0) / 100.0}]
}

# MIM rectangle for the load at the typical corner
proc ::mulcas::size::mim_size {context cload cell_width} {
    # Leave room for the generator's bottom-plate strip beside the MIM
    set spare [expr {[::mulcas::floorplan::rule mim_overhang] + 2.0 * [::mulcas::floorplan::rule mim_margin]}]
    set width [expr {floor(min([rule mim_width_max], $cell_width - $spare) * 10.0) / 10.0}]
    bound "CL width" $width 2.0 [rule mim_width_max] um
    set short [::mulcas::kit::mim $context $width 2.0]
    set long [::mulcas::kit::mim $context $width 100.0]
    set length [expr {2.0 + ($cload - $short) * 98.0 / ($long - $short)}]
    set length [expr {round($length * 100.0) / 100.0}]
    bound "CL length" $length 2.0 [rule mim_length_max] um
    return [list $width $length]
}

# Capacitance on OUT, part by part
proc ::mulcas::size::output_capacitance {context sizes unit_capacitance {wiring ""}} {
    set fet [::mulcas::kit::nfet_capacitance $context]
    set width [dict get $sizes width]
    set finger [dict get $sizes finger]
    set drains [expr {[dict get $sizes fingers] / 2}]
    set stripe [::mulcas::floorplan::rule stripe_width]

    # Overlap, junction at zero bias, a third of RD's poly, wiring
    set overlap [expr {[dict get $fet cgdo] * $width * 1e-6}]
    set area [expr {$drains * $stripe * $finger * 1e-12}]
    set perimeter [expr {$drains * 2.0 * $stripe * 1e-6}]
    set junction [expr {[dict get $fet cjd] * $area + [dict get $fet cjswd] * $perimeter}]
    set junction [expr {$junction + [dict get $fet cjswgd] * $drains * 2.0 * $finger * 1e-6}]
    set poly [expr {[dict get $sizes rd_units] * $unit_capacitance / 3.0}]
    if {$wiring eq ""} {
        set wiring [rule wiring]
    }
    return [dict create overlap $overlap junction $junction poly $poly wiring $wiring \
        total [expr {$overlap + $junction + $poly + $wiring}]]
}

# Reset current from the loop OUT - V_sf = IN = VGS + I RS
proc ::mulcas::size::reset_current {vdd rd rs fit ratio temperature follower} {
    set low 1e-12
    set high [expr {$vdd / ($rd + $rs)}]
    set residual {apply {{vdd rd rs fit ratio temperature follower current} {
        set vin [expr {[::mulcas::device::vgs $fit $current $ratio $temperature] + $current * $rs}]
        set vout [expr {$vdd - $current * $rd}]
        # Hold the drop at the table ends while bracketing
        set first [lindex $follower 0]
        set last [lindex $follower end]
        set column [expr {min(max($vin, [lindex $first 0]), [lindex $last 0])}]
        set drop [::mulcas::device::follower_drop $follower $column]
        return [expr {$vout - $vin - $drop}]
    }}}
    if {[{*}$residual $vdd $rd $rs $fit $ratio $temperature $follower $high] > 0
        || [{*}$residual $vdd $rd $rs $fit $ratio $temperature $follower $low] < 0} {
        return -code error -errorcode {MULCAS SIZE} "the reset loop has no solution below VDD / (RD + RS)"
    }
    for {set step 0} {$step < 80} {incr step} {
        set middle [expr {sqrt($low * $high)}]
        if {[{*}$residual $vdd $rd $rs $fit $ratio $temperature $follower $middle] > 0} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set current [expr {sqrt($low * $high)}]

    # The solution must lie inside the follower's sweep
    ::mulcas::device::follower_drop $follower \
        [expr {[::mulcas::device::vgs $fit $current $ratio $temperature] + $current * $rs}]
    return $current
}

# Current with IN held below its reset value
proc ::mulcas::size::held_current {vin rs fit ratio temperature} {
    set low 1e-15
    set high [expr {$vin / $rs}]
    for {set step 0} {$step < 80} {incr step} {
        set middle [expr {sqrt($low * $high)}]
        set vgs [::mulcas::device::vgs $fit $middle $ratio $temperature]
        if {$vgs + $middle * $rs < $vin} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {sqrt($low * $high)}]
}

# Thesis noise terms after CDS, equations 4.8 to 4.10, in volts
proc ::mulcas::size::noise {temperature rs rd gm gamma cload} {
    variable boltzmann
    set kt [expr {$boltzmann * ($temperature + 273.15)}]
    set rs_term [expr {sqrt(2.0 * $rs / $rd * $kt / $cload)}]
    set m1_term [expr {sqrt(2.0 * $kt * $gamma / ($gm * $rd * $cload))}]
    set rd_term [expr {sqrt(2.0 * ((1.0 + $gm * $rs) / ($gm * $rd)) ** 2 * $kt / $cload)}]
    return [dict create rs $rs_term m1 $m1_term rd $rd_term \
        total [expr {sqrt($rs_term ** 2 + $m1_term ** 2 + $rd_term ** 2)}]]
}

# Gain of equation 4.2
proc ::mulcas::size::gain {gm rd rs} {
    return [expr {$gm * $rd / (1.0 + $gm * $rs)}]
}

# Print one computed term
proc ::mulcas::size::say {text args} {
    puts "  [format $text {*}$args]"
}

# The whole sizing procedure
proc ::mulcas::size::run {spec points device {extracted ""}} {
    set vdd [dict get $spec vdd]
    set cload [dict get $spec cload]
    set typical [::mulcas::corners::typical $points]
    set nominal [::mulcas::kit::context tt nom]
    set unit_width [rule unit_width]
    set cell_width [expr {[dict get $spec cell_width] * 1e6}]

    # Resistor columns that fit the cell: two dummies, RS and RD
    set columns [::mulcas::floorplan::columns $cell_width]
    set per_row_max [expr {$columns - [rule columns_spare]}]
    puts "sizing: $columns resistor columns fit [format %.1f $cell_width] um, so at most $per_row_max RD units per row"

    # Load, sized once at the typical corner
    lassign [mim_size $nominal $cload $cell_width] mim_width mim_length
    say "CL = %.2f um x %.2f um, %.4g pF at tt" $mim_width $mim_length \
        [expr {[::mulcas::kit::mim $nominal $mim_width $mim_length] * 1e12}]

    # Settling target at the slowest point, with a reserve for extraction
    set tau_target [expr {(1.0 - [rule extraction]) * [dict get $spec tcds] / [dict get $spec n_tau]}]
    say "tau target = %.4g us (T_cds / n_tau less %.0f%% for extraction)" \
        [expr {$tau_target * 1e6}] [expr {100.0 * [rule extraction]}]

    # Wiring on OUT: the estimate until an extraction replaces it
    if {$extracted eq ""} {
        set wiring [rule wiring]
        say "wiring on OUT = %.1f fF, the estimate before any extraction" [expr {$wiring * 1e15}]
    } else {
        set wiring [dict get $extracted total]
        say "wiring on OUT = %.1f fF, from the last extraction" [expr {$wiring * 1e15}]
    }

    # Start from the gain limit RD/RS and a first guess of the device
    set ratio_target [expr {[dict get $spec gain] * (1.0 + 1.0 / [rule gm_rs_min])}]
    set per_row [expr {int(round($ratio_target))}]
    set rows 1
    set length 2.0
    set fingers 2
    set finger [rule finger_min]
    set width [expr {$fingers * $finger}]
    set unit_length 20.0
    set cout [dict create]
    foreach point $points {
        dict set cout [dict get $point point] $wiring
    }

    set settled 0
    for {set round 1} {$round <= [rule rounds]} {incr round} {
        puts "round $round"
        set previous [list $per_row $rows $fingers $length $width $unit_length]

        # Step 3: RD from the slowest point
        set taus [dict create]
        set scales [dict create]
        foreach point $points {
            set name [dict get $point point]
            set context [::mulcas::kit::context [dict get $point process] [dict get $point rc]]
            set scale [expr {[dict get [::mulcas::kit::resistor $context $unit_width $unit_length [dict get $point temp]] total]
                / [dict get [::mulcas::kit::resistor $nominal $unit_width $unit_length 27.0] total]}]
            set load [::mulcas::kit::mim $context $mim_width $mim_length]
            dict set scales $name $scale
            dict set taus $name [expr {$scale * ($load + [dict get $cout $name])}]
        }
        set worst [slowest $taus]
        set rd_nominal [expr {$tau_target / [dict get $taus $worst]}]
        say "slowest point %s: RD x %.3f, C = %.1f fF, RD at tt = %.1f kOhm" $worst \
            [dict get $scales $worst] [expr {[dict get $taus $worst] / [dict get $scales $worst] * 1e15}] \
            [expr {$rd_nominal / 1e3}]

        # Whole units: rows of RD units and one RS unit per row
        set rows 1
        while 1 {
            set unit_ohms [expr {$rd_nominal / ($per_row * $rows)}]
            set unit_length [unit_length $nominal $unit_ohms]
            if {$unit_length <= [rule unit_length_max] || $rows >= [rule rows_max]} {
                break
            }
            incr rows
        }
        bound "resistor unit length" $unit_length [rule unit_length_min] [rule unit_length_max] um
        bound "RD units per row" $per_row 1 $per_row_max units
        set unit_nominal [dict get [::mulcas::kit::resistor $nominal $unit_width $unit_length 27.0] total]
        set rd_units [expr {$per_row * $rows}]
        set rs_units $rows
        say "unit %.2f um x %.2f um = %.4g kOhm; RD = %d units, RS = %d units, %d row(s)" \
            $unit_width $unit_length [expr {$unit_nominal / 1e3}] $rd_units $rs_units $rows

        # Step 4: reset current from the loop at every point
        set currents [dict create]
        set ratio [expr {$width / $length}]
        foreach point $points {
            set name [dict get $point point]
            set temperature [dict get $point temp]
            set context [::mulcas::kit::context [dict get $point process] [dict get $point rc]]
            set unit [dict get [::mulcas::kit::resistor $context $unit_width $unit_length $temperature] total]
            set rd [expr {$rd_units * $unit}]
            set rs [expr {$rs_units * $unit}]
            set data [dict get $device $name]
            set fit [dict get $data fits $length]
            set current [reset_current $vdd $rd $rs $fit $ratio $temperature [dict get $data follower]]
            set vin [expr {[::mulcas::device::vgs $fit $current $ratio $temperature] + $current * $rs}]
            set vout [expr {$vdd - $current * $rd}]
            set vsource [expr {$current * $rs}]
            set gm [::mulcas::device::gm $fit $current $ratio $temperature]
            set amplification [gain $gm $rd $rs]
            set ic [::mulcas::device::inversion $fit $current $ratio]
            set thermal [::mulcas::device::thermal_voltage $temperature]
            set saturation [expr {2.0 * $thermal * sqrt($ic + 0.25) + 3.0 * $thermal}]
            set top [expr {$vout + $amplification * [dict get $spec input_range]}]
            set end_current [held_current [expr {$vin - [dict get $spec input_range]}] $rs $fit $ratio $temperature]
            dict set currents $name [dict create current $current vin $vin vout $vout rd $rd rs $rs \
                gm $gm gain $amplification ic $ic vsf [expr {$vout - $vin}] top $top \
                end_current $end_current vds [expr {$vout - $vsource}] saturation $saturation]
            if {$current > [dict get $spec current_budget]} {
                return -code error -errorcode {MULCAS SIZE} \
                    "$name: reset current [format %.3g $current] A is over the budget"
            }
            if {$vout - $vsource < $saturation + [rule headroom]} {
                return -code error -errorcode {MULCAS SIZE} \
                    "$name: M1 leaves saturation at reset (VDS [format %.3f [expr {$vout - $vsource}]] V)"
            }
            if {$top > $vdd - [rule ceiling]} {
                return -code error -errorcode {MULCAS SIZE} \
                    "$name: OUT reaches [format %.3f $top] V at the end of the input range"
            }
        }
        set here [dict get $currents [dict get $typical point]]
        say "reset at tt: I = %.3f uA, IN = %.3f V, OUT = %.3f V, V_sf = %.3f V" \
            [expr {[dict get $here current] * 1e6}] [dict get $here vin] [dict get $here vout] [dict get $here vsf]

        # Step 5: width and length for gm RS at the typical point
        set current [dict get $here current]
        set rs_typical [dict get $here rs]
        set data [dict get $device [dict get $typical point]]
        set chosen ""
        foreach candidate $::mulcas::device::lengths {
            set most [::mulcas::floorplan::fingers $candidate $cell_width]
            if {$most < 2} {
                continue
            }
            set fit [dict get $data fits $candidate]
            set thermal [::mulcas::device::thermal_voltage 27.0]
            set wanted [expr {[rule gm_rs_min] / $rs_typical}]
            set fraction [expr {$wanted * [dict get $fit n] * $thermal / $current}]
            if {$fraction < 1.0} {
                set ic [expr {((2.0 / $fraction - 1.0) ** 2 - 1.0) / 4.0}]
            } else {
                set ic 0.0
            }
            set reachable [expr {$ic >= [rule ic_floor]}]
            set ic [expr {max($ic, [rule ic_floor])}]
            set trial [expr {$candidate * $current / ($ic * [dict get $fit ispec])}]
            set trial_fingers [expr {max(2, min($most, 2 * int(floor($trial / (2.0 * [rule finger_min])))))}]
            set trial_finger [expr {max([rule finger_min], ceil($trial / $trial_fingers * 100.0) / 100.0)}]
            set trial_sizes [dict create width [expr {$trial_fingers * $trial_finger}] finger $trial_finger \
                fingers $trial_fingers rd_units 0]
            set drain [output_capacitance $nominal $trial_sizes 0.0]
            set share [expr {([dict get $drain overlap] + [dict get $drain junction]) / $cload}]
            # Choose the length in the first round and hold it, so that rounds cannot flip it
            if {$round > 1 && $candidate != $length} {
                continue
            }
            if {$round > 1 || $share <= [rule drain_share] || $chosen eq ""} {
                set chosen [list $candidate $trial_fingers $trial_finger $ic $reachable $share]
            }
        }
        if {$chosen eq ""} {
            return -code error -errorcode {MULCAS SIZE} "M1 with its rings does not fit [format %.1f $cell_width] um at any length"
        }
        lassign $chosen length fingers finger ic reachable share
        set width [expr {$fingers * $finger}]
        bound "M1 width" $width [rule finger_min] [rule width_max] um
        set fit [dict get $data fits $length]
        set ratio [expr {$width / $length}]
        set gm [::mulcas::device::gm $fit $current $ratio 27.0]
        say "M1 W/L = %.2f/%.2f um in %d fingers, IC = %.3f, drain capacitance %.1f%% of CL" \
            $width $length $fingers [::mulcas::device::inversion $fit $current $ratio] [expr {100.0 * $share}]
        if {$reachable} {
            say "gm = %.2f uS, gm RS = %.2f" [expr {$gm * 1e6}] [expr {$gm * $rs_typical}]
        } else {
            say "gm = %.2f uS, gm RS = %.2f: %.1f is out of reach at %.2f uA, so IC stops at %.2f" \
                [expr {$gm * 1e6}] [expr {$gm * $rs_typical}] [rule gm_rs_min] [expr {$current * 1e6}] [rule ic_floor]
        }

        # Step 6: RS from the target gain, in whole units
        set rd_typical [dict get $here rd]
        set rs_wanted [expr {$rd_typical / [dict get $spec gain] - 1.0 / $gm}]
        if {$rs_wanted <= 0} {
            return -code error -errorcode {MULCAS SIZE} "gm is too small for the target gain"
        }
        set per_row [expr {int(round($rd_typical / $rs_wanted))}]
        bound "RD units per row" $per_row 1 $per_row_max units
        say "RS wanted %.2f kOhm, so RD/RS = %d" [expr {$rs_wanted / 1e3}] $per_row

        # Recompute the capacitance on OUT at every point
        set unit_capacitance_nominal [::mulcas::kit::resistor_capacitance $nominal $unit_width $unit_length]
        foreach point $points {
            set context [::mulcas::kit::context [dict get $point process] [dict get $point rc]]
            set parts [output_capacitance $context [dict create width $width finger $finger \
                fingers $fingers rd_units $rd_units] \
                [::mulcas::kit::resistor_capacitance $context $unit_width $unit_length] $wiring]
            dict set cout [dict get $point point] [dict get $parts total]
            if {[dict get $point point] eq $worst} {
                say "C_out at %s: overlap %.1f fF, junction %.1f fF, RD poly / 3 %.1f fF, wiring %.1f fF" $worst \
                    [expr {[dict get $parts overlap] * 1e15}] [expr {[dict get $parts junction] * 1e15}] \
                    [expr {[dict get $parts poly] * 1e15}] [expr {[dict get $parts wiring] * 1e15}]
            }
        }

        # Stop once no size moves
        lassign $previous old_per_row old_rows old_fingers old_length old_width old_unit
        if {$old_per_row == $per_row && $old_rows == $rows && $old_fingers == $fingers && $old_length == $length
            && abs($old_width - $width) <= 0.01 * $width && abs($old_unit - $unit_length) <= 0.01 * $unit_length} {
            set settled 1
            break
        }
    }
    if {!$settled} {
        return -code error -errorcode {MULCAS SIZE} "sizing did not settle in [rule rounds] rounds"
    }

    # Figures at the final sizes, every point
    set table [dict create]
    set ratio [expr {$width / $length}]
    foreach point $points {
        set name [dict get $point point]
        set entry [dict get $currents $name]
        set fit [dict get $device $name fits $length]
        set temperature [dict get $point temp]
        set context [::mulcas::kit::context [dict get $point process] [dict get $point rc]]
        set load [::mulcas::kit::mim $context $mim_width $mim_length]
        set gm [dict get $entry gm]
        set gamma [::mulcas::device::gamma $fit [dict get $entry ic]]
        set terms [noise $temperature [dict get $entry rs] [dict get $entry rd] $gm $gamma $load]
        set tau [expr {[dict get $entry rd] * ($load + [dict get $cout $name])}]
        set end_gm [::mulcas::device::gm $fit [dict get $entry end_current] $ratio $temperature]
        set end_gain [gain $end_gm [dict get $entry rd] [dict get $entry rs]]
        set linearity [expr {100.0 * abs([dict get $entry gain] - $end_gain) / (4.0 * ([dict get $entry gain] + $end_gain))}]
        dict set table $name [dict merge $entry [dict create load $load cout [dict get $cout $name] \
            tau $tau settle [expr {log(100.0) * $tau}] noise [dict get $terms total] \
            noise_rs [dict get $terms rs] noise_m1 [dict get $terms m1] noise_rd [dict get $terms rd] \
            gamma $gamma inl $linearity]]
    }

    puts "predicted figures at every point"
    puts [format "  %-16s %7s %7s %7s %7s %8s %8s %7s" point I_uA V_sf gain gmRS noise_uV settle_us inl_pct]
    foreach point $points {
        set name [dict get $point point]
        set row [dict get $table $name]
        puts [format "  %-16s %7.3f %7.3f %7.3f %7.3f %8.2f %8.3f %7.2f" $name \
            [expr {[dict get $row current] * 1e6}] [dict get $row vsf] [dict get $row gain] \
            [expr {[dict get $row gm] * [dict get $row rs]}] [expr {[dict get $row noise] * 1e6}] \
            [expr {[dict get $row settle] * 1e6}] [dict get $row inl]]
    }

    # Step 9: the typical operating point, for the record
    set here [dict get $table [dict get $typical point]]
    return [dict create \
        m1 [dict create width $width length $length fingers $fingers finger $finger] \
        unit [dict create width $unit_width length $unit_length ohms $unit_nominal] \
        rd_units $rd_units rs_units $rs_units rows $rows per_row $per_row \
        cl [dict create width $mim_width length $mim_length] \
        slowest $worst tau_target $tau_target \
        typical [dict create current [dict get $here current] vsf [dict get $here vsf] \
            vin [dict get $here vin] vout [dict get $here vout] gain [dict get $here gain] \
            noise [dict get $here noise]] \
        points $table]
}
