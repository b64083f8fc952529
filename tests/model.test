# Model tests against hand calculations

source [file join [file dirname [file normalize [info script]]] common.tcl]

test model-1.1 {noise terms against a hand calculation} -body {
    # kT at 300.15 K is 4.14402e-21 J; RS 45 k, RD 540 k, gm 50 uS, gamma 1, CL 1 pF
    set terms [::mulcas::column_amp::model::noise 27.0 45e3 540e3 50e-6 1.0 1e-12]
    list [near [dict get $terms rs] 2.62806e-5 1e-4] [near [dict get $terms m1] 1.75204e-5 1e-4] \
         [near [dict get $terms rd] 1.09584e-5 1e-4] \
         [near [dict get $terms total] [expr {sqrt(2.62806e-5 ** 2 + 1.75204e-5 ** 2 + 1.09584e-5 ** 2)}] 1e-4]
} -result {1 1 1 1}

test model-1.2 {noise falls as RD/RS and CL rise} -body {
    set base [dict get [::mulcas::column_amp::model::noise 27.0 45e3 540e3 50e-6 1.0 1e-12] rs]
    set ratio [dict get [::mulcas::column_amp::model::noise 27.0 40e3 540e3 50e-6 1.0 1e-12] rs]
    set load [dict get [::mulcas::column_amp::model::noise 27.0 45e3 540e3 50e-6 1.0 2e-12] rs]
    list [expr {$ratio < $base}] [expr {$load < $base}]
} -result {1 1}

test model-1.3 {gain of equation 4.2 against a hand calculation} -body {
    near [::mulcas::column_amp::model::gain 50e-6 540e3 45e3] [expr {27.0 / 3.25}] 1e-9
} -result 1

test model-1.4 {gain of equation 4.1 against a hand calculation, and 4.2 as its limit} -body {
    # gm Rds RD / (RD + Rds + gm Rds RS) = 50u 10M 540k / (540k + 10M + 22.5M) = 8.17191
    list [near [::mulcas::column_amp::model::gain_rds 50e-6 540e3 45e3 10e6] 8.17191 1e-5] \
         [near [::mulcas::column_amp::model::gain_rds 50e-6 540e3 45e3 1e15] [::mulcas::column_amp::model::gain 50e-6 540e3 45e3] 1e-6]
} -result {1 1}

test model-1.5 {time constant and pole against a hand calculation} -body {
    # 540 kOhm on 1 pF and 0.2 pF: 648 ns, 245.6 kHz
    set tau [::mulcas::column_amp::model::time_constant 540e3 1e-12 0.2e-12]
    list [near $tau 648e-9 1e-9] [near [::mulcas::column_amp::model::pole $tau] 245.6e3 1e-3]
} -result {1 1}

test model-1.6 {the noise before CDS is the total over the square root of 2} -body {
    set terms [::mulcas::column_amp::model::noise 27.0 45e3 540e3 50e-6 1.0 1e-12]
    # The three terms of model-1.1 without the factor of 2 under the root
    set hand [expr {sqrt((2.62806e-5 ** 2 + 1.75204e-5 ** 2 + 1.09584e-5 ** 2) / 2.0)}]
    list [near [::mulcas::column_amp::model::cds_factor] 1.41421 1e-5] [near [dict get $terms before] $hand 1e-4]
} -result {1 1}

test model-2.1 {the reset loop closes: OUT - V_sf = VGS + I RS} -body {
    set fit [dict create n 1.5 ispec 1e-6 vt0 0.7]
    set follower {{0.1 0.95} {2.0 0.95}}
    set current [::mulcas::column_amp::model::reset_current 3.3 540e3 45e3 $fit 30.0 27.0 $follower]
    set vin [expr {[::mulcas::device::vgs $fit $current 30.0 27.0] + $current * 45e3}]
    set vout [expr {3.3 - $current * 540e3}]
    list [expr {abs($vout - $vin - 0.95) < 1e-6}] [expr {$current > 1e-6 && $current < 5e-6}]
} -result {1 1}

test model-2.2 {a larger follower drop gives a smaller reset current} -body {
    set fit [dict create n 1.5 ispec 1e-6 vt0 0.7]
    set small [::mulcas::column_amp::model::reset_current 3.3 540e3 45e3 $fit 30.0 27.0 {{0.1 0.8} {2.0 0.8}}]
    set large [::mulcas::column_amp::model::reset_current 3.3 540e3 45e3 $fit 30.0 27.0 {{0.1 1.1} {2.0 1.1}}]
    expr {$large < $small}
} -result 1

test model-2.3 {a loop without a solution fails} -body {
    set fit [dict create n 1.5 ispec 1e-6 vt0 0.7]
    failure {::mulcas::column_amp::model::reset_current 1.0 540e3 45e3 $fit 30.0 27.0 {{0.0 3.0} {3.0 3.0}}}
} -match glob -result {*no solution*}

test model-2.4 {the held current solves VIN = VGS + I RS from weak to strong inversion} -body {
    set fit [dict create n 1.5 ispec 1e-6 vt0 0.7]
    lmap vin {0.5 0.9 1.5 3.0} {
        set current [::mulcas::column_amp::model::held_current $vin 45e3 $fit 30.0 27.0]
        expr {abs([::mulcas::device::vgs $fit $current 30.0 27.0] + $current * 45e3 - $vin) < 1e-9}
    }
} -result {1 1 1 1}

test model-2.5 {IN held lower gives less current} -body {
    set fit [dict create n 1.5 ispec 1e-6 vt0 0.7]
    set high [::mulcas::column_amp::model::held_current 0.90 45e3 $fit 30.0 27.0]
    set low [::mulcas::column_amp::model::held_current 0.84 45e3 $fit 30.0 27.0]
    expr {$low < $high}
} -result 1

test model-3.1 {INL of an exponential law against its closed form} -body {
    # Weak inversion without RS: OUT = VDD - RD I0 exp(-u), u from 0 to d = range / (n UT)
    set fit [dict create n 1.5 ispec 100.0 vt0 0.5]
    set d [expr {0.06 / (1.5 * [::mulcas::device::thermal_voltage 27.0])}]
    set slope [expr {(1.0 - exp(-$d)) / $d}]
    set touch [expr {-log($slope)}]
    set hand [expr {100.0 * (1.0 - $slope * $touch - exp(-$touch)) / (1.0 - exp(-$d))}]
    set model [::mulcas::column_amp::model::linearity 3.3 100e3 1e-3 $fit 1.0 27.0 0.0 0.06 32]
    list [format %.1f $hand] [near [dict get $model inl] $hand 0.005]
} -result {18.7 1}

test model-3.2 {INL of a degenerated stage within a third of the first-order formula} -body {
    # INL ~ G^2 dV / (8 (gm/I) V_RD^2) in weak inversion, with the gain and V_RD at the middle of the range
    set fit [dict create n 2.1 ispec 1e-6 vt0 0.9]
    set vin 0.95
    set model [::mulcas::column_amp::model::linearity 3.3 500e3 45e3 $fit 200.0 27.0 $vin 0.06 32]
    set current [::mulcas::column_amp::model::held_current [expr {$vin - 0.03}] 45e3 $fit 200.0 27.0]
    set gm [::mulcas::device::gm $fit $current 200.0 27.0]
    set gain [::mulcas::column_amp::model::gain $gm 500e3 45e3]
    set hand [expr {100.0 * $gain ** 2 * 0.06 / (8.0 * $gm / $current * ($current * 500e3) ** 2)}]
    set ratio [expr {[dict get $model inl] / $hand}]
    list [format %.2f [dict get $model inl]] [expr {$ratio > 0.75 && $ratio < 1.35}]
} -result {0.54 1}

test model-3.3 {a flat output fails} -body {
    set fit [dict create n 1.5 ispec 1e-6 vt0 0.7]
    failure {::mulcas::column_amp::model::linearity 3.3 0.0 45e3 $fit 30.0 27.0 0.9 0.06 32}
} -match glob -result {OUT does not move*}

test model-4.1 {input capacitance against a hand calculation} -body {
    # Gate-drain 200 um x 0.35 fF/um = 70 fF times 9, gate-source 70 fF plus 0.5 Cox W (L - 2 dlc), over 1 + gm RS = 3
    set fet [dict create cgdo 3e-10 cgdl 5e-11 cgso 3e-10 cgsl 5e-11 toxe 1e-8 epsrox 3.9 dlc 5e-8]
    set parts [::mulcas::column_amp::model::input_capacitance $fet 200.0 1.0 8.0 50e-6 40e3 2.0]
    set oxide [expr {3.9 * 8.8541878128e-12 / 1e-8}]
    set channel [expr {$oxide * 200e-6 * 0.9e-6 * 0.5}]
    set hand [expr {70e-15 * 9.0 + (70e-15 + $channel) / 3.0}]
    list [near [dict get $parts drain] 70e-15 1e-9] [near [dict get $parts channel] $channel 1e-9] \
         [near [dict get $parts total] $hand 1e-9] [format %.1f [expr {$hand * 1e15}]]
} -result {1 1 1 756.9}

test model-4.2 {C_out parts add up and the overlap is cgdo W} -body {
    set fet [::mulcas::kit::nfet_capacitance [::mulcas::kit::context tt nom]]
    set parts [::mulcas::column_amp::model::output_capacitance $fet \
        [dict create width 100.0 finger 50.0 fingers 2] 24 2e-15 5e-15]
    set sum [expr {[dict get $parts overlap] + [dict get $parts junction] + [dict get $parts poly] + [dict get $parts wiring]}]
    list [near [dict get $parts overlap] [expr {[dict get $fet cgdo] * 100e-6}] 1e-9] \
         [near [dict get $parts poly] 16e-15 1e-9] [near [dict get $parts total] $sum 1e-12]
} -result {1 1 1}

cleanupTests
