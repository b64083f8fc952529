# Sizing tests

source [file join [file dirname [file normalize [info script]]] common.tcl]

test size-1.1 {the slowest point is the largest time constant, in either order} -body {
    list [::mulcas::size::slowest {ss_85 3.9e-7 ff_85 4.0e-7}] \
         [::mulcas::size::slowest {ff_85 4.0e-7 ss_85 3.9e-7}] \
         [::mulcas::size::slowest {ss_85 4.0e-7 ff_85 3.9e-7}] \
         [::mulcas::size::slowest {a 1.0 b 1.0}]
} -result {ff_85 ff_85 ss_85 a}

test size-1.2 {no time constants fail} -body {
    failure {::mulcas::size::slowest {}}
} -result {no time constants to compare}

test size-2.1 {noise terms against a hand calculation} -body {
    # kT at 300.15 K is 4.14402e-21 J; RS 45 k, RD 540 k, gm 50 uS, gamma 1, CL 1 pF
    set terms [::mulcas::size::noise 27.0 45e3 540e3 50e-6 1.0 1e-12]
    list [near [dict get $terms rs] 2.62806e-5 1e-4] [near [dict get $terms m1] 1.75204e-5 1e-4] \
         [near [dict get $terms rd] 1.09584e-5 1e-4] \
         [near [dict get $terms total] [expr {sqrt(2.62806e-5 ** 2 + 1.75204e-5 ** 2 + 1.09584e-5 ** 2)}] 1e-4]
} -result {1 1 1 1}

test size-2.2 {noise falls as RD/RS and CL rise} -body {
    set base [dict get [::mulcas::size::noise 27.0 45e3 540e3 50e-6 1.0 1e-12] rs]
    set ratio [dict get [::mulcas::size::noise 27.0 40e3 540e3 50e-6 1.0 1e-12] rs]
    set load [dict get [::mulcas::size::noise 27.0 45e3 540e3 50e-6 1.0 2e-12] rs]
    list [expr {$ratio < $base}] [expr {$load < $base}]
} -result {1 1}

test size-2.3 {gain of equation 4.2 against a hand calculation} -body {
    near [::mulcas::size::gain 50e-6 540e3 45e3] [expr {27.0 / 3.25}] 1e-9
} -result 1

test size-3.1 {a size just past its bound stops with its name} -body {
    list [::mulcas::size::bound "M1 width" 1000.0 20 1000 um] \
         [failure {::mulcas::size::bound "M1 width" 1000.5 20 1000 um}] \
         [failure {::mulcas::size::bound "CL length" 1.99 2 150 um}]
} -result {1000.0 {M1 width = 1000 um is outside its bound (20 to 1000 um)} {CL length = 1.99 um is outside its bound (2 to 150 um)}}

test size-4.1 {the load MIM is 1 pF within 1% inside the width bound} -body {
    set context [::mulcas::kit::context tt nom]
    lassign [::mulcas::size::mim_size $context 1e-12 20.0] width length
    set value [::mulcas::kit::mim $context $width $length]
    list [near $value 1e-12 0.01] [expr {$width <= 19.0}] \
        [expr {$width + [::mulcas::floorplan::rule mim_overhang] <= 20.0}]
} -result {1 1 1}

test size-4.2 {a cell too narrow for the MIM stops} -body {
    failure {::mulcas::size::mim_size [::mulcas::kit::context tt nom] 1e-12 4.0}
} -match glob -result {CL width = * is outside its bound*}

test size-4.3 {the unit length gives the unit resistance asked for} -body {
    set context [::mulcas::kit::context tt nom]
    set length [::mulcas::size::unit_length $context 20e3]
    near [dict get [::mulcas::kit::resistor $context 0.69 $length 27.0] total] 20e3 0.001
} -result 1

test size-5.1 {the reset loop closes: OUT - V_sf = VGS + I RS} -body {
    set fit [dict create n 1.5 ispec 1e-6 vt0 0.7]
    set follower {{0.1 0.95} {2.0 0.95}}
    set current [::mulcas::size::reset_current 3.3 540e3 45e3 $fit 30.0 27.0 $follower]
    set vin [expr {[::mulcas::device::vgs $fit $current 30.0 27.0] + $current * 45e3}]
    set vout [expr {3.3 - $current * 540e3}]
    list [expr {abs($vout - $vin - 0.95) < 1e-6}] [expr {$current > 1e-6 && $current < 5e-6}]
} -result {1 1}

test size-5.2 {a larger follower drop gives a smaller reset current} -body {
    set fit [dict create n 1.5 ispec 1e-6 vt0 0.7]
    set small [::mulcas::size::reset_current 3.3 540e3 45e3 $fit 30.0 27.0 {{0.1 0.8} {2.0 0.8}}]
    set large [::mulcas::size::reset_current 3.3 540e3 45e3 $fit 30.0 27.0 {{0.1 1.1} {2.0 1.1}}]
    expr {$large < $small}
} -result 1

test size-5.3 {a loop without a solution fails} -body {
    set fit [dict create n 1.5 ispec 1e-6 vt0 0.7]
    failure {::mulcas::size::reset_current 1.0 540e3 45e3 $fit 30.0 27.0 {{0.0 3.0} {3.0 3.0}}}
} -match glob -result {*no solution*}

test size-5.4 {IN held lower gives less current} -body {
    set fit [dict create n 1.5 ispec 1e-6 vt0 0.7]
    set high [::mulcas::size::held_current 0.90 45e3 $fit 30.0 27.0]
    set low [::mulcas::size::held_current 0.84 45e3 $fit 30.0 27.0]
    expr {$low < $high}
} -result 1

test size-6.1 {C_out parts add up and the overlap is cgdo W} -body {
    set context [::mulcas::kit::context tt nom]
    set parts [::mulcas::size::output_capacitance $context \
        [dict create width 100.0 finger 50.0 fingers 2 rd_units 24] 2e-15]
    set fet [::mulcas::kit::nfet_capacitance $context]
    set sum [expr {[dict get $parts overlap] + [dict get $parts junction] + [dict get $parts poly] + [dict get $parts wiring]}]
    list [near [dict get $parts overlap] [expr {[dict get $fet cgdo] * 100e-6}] 1e-9] \
         [near [dict get $parts poly] 16e-15 1e-9] [near [dict get $parts total] $sum 1e-12]
} -result {1 1 1}

# Whole sizing on this machine's characterisation
set device_file [file join $top build column_amp device.tcl]
set spec [::mulcas::spec::read [file join $cases column_amp.spec]]
set points [::mulcas::corners::read [file join $top signoff column_amp.limits.toml]]

test size-7.1 {the sizing settles with every size bounded and the slowest point at RC high} -body {
    set device [::mulcas::cli::load $device_file "characterise specs/column_amp.spec"]
    set sizes [::mulcas::size::run $spec $points $device]
    list [dict get $sizes rows] [expr {[dict get $sizes per_row] >= 10}] \
         [string match *rc_high* [dict get $sizes slowest]] \
         [expr {[dict get $sizes cl width] <= 19.0}] [expr {[dict get $sizes m1 length] >= 1.0}]
} -result {2 1 1 1 1}

test size-7.2 {a gain the column cannot hold stops on its bound} -body {
    set device [::mulcas::cli::load $device_file "characterise specs/column_amp.spec"]
    failure {::mulcas::size::run [dict replace $spec gain 20.0] $points $device}
} -match glob -result {RD units per row = * is outside its bound*}

test size-7.3 {a column too narrow for M1 stops} -body {
    set device [::mulcas::cli::load $device_file "characterise specs/column_amp.spec"]
    failure {::mulcas::size::run [dict replace $spec cell_width 9e-6] $points $device}
} -match glob -result {*outside its bound*}

cleanupTests
