# Buffer-shaper model

namespace eval ::mulcas::buffer_shaper::model {
    variable pi [expr {acos(-1.0)}]

    # Points of the reset-noise integral, odd for Simpson's rule
    variable noise_points 4001

    # Decades that the integral reaches past the lowest and the highest pole
    variable noise_margin 4.0
}

# Stop unless a value is a positive number
proc ::mulcas::buffer_shaper::model::positive {name value} {
    if {![string is double -strict $value]} {
        return -code error -errorcode {MULCAS MODEL} "$name is not a number: '$value'"
    }
    if {!($value > 0.0)} {
        return -code error -errorcode {MULCAS MODEL} "$name must be positive, got $value"
    }
}

# Stop unless a value is a number of zero or more
proc ::mulcas::buffer_shaper::model::not_negative {name value} {
    if {![string is double -strict $value]} {
        return -code error -errorcode {MULCAS MODEL} "$name is not a number: '$value'"
    }
    if {!($value >= 0.0)} {
        return -code error -errorcode {MULCAS MODEL} "$name must not be negative, got $value"
    }
}

# kT in joules from a temperature in C
proc ::mulcas::buffer_shaper::model::thermal_energy {temperature} {
    if {![string is double -strict $temperature]} {
        return -code error -errorcode {MULCAS MODEL} "temperature is not a number: '$temperature'"
    }
    if {!($temperature > -273.15)} {
        return -code error -errorcode {MULCAS MODEL} "temperature must lie above -273.15 C, got $temperature"
    }
    return [expr {$::mulcas::device::boltzmann * ($temperature + 273.15)}]
}

# High-pass corner of thesis equation 6.2, with the HP node's own capacitance
proc ::mulcas::buffer_shaper::model::f_hp {r_hp c_hp c_p2} {
    variable pi
    positive r_hp $r_hp
    positive c_hp $c_hp
    not_negative c_p2 $c_p2
    return [expr {1.0 / (2.0 * $pi * $r_hp * ($c_hp + $c_p2))}]
}

# Low-pass corner of thesis equation 6.3, on the whole output conductance
proc ::mulcas::buffer_shaper::model::f_lp {conductance c_lp c_out} {
    variable pi
    positive conductance $conductance
    positive c_lp $c_lp
    not_negative c_out $c_out
    return [expr {$conductance / (2.0 * $pi * ($c_lp + $c_out))}]
}

# Parasitic pole of thesis equation 6.4
proc ::mulcas::buffer_shaper::model::f_par {gm_sf c_p1 c_p2} {
    variable pi
    positive gm_sf $gm_sf
    not_negative c_p1 $c_p1
    not_negative c_p2 $c_p2
    positive "c_p1 + c_p2" [expr {$c_p1 + $c_p2}]
    return [expr {$gm_sf / (2.0 * $pi * ($c_p1 + $c_p2))}]
}

# Follower gain of thesis equation 6.7, in conductances
proc ::mulcas::buffer_shaper::model::gain {gm gmb gds g_sink} {
    positive gm $gm
    not_negative gmb $gmb
    not_negative gds $gds
    not_negative g_sink $g_sink
    return [expr {$gm / ($gm + $gmb + $gds + $g_sink)}]
}

# Total input capacitance of thesis equations 6.5 and 6.6
proc ::mulcas::buffer_shaper::model::c_in {c_sensor c_par_in c_gd c_gs a_sf} {
    return [expr {$c_sensor + $c_par_in + $c_gd + $c_gs * (1.0 - $a_sf)}]
}

# Buffer noise charge of thesis equation 6.9
proc ::mulcas::buffer_shaper::model::q_sf {c_in temperature gamma f_lp gm} {
    variable pi
    set kt [thermal_energy $temperature]
    positive gamma $gamma
    positive f_lp $f_lp
    positive gm $gm
    return [expr {$c_in * sqrt($kt * $gamma * 2.0 * $pi * $f_lp / $gm)}]
}

# High-pass resistor noise charge of thesis equation 6.13
proc ::mulcas::buffer_shaper::model::q_hp {c_in temperature gamma c_hp} {
    set kt [thermal_energy $temperature]
    positive gamma $gamma
    positive c_hp $c_hp
    return [expr {$c_in * sqrt($kt * $gamma / $c_hp)}]
}

# Low-pass noise charge of thesis equation 6.14
proc ::mulcas::buffer_shaper::model::q_lp {c_in temperature gamma c_lp} {
    set kt [thermal_energy $temperature]
    positive gamma $gamma
    positive c_lp $c_lp
    return [expr {$c_in * sqrt($kt * $gamma / $c_lp)}]
}

# Reset noise charge of thesis equation 6.11, without the reset pole
proc ::mulcas::buffer_shaper::model::q_r_approx {temperature gamma r_r f_hp} {
    variable pi
    set kt [thermal_energy $temperature]
    positive gamma $gamma
    positive r_r $r_r
    positive f_hp $f_hp
    return [expr {sqrt($kt * $gamma / (2.0 * $pi * $r_r * $f_hp))}]
}

# Reset noise charge of thesis equation 6.10, integrated over frequency.
# The reset pole 1/(2 pi R_r C_in) and f_hp are always taken. An f_lp or f_par given
# as 0 or "" is left out, so a caller can omit a pole it does not know.
proc ::mulcas::buffer_shaper::model::q_r {c_in temperature gamma r_r f_hp f_lp f_par} {
    variable pi
    variable noise_points
    variable noise_margin
    set kt [thermal_energy $temperature]
    positive c_in $c_in
    positive gamma $gamma
    positive r_r $r_r
    positive f_hp $f_hp

    # Collect the poles
    set poles [list [expr {1.0 / (2.0 * $pi * $r_r * $c_in)}] $f_hp]
    foreach name {f_lp f_par} value [list $f_lp $f_par] {
        if {$value eq "" || ([string is double -strict $value] && $value == 0.0)} {
            continue
        }
        positive $name $value
        lappend poles $value
    }

    # Span the poles with margin on a log grid
    set low [expr {log([tcl::mathfunc::min {*}$poles]) - $noise_margin * log(10.0)}]
    set high [expr {log([tcl::mathfunc::max {*}$poles]) + $noise_margin * log(10.0)}]
    set step [expr {($high - $low) / ($noise_points - 1)}]

    # Integrate S(f) f over ln f by Simpson's rule
    set sum 0.0
    for {set index 0} {$index < $noise_points} {incr index} {
        set frequency [expr {exp($low + $index * $step)}]
        set density [expr {($frequency / $f_hp) ** 2}]
        foreach pole $poles {
            set density [expr {$density / (1.0 + ($frequency / $pole) ** 2)}]
        }
        if {$index == 0 || $index == $noise_points - 1} {
            set weight 1.0
        } elseif {$index % 2} {
            set weight 4.0
        } else {
            set weight 2.0
        }
        set sum [expr {$sum + $weight * $density * $frequency}]
    }
    set integral [expr {4.0 * $kt * $gamma * $r_r * $sum * $step / 3.0}]

    # Unity gains, so the charge is C_in times the rms output
    return [expr {$c_in * sqrt($integral)}]
}

# Total noise charge of thesis equation 6.15
proc ::mulcas::buffer_shaper::model::q_total {args} {
    if {[llength $args] == 0} {
        return -code error -errorcode {MULCAS MODEL} "q_total needs at least one term"
    }
    set sum 0.0
    foreach term $args {
        set sum [expr {$sum + $term ** 2}]
    }
    return [expr {sqrt($sum)}]
}

# Charge in electrons
proc ::mulcas::buffer_shaper::model::electrons {charge} {
    return [expr {$charge / $::mulcas::device::charge}]
}

# Width noise term of thesis equation 6.17, in V^2 sqrt(m).
# Thesis equation A.15 prints gamma squared, but 6.17 and the step from 6.9 take it once.
proc ::mulcas::buffer_shaper::model::n_w {temperature gamma f_lp length mu_cox current} {
    variable pi
    set kt [thermal_energy $temperature]
    positive gamma $gamma
    positive f_lp $f_lp
    positive length $length
    positive mu_cox $mu_cox
    positive current $current
    return [expr {$kt * $gamma * 2.0 * $pi * $f_lp * sqrt($length) / sqrt(2.0 * $mu_cox * $current)}]
}

# Shaper noise voltage of thesis equation 6.18
proc ::mulcas::buffer_shaper::model::v_cst {temperature gamma_hp c_hp gamma_lp c_lp} {
    set kt [thermal_energy $temperature]
    positive gamma_hp $gamma_hp
    positive c_hp $c_hp
    positive gamma_lp $gamma_lp
    positive c_lp $c_lp
    return [expr {sqrt($kt * ($gamma_hp / $c_hp + $gamma_lp / $c_lp))}]
}

# Width-independent input capacitance of thesis equation 6.19
proc ::mulcas::buffer_shaper::model::c_cst {c_sensor c_par_in} {
    return [expr {$c_sensor + $c_par_in}]
}

# Input capacitance per width of thesis equation 6.20, in F/m
proc ::mulcas::buffer_shaper::model::c_w {c_gdw c_gsw a_sf c_ox length} {
    return [expr {$c_gdw + (1.0 - $a_sf) * ($c_gsw + 2.0 / 3.0 * $c_ox * $length)}]
}

# Optimum buffer width of thesis equation 6.16, in metres
proc ::mulcas::buffer_shaper::model::w_opt {n_w v_cst c_cst c_w} {
    positive n_w $n_w
    positive v_cst $v_cst
    positive c_cst $c_cst
    positive c_w $c_w
    set root [expr {-$n_w / (4.0 * $v_cst ** 2)
        + ($n_w * $c_cst / (4.0 * $v_cst ** 2 * $c_w)) ** (1.0 / 3.0)
        + $n_w ** (5.0 / 3.0) * $c_w ** (1.0 / 3.0) / (2.0 ** (10.0 / 3.0) * $v_cst ** (10.0 / 3.0) * $c_cst ** (1.0 / 3.0))}]
    return [expr {$root ** 2}]
}

# Optimum buffer width from the positive root of thesis equation A.22, in metres
proc ::mulcas::buffer_shaper::model::w_opt_exact {n_w v_cst c_cst c_w} {
    variable pi
    positive n_w $n_w
    positive v_cst $v_cst
    positive c_cst $c_cst
    positive c_w $c_w

    # Coefficients of A.23 to A.26 and the depressed cubic of A.27 to A.29
    set a [expr {2.0 * $v_cst ** 2 * $c_w}]
    set b [expr {1.5 * $n_w * $c_w}]
    set d [expr {-0.5 * $n_w * $c_cst}]
    set p [expr {-($b ** 2) / (3.0 * $a ** 2)}]
    set q [expr {2.0 * $b ** 3 / (27.0 * $a ** 3) + $d / $a}]
    set discriminant [expr {($q / 2.0) ** 2 + ($p / 3.0) ** 3}]

    # Take Cardano's root of A.31 and A.32 when the discriminant is positive.
    # Otherwise all three roots are real and the largest, the only positive one, is taken.
    if {$discriminant >= 0.0} {
        set cube [expr {-$q / 2.0 + sqrt($discriminant)}]
        set u [expr {$cube < 0.0 ? -((-$cube) ** (1.0 / 3.0)) : $cube ** (1.0 / 3.0)}]
        set shifted [expr {$u - $p / (3.0 * $u)}]
    } else {
        set angle [expr {acos(3.0 * $q / (2.0 * $p) * sqrt(-3.0 / $p)) / 3.0}]
        set shifted [expr {2.0 * sqrt(-$p / 3.0) * cos($angle)}]
    }
    return [expr {($shifted - $b / (3.0 * $a)) ** 2}]
}

# Noise charge of buffer and shaper against width, thesis equation A.14, in coulombs.
# A.14 prints n_w / W, but n_w is in V^2 sqrt(m) and the cubic of A.22 follows only
# from n_w / sqrt(W), which is what gm of A.11 gives.
proc ::mulcas::buffer_shaper::model::enc_width {width n_w v_cst c_cst c_w} {
    positive width $width
    return [expr {($c_cst + $c_w * $width) * sqrt($v_cst ** 2 + $n_w / sqrt($width))}]
}

# Reference current of the tracking bias, eta U_T ln N / R
proc ::mulcas::buffer_shaper::model::i_ref {temperature count resistance eta} {
    thermal_energy $temperature
    if {![string is double -strict $count]} {
        return -code error -errorcode {MULCAS MODEL} "count is not a number: '$count'"
    }
    # Stop at N of 1 or less, because ln N would give no current or a negative one
    if {!($count > 1.0)} {
        return -code error -errorcode {MULCAS MODEL} "count must exceed 1, got $count"
    }
    positive resistance $resistance
    return [expr {$eta * [::mulcas::device::thermal_voltage $temperature] * log($count) / $resistance}]
}

# Reset resistance from the tracking bias.
# Thesis section 6.3.2 prints the tracking result as I_ref / U_T, which has the wrong dimension.
# This uses U_T / I_ref, scaled by K, the diode device's width over the reset device's.
proc ::mulcas::buffer_shaper::model::r_reset {copies temperature i_ref rho} {
    thermal_energy $temperature
    positive i_ref $i_ref
    return [expr {$rho * $copies * [::mulcas::device::thermal_voltage $temperature] / $i_ref}]
}

# Resistor drift factor from the kit's tc1 and tc2
proc ::mulcas::buffer_shaper::model::drift {tc1 tc2 tnom temperature} {
    set delta [expr {$temperature - $tnom}]
    return [expr {1.0 + $tc1 * $delta + $tc2 * $delta ** 2}]
}
