# Buffer-shaper model tests

source [file join [file dirname [file normalize [info script]]] common.tcl]

# Error code and message of a script, or "no error"
proc refusal {script} {
    if {[catch {uplevel 1 $script} message options]} {
        return [list [dict get $options -errorcode] $message]
    }
    return "no error"
}

# Width of the least enc_width, by golden-section search on ln W
proc least_width {n_w v_cst c_cst c_w} {
    set ratio [expr {(sqrt(5.0) - 1.0) / 2.0}]
    set low [expr {log(1e-16)}]
    set high [expr {log(1e-3)}]
    set left [expr {$high - $ratio * ($high - $low)}]
    set right [expr {$low + $ratio * ($high - $low)}]
    set at_left [::mulcas::buffer_shaper::model::enc_width [expr {exp($left)}] $n_w $v_cst $c_cst $c_w]
    set at_right [::mulcas::buffer_shaper::model::enc_width [expr {exp($right)}] $n_w $v_cst $c_cst $c_w]
    for {set step 0} {$step < 200} {incr step} {
        if {$at_left < $at_right} {
            set high $right
            set right $left
            set at_right $at_left
            set left [expr {$high - $ratio * ($high - $low)}]
            set at_left [::mulcas::buffer_shaper::model::enc_width [expr {exp($left)}] $n_w $v_cst $c_cst $c_w]
        } else {
            set low $left
            set left $right
            set at_left $at_right
            set right [expr {$low + $ratio * ($high - $low)}]
            set at_right [::mulcas::buffer_shaper::model::enc_width [expr {exp($right)}] $n_w $v_cst $c_cst $c_w]
        }
    }
    return [expr {exp(($low + $high) / 2.0)}]
}

# Closed form of the three-pole reset-noise integral, as a charge
proc reset_hand {c_in kelvin gamma r_r f_hp f_lp} {
    set pi [expr {acos(-1.0)}]
    set a [expr {1.0 / (2.0 * $pi * $r_r * $c_in)}]
    set b $f_hp
    set c $f_lp
    set integral [expr {4.0 * 1.380649e-23 * $kelvin * $gamma * $r_r * $a ** 2 * $c ** 2 * $pi
        / (2.0 * ($a + $b) * ($b + $c) * ($c + $a))}]
    return [expr {$c_in * sqrt($integral)}]
}

# Set up thesis Table 6.2
set temperature 26.85
set gamma_sf [expr {2.0 / 3.0}]
set gamma_hp 1.0
set gamma_lp [expr {2.0 / 3.0}]
set length 1e-6
set mu_cox [expr {116e-4 * 5e-3}]
set c_ox 5e-3
set current 1e-6
set c_hp 200e-15
set c_lp 1e-12
set c_sensor 1.0e-15
set c_par_in 2.9e-15
set c_gdw 0.14e-9
set c_gsw 0.14e-9
set a_sf 0.81
set f_lp 1.6e6
set f_hp 160e3
set r_r 1e9
set width 0.5e-6

set n_w [::mulcas::buffer_shaper::model::n_w $temperature $gamma_sf $f_lp $length $mu_cox $current]
set v_cst [::mulcas::buffer_shaper::model::v_cst $temperature $gamma_hp $c_hp $gamma_lp $c_lp]
set c_cst [::mulcas::buffer_shaper::model::c_cst $c_sensor $c_par_in]
set c_w [::mulcas::buffer_shaper::model::c_w $c_gdw $c_gsw $a_sf $c_ox $length]

test shaper_model-1.1 {Table 6.2 resulting parameters within 3%} -body {
    set w_opt [::mulcas::buffer_shaper::model::w_opt $n_w $v_cst $c_cst $c_w]
    puts [format "  n_w %.3e V2 sqrt(m), V_cst %.1f uV, C_cst %.2f fF, W_opt %.4f um" \
        $n_w [expr {$v_cst * 1e6}] [expr {$c_cst * 1e15}] [expr {$w_opt * 1e6}]]
    list [near $n_w 2.6e-12 0.03] [near $v_cst 153e-6 0.03] [near $c_cst 3.9e-15 0.03] [near $w_opt 0.24e-6 0.03]
} -result {1 1 1 1}

test shaper_model-1.2 {C_w is 0.80 fF/um by equation 6.20, within 15% of the 0.7 that Table 6.2 prints} -body {
    puts [format "  C_w %.4f fF/um" [expr {$c_w * 1e9}]]
    list [near $c_w 0.80e-9 0.001] [near $c_w 0.7e-9 0.15]
} -result {1 1}

test shaper_model-1.3 {Table 6.3 terms at W 0.5 um within 3%} -body {
    set c_in [::mulcas::buffer_shaper::model::c_in $c_sensor $c_par_in [expr {$c_gdw * $width}] \
        [expr {($c_gsw + 2.0 / 3.0 * $c_ox * $length) * $width}] $a_sf]
    # Transconductance of thesis equation A.11
    set gm [expr {sqrt(2.0 * $mu_cox * $current * $width / $length)}]

    set buffer [::mulcas::buffer_shaper::model::q_sf $c_in $temperature $gamma_sf $f_lp $gm]
    set high_pass [::mulcas::buffer_shaper::model::q_hp $c_in $temperature $gamma_hp $c_hp]
    set low_pass [::mulcas::buffer_shaper::model::q_lp $c_in $temperature $gamma_lp $c_lp]
    set reset [::mulcas::buffer_shaper::model::q_r_approx $temperature 1.0 $r_r $f_hp]
    set total [::mulcas::buffer_shaper::model::q_total $buffer $high_pass $low_pass $reset]
    set figures [lmap charge [list $buffer $high_pass $low_pass $reset $total] {
        ::mulcas::buffer_shaper::model::electrons $charge
    }]
    puts [format "  C_in %.3f fF, buffer %.3f, high-pass %.3f, low-pass %.3f, reset %.3f, total %.3f electrons" \
        [expr {$c_in * 1e15}] {*}$figures]
    set expected {1.6 3.9 1.4 12.7 13.5}
    concat [near $c_in 4.3e-15 0.03] [near $c_in [expr {$c_cst + $c_w * $width}] 1e-9] \
        [lmap figure $figures value $expected {near $figure $value 0.03}]
} -result {1 1 1 1 1 1 1}

test shaper_model-2.1 {W_opt of equation 6.16 within 1% of the least enc_width} -body {
    set least [least_width $n_w $v_cst $c_cst $c_w]
    set w_opt [::mulcas::buffer_shaper::model::w_opt $n_w $v_cst $c_cst $c_w]
    puts [format "  least enc_width at %.5f um, equation 6.16 %.5f um" [expr {$least * 1e6}] [expr {$w_opt * 1e6}]]
    near $w_opt $least 0.01
} -result 1

test shaper_model-2.2 {w_opt_exact within 0.1% of the least enc_width} -body {
    set least [least_width $n_w $v_cst $c_cst $c_w]
    set exact [::mulcas::buffer_shaper::model::w_opt_exact $n_w $v_cst $c_cst $c_w]
    puts [format "  w_opt_exact %.5f um" [expr {$exact * 1e6}]]
    near $exact $least 0.001
} -result 1

test shaper_model-2.3 {w_opt_exact holds on both sides of a zero discriminant} -body {
    # The discriminant of A.27 changes sign where C_cst / C_w = n_w^2 / (4 V_cst^4)
    set edge [expr {$c_w * $n_w ** 2 / (4.0 * $v_cst ** 4)}]
    lmap scale {1.001 0.999 0.01} {
        set c_small [expr {$edge * $scale}]
        set exact [::mulcas::buffer_shaper::model::w_opt_exact $n_w $v_cst $c_small $c_w]
        near $exact [least_width $n_w $v_cst $c_small $c_w] 0.001
    }
} -result {1 1 1}

test shaper_model-2.4 {enc_width at W_opt is the root of A.14 by hand} -body {
    set w_opt [::mulcas::buffer_shaper::model::w_opt $n_w $v_cst $c_cst $c_w]
    set hand [expr {($c_cst + $c_w * $w_opt) * sqrt($v_cst ** 2 + $n_w / sqrt($w_opt))}]
    near [::mulcas::buffer_shaper::model::enc_width $w_opt $n_w $v_cst $c_cst $c_w] $hand 1e-12
} -result 1

test shaper_model-3.1 {reset resistance of the tracking bias against a hand value} -body {
    # U_T at 27 C is 25.8649 mV, I_ref = U_T ln 8 / 2 MOhm = 26.8923 nA, R_r = 1000 x 2 MOhm / ln 8 = 961.797 MOhm
    set i_ref [::mulcas::buffer_shaper::model::i_ref 27.0 8 2e6 1.0]
    set r_reset [::mulcas::buffer_shaper::model::r_reset 1000 27.0 $i_ref 1.0]
    puts [format "  I_ref %.4f nA, R_r %.3f MOhm" [expr {$i_ref * 1e9}] [expr {$r_reset * 1e-6}]]
    list [near $i_ref 26.8923e-9 1e-5] [near $r_reset 961.797e6 1e-5]
} -result {1 1}

test shaper_model-3.2 {a larger K gives a larger R_r, a larger I_ref a smaller one} -body {
    set base [::mulcas::buffer_shaper::model::r_reset 1000 27.0 26e-9 1.0]
    set wider [::mulcas::buffer_shaper::model::r_reset 1200 27.0 26e-9 1.0]
    set stronger [::mulcas::buffer_shaper::model::r_reset 1000 27.0 30e-9 1.0]
    list [expr {$wider > $base}] [expr {$stronger < $base}]
} -result {1 1}

test shaper_model-3.3 {eta and rho scale I_ref and R_r, and a PTAT I_ref holds R_r over temperature} -body {
    set ideal [::mulcas::buffer_shaper::model::i_ref 27.0 8 2e6 1.0]
    set measured [::mulcas::buffer_shaper::model::i_ref 27.0 8 2e6 0.97]
    set r_ideal [::mulcas::buffer_shaper::model::r_reset 1000 27.0 $ideal 1.0]
    set r_biased [::mulcas::buffer_shaper::model::r_reset 1000 27.0 $ideal 1.22]
    set hot [::mulcas::buffer_shaper::model::r_reset 1000 85.0 [::mulcas::buffer_shaper::model::i_ref 85.0 8 2e6 1.0] 1.0]
    set cold [::mulcas::buffer_shaper::model::r_reset 1000 -40.0 [::mulcas::buffer_shaper::model::i_ref -40.0 8 2e6 1.0] 1.0]
    list [near $measured [expr {0.97 * $ideal}] 1e-12] [near $r_biased [expr {1.22 * $r_ideal}] 1e-12] \
        [near $hot $r_ideal 1e-12] [near $cold $r_ideal 1e-12]
} -result {1 1 1 1}

test shaper_model-4.1 {reset noise integral against the closed form at 160 and 80 kHz} -body {
    # Closed form at R_r 1 GOhm, C_in 4.3 fF, 300 K, f_lp 1.6 MHz: 10.762 electrons at 160 kHz, 14.293 at 80 kHz
    lmap corner {160e3 80e3} {
        set model [::mulcas::buffer_shaper::model::q_r 4.3e-15 26.85 1.0 1e9 $corner 1.6e6 ""]
        set hand [reset_hand 4.3e-15 300.0 1.0 1e9 $corner 1.6e6]
        puts [format "  f_hp %.0f kHz: integral %.4f, closed form %.4f electrons" [expr {$corner * 1e-3}] \
            [::mulcas::buffer_shaper::model::electrons $model] [::mulcas::buffer_shaper::model::electrons $hand]]
        near $model $hand 0.005
    }
} -result {1 1}

test shaper_model-4.2 {equation 6.11 reads higher than the integral, and more so at 80 kHz} -body {
    set excess {}
    foreach corner {160e3 80e3} {
        set exact [::mulcas::buffer_shaper::model::q_r 4.3e-15 26.85 1.0 1e9 $corner 1.6e6 0]
        set approximate [::mulcas::buffer_shaper::model::q_r_approx 26.85 1.0 1e9 $corner]
        lappend excess [expr {$approximate / $exact - 1.0}]
    }
    puts [format "  equation 6.11 above the integral by %.1f%% at 160 kHz, %.1f%% at 80 kHz" \
        [expr {100.0 * [lindex $excess 0]}] [expr {100.0 * [lindex $excess 1]}]]
    list [expr {[lindex $excess 0] > 0.0}] [expr {[lindex $excess 1] > [lindex $excess 0]}]
} -result {1 1}

test shaper_model-4.3 {the integral holds within 0.1% when f_lp lies below the reset pole or f_hp} -body {
    # The grid is spanned from the lowest to the highest pole, whichever they are
    lmap pole {20e3 100e3 40e6} {
        near [::mulcas::buffer_shaper::model::q_r 4.3e-15 26.85 1.0 1e9 160e3 $pole ""] \
            [reset_hand 4.3e-15 300.0 1.0 1e9 160e3 $pole] 0.001
    }
} -result {1 1 1}

test shaper_model-4.4 {f_lp and f_par enter the integral alike, in either order} -body {
    set one [::mulcas::buffer_shaper::model::q_r 4.3e-15 26.85 1.0 1e9 160e3 1.6e6 5e6]
    set other [::mulcas::buffer_shaper::model::q_r 4.3e-15 26.85 1.0 1e9 160e3 5e6 1.6e6]
    set without [::mulcas::buffer_shaper::model::q_r 4.3e-15 26.85 1.0 1e9 160e3 1.6e6 ""]
    list [near $one $other 1e-9] [expr {$one < $without}]
} -result {1 1}

test shaper_model-4.5 {a far parasitic pole leaves the integral as it was} -body {
    near [::mulcas::buffer_shaper::model::q_r 4.3e-15 26.85 1.0 1e9 160e3 1.6e6 1e12] \
        [::mulcas::buffer_shaper::model::q_r 4.3e-15 26.85 1.0 1e9 160e3 1.6e6 ""] 1e-4
} -result 1

test shaper_model-4.6 {with f_lp and f_par left out the integral holds within 0.1% of its two-pole form} -body {
    # The three-pole form with c going to infinity: 4kT gamma R_r a^2 pi / (2 (a + b))
    set a [expr {1.0 / (2.0 * acos(-1.0) * 1e9 * 4.3e-15)}]
    set hand [expr {4.3e-15 * sqrt(4.0 * 1.380649e-23 * 300.0 * 1e9 * $a ** 2 * acos(-1.0) / (2.0 * ($a + 160e3)))}]
    near [::mulcas::buffer_shaper::model::q_r 4.3e-15 26.85 1.0 1e9 160e3 0 ""] $hand 0.001
} -result 1

test shaper_model-5.1 {corners, gain, total and electrons against hand values} -body {
    # 1 / (2 pi 1 MOhm 200 fF), 10 uS / (2 pi 1.1 pF), 7.6 uS / (2 pi 15 fF), 10 / 12.15
    list [near [::mulcas::buffer_shaper::model::f_hp 1e6 150e-15 50e-15] 795.775e3 1e-6] \
        [near [::mulcas::buffer_shaper::model::f_lp 10e-6 1e-12 0.1e-12] 1.446863e6 1e-6] \
        [near [::mulcas::buffer_shaper::model::f_par 7.6e-6 10e-15 5e-15] 80.6385e6 1e-6] \
        [near [::mulcas::buffer_shaper::model::gain 10e-6 2e-6 0.1e-6 0.05e-6] 0.823045 1e-6] \
        [near [::mulcas::buffer_shaper::model::q_total 3e-19 4e-19] 5e-19 1e-12] \
        [near [::mulcas::buffer_shaper::model::electrons 1.602176634e-18] 10.0 1e-12]
} -result {1 1 1 1 1 1}

test shaper_model-5.2 {resistor drift against hand values} -body {
    # tc1 -2.47e-3/K, tc2 2.7e-6/K2 from 27 C: 0.865823 at 85 C, 1.177610 at -40 C
    list [near [::mulcas::buffer_shaper::model::drift -2.47e-3 2.7e-6 27.0 85.0] 0.865823 1e-6] \
        [near [::mulcas::buffer_shaper::model::drift -2.47e-3 2.7e-6 27.0 -40.0] 1.177610 1e-6] \
        [::mulcas::buffer_shaper::model::drift -2.47e-3 2.7e-6 27.0 27.0]
} -result {1 1 1.0}

test shaper_model-6.1 {a zero or negative divisor or root fails with its name} -body {
    list [refusal {::mulcas::buffer_shaper::model::f_hp 0 200e-15 0}] \
        [refusal {::mulcas::buffer_shaper::model::f_hp 1e6 -200e-15 0}] \
        [refusal {::mulcas::buffer_shaper::model::f_lp 10e-6 0 0}] \
        [refusal {::mulcas::buffer_shaper::model::f_par 7.6e-6 0 0}] \
        [refusal {::mulcas::buffer_shaper::model::gain 0 1e-6 0 0}] \
        [refusal {::mulcas::buffer_shaper::model::q_sf 4.3e-15 27 0.67 1.6e6 -1e-6}] \
        [refusal {::mulcas::buffer_shaper::model::q_hp 4.3e-15 27 1.0 0}] \
        [refusal {::mulcas::buffer_shaper::model::q_r_approx 27 1.0 1e9 0}] \
        [refusal {::mulcas::buffer_shaper::model::q_r 0 27 1.0 1e9 160e3 1.6e6 ""}] \
        [refusal {::mulcas::buffer_shaper::model::q_r 4.3e-15 27 1.0 1e9 160e3 -1.6e6 ""}] \
        [refusal {::mulcas::buffer_shaper::model::n_w 27 0.67 1.6e6 1e-6 5.8e-5 0}] \
        [refusal {::mulcas::buffer_shaper::model::v_cst 27 1.0 200e-15 0.67 0}] \
        [refusal {::mulcas::buffer_shaper::model::w_opt 2.6e-12 153e-6 3.9e-15 0}] \
        [refusal {::mulcas::buffer_shaper::model::w_opt_exact 2.6e-12 0 3.9e-15 0.8e-9}] \
        [refusal {::mulcas::buffer_shaper::model::enc_width 0 2.6e-12 153e-6 3.9e-15 0.8e-9}] \
        [refusal {::mulcas::buffer_shaper::model::i_ref 27 8 0 1.0}] \
        [refusal {::mulcas::buffer_shaper::model::r_reset 1000 27 -26e-9 1.0}]
} -result [list \
    {{MULCAS MODEL} {r_hp must be positive, got 0}} \
    {{MULCAS MODEL} {c_hp must be positive, got -200e-15}} \
    {{MULCAS MODEL} {c_lp must be positive, got 0}} \
    {{MULCAS MODEL} {c_p1 + c_p2 must be positive, got 0}} \
    {{MULCAS MODEL} {gm must be positive, got 0}} \
    {{MULCAS MODEL} {gm must be positive, got -1e-6}} \
    {{MULCAS MODEL} {c_hp must be positive, got 0}} \
    {{MULCAS MODEL} {f_hp must be positive, got 0}} \
    {{MULCAS MODEL} {c_in must be positive, got 0}} \
    {{MULCAS MODEL} {f_lp must be positive, got -1.6e6}} \
    {{MULCAS MODEL} {current must be positive, got 0}} \
    {{MULCAS MODEL} {c_lp must be positive, got 0}} \
    {{MULCAS MODEL} {c_w must be positive, got 0}} \
    {{MULCAS MODEL} {v_cst must be positive, got 0}} \
    {{MULCAS MODEL} {width must be positive, got 0}} \
    {{MULCAS MODEL} {resistance must be positive, got 0}} \
    {{MULCAS MODEL} {i_ref must be positive, got -26e-9}}]

test shaper_model-6.2 {values just past each limit pass} -body {
    list [expr {[::mulcas::buffer_shaper::model::f_hp 1e-30 1e-30 0] > 0}] \
        [expr {[::mulcas::buffer_shaper::model::f_par 1e-6 0 1e-30] > 0}] \
        [expr {[::mulcas::buffer_shaper::model::q_hp 4.3e-15 -273.14 1.0 200e-15] > 0}] \
        [expr {[::mulcas::buffer_shaper::model::i_ref 27 1.0001 2e6 1.0] > 0}] \
        [expr {[::mulcas::buffer_shaper::model::enc_width 1e-30 2.6e-12 153e-6 3.9e-15 0.8e-9] > 0}]
} -result {1 1 1 1 1}

test shaper_model-6.3 {a negative addend, absolute zero and a count of 1 fail} -body {
    list [refusal {::mulcas::buffer_shaper::model::f_hp 1e6 200e-15 -1e-30}] \
        [refusal {::mulcas::buffer_shaper::model::gain 10e-6 -1e-9 0 0}] \
        [refusal {::mulcas::buffer_shaper::model::q_lp 4.3e-15 -273.15 1.0 1e-12}] \
        [refusal {::mulcas::buffer_shaper::model::i_ref 27 1 2e6 1.0}] \
        [refusal {::mulcas::buffer_shaper::model::q_sf 4.3e-15 27 0 1.6e6 7.6e-6}]
} -result [list \
    {{MULCAS MODEL} {c_p2 must not be negative, got -1e-30}} \
    {{MULCAS MODEL} {gmb must not be negative, got -1e-9}} \
    {{MULCAS MODEL} {temperature must lie above -273.15 C, got -273.15}} \
    {{MULCAS MODEL} {count must exceed 1, got 1}} \
    {{MULCAS MODEL} {gamma must be positive, got 0}}]

test shaper_model-6.4 {a garbled argument fails, with its name where it is checked} -body {
    list [refusal {::mulcas::buffer_shaper::model::f_hp 1meg 200e-15 0}] \
        [refusal {::mulcas::buffer_shaper::model::q_r 4.3e-15 27 1.0 1e9 160e3 1.6x ""}] \
        [refusal {::mulcas::buffer_shaper::model::i_ref warm 8 2e6 1.0}] \
        [refusal {::mulcas::buffer_shaper::model::w_opt 2.6e-12 153e-6 3.9e-15 {}}]
} -result [list \
    {{MULCAS MODEL} {r_hp is not a number: '1meg'}} \
    {{MULCAS MODEL} {f_lp is not a number: '1.6x'}} \
    {{MULCAS MODEL} {temperature is not a number: 'warm'}} \
    {{MULCAS MODEL} {c_w is not a number: ''}}]

test shaper_model-6.5 {a garbled argument fails where no check names it} -body {
    list [expr {[failure {::mulcas::buffer_shaper::model::c_in 1f 2.9e-15 0 0 0.8}] ne "no error"}] \
        [expr {[failure {::mulcas::buffer_shaper::model::drift -2.47e-3 2.7e-6 27 hot}] ne "no error"}] \
        [expr {[failure {::mulcas::buffer_shaper::model::q_total 3e-19 x}] ne "no error"}] \
        [expr {[failure {::mulcas::buffer_shaper::model::electrons ""}] ne "no error"}]
} -result {1 1 1 1}

test shaper_model-6.6 {a missing argument or an empty total fails} -body {
    list [failure {::mulcas::buffer_shaper::model::f_lp 10e-6 1e-12}] \
        [refusal {::mulcas::buffer_shaper::model::q_total}]
} -match glob -result {{wrong # args*} {{MULCAS MODEL} {q_total needs at least one term}}}

cleanupTests
