# Column amplifier model

namespace eval ::mulcas::column_amp::model {
    variable vacuum 8.8541878128e-12
}

# Gain of thesis equation 4.2
proc ::mulcas::column_amp::model::gain {gm rd rs} {
    return [expr {$gm * $rd / (1.0 + $gm * $rs)}]
}

# Gain of thesis equation 4.1, with the output resistance of M1
proc ::mulcas::column_amp::model::gain_rds {gm rd rs rds} {
    return [expr {$gm * $rds * $rd / ($rd + $rds + $gm * $rds * $rs)}]
}

# Time constant on OUT, the dominant term of thesis equation 4.3
proc ::mulcas::column_amp::model::time_constant {rd load cout} {
    return [expr {$rd * ($load + $cout)}]
}

# Output pole in Hz
proc ::mulcas::column_amp::model::pole {tau} {
    return [expr {1.0 / (2.0 * acos(-1.0) * $tau)}]
}

# Gain of correlated double sampling on white noise, as the thesis takes it
proc ::mulcas::column_amp::model::cds_factor {} {
    return [expr {sqrt(2.0)}]
}

# Noise terms of thesis equations 4.8 to 4.10 in volts, after CDS, with the total before it
proc ::mulcas::column_amp::model::noise {temperature rs rd gm gamma capacitance} {
    set kt [expr {$::mulcas::device::boltzmann * ($temperature + 273.15)}]
    set factor [cds_factor]
    set rs_term [expr {$factor * sqrt($rs / $rd * $kt / $capacitance)}]
    set m1_term [expr {$factor * sqrt($kt * $gamma / ($gm * $rd * $capacitance))}]
    set rd_term [expr {$factor * sqrt(((1.0 + $gm * $rs) / ($gm * $rd)) ** 2 * $kt / $capacitance)}]
    set total [expr {sqrt($rs_term ** 2 + $m1_term ** 2 + $rd_term ** 2)}]
    return [dict create rs $rs_term m1 $m1_term rd $rd_term total $total before [expr {$total / $factor}]]
}

# Current with IN held, from VIN = VGS(I) + I RS
proc ::mulcas::column_amp::model::held_current {vin rs fit ratio temperature} {
    set thermal [::mulcas::device::thermal_voltage $temperature]
    set slope [expr {[dict get $fit n] * $thermal}]
    set scale [expr {[dict get $fit ispec] * $ratio}]

    # Newton on ln I, started from weak inversion without RS
    set x [expr {log($scale) + ($vin - [dict get $fit vt0]) / $slope}]
    for {set step 0} {$step < 200} {incr step} {
        set current [expr {exp($x)}]
        set ic [expr {$current / $scale}]
        set q [expr {$ic < 1e-9 ? $ic : (sqrt(1.0 + 4.0 * $ic) - 1.0) / 2.0}]
        set error [expr {[dict get $fit vt0] + $slope * (2.0 * $q + log($q)) + $current * $rs - $vin}]
        set move [expr {$error / ($slope * (1.0 + $q) + $current * $rs)}]
        # Limit each step, because the first guess can be decades high
        set x [expr {$x - max(-2.0, min(2.0, $move))}]
        if {abs($move) < 1e-10} {
            return [expr {exp($x)}]
        }
    }
    return -code error -errorcode {MULCAS MODEL} \
        "no current holds IN at [format %.4f $vin] V with RS = [format %.4g $rs] Ohm"
}

# Reset current from the loop OUT - V_sf = IN = VGS + I RS
proc ::mulcas::column_amp::model::reset_current {vdd rd rs fit ratio temperature follower} {
    set low 1e-12
    set high [expr {$vdd / ($rd + $rs)}]
    if {[reset_residual $vdd $rd $rs $fit $ratio $temperature $follower $high] > 0
        || [reset_residual $vdd $rd $rs $fit $ratio $temperature $follower $low] < 0} {
        return -code error -errorcode {MULCAS MODEL} "the reset loop has no solution below VDD / (RD + RS)"
    }
    set current [::mulcas::device::bisect [list ::mulcas::column_amp::model::reset_residual $vdd $rd $rs $fit $ratio $temperature $follower] \
        $low $high log]

    # The solution must lie inside the follower's sweep
    ::mulcas::device::follower_drop $follower \
        [expr {[::mulcas::device::vgs $fit $current $ratio $temperature] + $current * $rs}]
    return $current
}

# How far OUT - V_sf sits above IN at a trial current
proc ::mulcas::column_amp::model::reset_residual {vdd rd rs fit ratio temperature follower current} {
    set vin [expr {[::mulcas::device::vgs $fit $current $ratio $temperature] + $current * $rs}]
    set vout [expr {$vdd - $current * $rd}]
    # Hold the drop at the table ends while bracketing
    set column [expr {min(max($vin, [lindex $follower 0 0]), [lindex $follower end 0])}]
    return [expr {$vout - $vin - [::mulcas::device::follower_drop $follower $column]}]
}

# End-point INL of OUT as IN falls by the input range, in percent of the output span
proc ::mulcas::column_amp::model::linearity {vdd rd rs fit ratio temperature vin range steps} {
    set outputs {}
    for {set k 0} {$k <= $steps} {incr k} {
        set current [held_current [expr {$vin - $range * $k / double($steps)}] $rs $fit $ratio $temperature]
        lappend outputs [expr {$vdd - $current * $rd}]
    }
    set first [lindex $outputs 0]
    set last [lindex $outputs end]
    set span [expr {abs($last - $first)}]
    if {$span <= 0} {
        return -code error -errorcode {MULCAS MODEL} "OUT does not move over the input range"
    }
    set largest 0.0
    for {set k 0} {$k <= $steps} {incr k} {
        set line [expr {$first + ($last - $first) * $k / double($steps)}]
        set largest [expr {max($largest, abs([lindex $outputs $k] - $line))}]
    }
    return [dict create inl [expr {100.0 * $largest / $span}] span $span]
}

# Input capacitance of M1 with its Miller and bootstrapped parts, in farads
proc ::mulcas::column_amp::model::input_capacitance {fet width length gain gm rs n} {
    variable vacuum
    set w [expr {$width * 1e-6}]
    set channel_length [expr {$length * 1e-6 - 2.0 * [dict get $fet dlc]}]
    set oxide [expr {[dict get $fet epsrox] * $vacuum / [dict get $fet toxe]}]

    # Gate to drain overlaps
    set drain [expr {$w * ([dict get $fet cgdo] + [dict get $fet cgdl])}]

    # Gate to source: overlaps and (n - 1) / n of the channel
    set channel [expr {$oxide * $w * $channel_length * ($n - 1.0) / $n}]
    set source [expr {$w * ([dict get $fet cgso] + [dict get $fet cgsl]) + $channel}]

    # Bootstrapped by the source
    set total [expr {$drain * (1.0 + $gain) + $source / (1.0 + $gm * $rs)}]
    return [dict create drain $drain source $source channel $channel total $total]
}

# Capacitance on OUT, part by part
proc ::mulcas::column_amp::model::output_capacitance {fet shape rd_units unit_capacitance wiring} {
    set width [dict get $shape width]
    set finger [dict get $shape finger]
    set drains [expr {[dict get $shape fingers] / 2}]
    set stripe [::mulcas::kit::fact nfet_stripe_width]

    # Overlap, junction, RD poly, wiring
    set overlap [expr {[dict get $fet cgdo] * $width * 1e-6}]
    set area [expr {$drains * $stripe * $finger * 1e-12}]
    set perimeter [expr {$drains * 2.0 * $stripe * 1e-6}]
    set junction [expr {[dict get $fet cjd] * $area + [dict get $fet cjswd] * $perimeter}]
    set junction [expr {$junction + [dict get $fet cjswgd] * $drains * 2.0 * $finger * 1e-6}]
    set poly [expr {$rd_units * $unit_capacitance / 3.0}]
    return [dict create overlap $overlap junction $junction poly $poly wiring $wiring \
        total [expr {$overlap + $junction + $poly + $wiring}]]
}
