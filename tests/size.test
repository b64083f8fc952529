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

test size-1.3 {the worst INL and the least gain are picked in either order} -body {
    set forward {ss_m40 {inl 1.91 gain 7.6} tt_27 {inl 1.62 gain 8.1}}
    set backward {tt_27 {inl 1.62 gain 8.1} ss_m40 {inl 1.91 gain 7.6}}
    list [::mulcas::size::extreme $forward inl] [::mulcas::size::extreme $backward inl] \
         [::mulcas::size::extreme $forward gain least] [::mulcas::size::extreme $backward gain least] \
         [::mulcas::size::extreme {a {inl 1.0} b {inl 1.0}} inl]
} -result {{ss_m40 1.91} {ss_m40 1.91} {ss_m40 7.6} {ss_m40 7.6} {a 1.0}}

test size-1.4 {a point without the figure, or no point, fails} -body {
    list [failure {::mulcas::size::extreme {a {inl 1.0} b {gain 8}} inl}] \
         [failure {::mulcas::size::extreme {} inl}]
} -result {{b has no figure 'inl'} {no points to compare}}

test size-2.1 {the aims sit 90% inside the locked rows, the gain 10% above its minimum} -body {
    set path [file join $top signoff column_amp.limits.toml]
    set targets [::mulcas::size::targets $path [::mulcas::corners::rows $path]]
    list [near [dict get $targets inl] 1.8 1e-9] [near [dict get $targets noise] 40.5e-6 1e-9] \
         [near [dict get $targets gain_low] 7.15 1e-9]
} -result {1 1 1}

test size-2.2 {a limits file without the INL row, or with a row in another unit, fails} -body {
    set path [file join $top signoff column_amp.limits.toml]
    set rows [::mulcas::corners::rows $path]
    list [failure {::mulcas::size::targets $path [dict remove $rows inl]}] \
         [failure {::mulcas::size::targets $path [dict set rows noise unit mVrms]}]
} -match glob -result {{*no binding row 'inl'} {*row 'noise' is in 'mVrms', expected 'uVrms'}}

test size-2.3 {a garbled bound in the limits fails} -body {
    failure {::mulcas::corners::rows [file join $cases limits_garbled_max.toml]}
} -match glob -result {*unreadable max 'two'}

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

test size-4.4 {M1 folds into the fingers that fit, and a column too narrow fails} -body {
    list [::mulcas::size::fold 229.5 1.0 20.0] [::mulcas::size::fold 125.51 4.0 20.0] \
         [failure {::mulcas::size::fold 100.0 4.0 9.0}]
} -result {{width 229.52 length 1.0 fingers 8 finger 28.69} {width 125.52 length 4.0 fingers 2 finger 62.76} {M1 at L = 4.0 um with its rings does not fit 9.0 um}}

test size-4.5 {shapes raise W/L: the base, shorter lengths at its width, then wider at 1 um} -body {
    set shapes [::mulcas::size::shapes [::mulcas::size::fold 125.5 4.0 20.0] 20.0]
    set rising 1
    set previous 0.0
    foreach shape $shapes {
        set ratio [expr {[dict get $shape width] / [dict get $shape length]}]
        if {$ratio <= $previous} {
            set rising 0
        }
        set previous $ratio
    }
    list $rising [lmap shape [lrange $shapes 0 7] {dict get $shape length}] \
         [expr {[dict get [lindex $shapes 8] width] > [dict get [lindex $shapes 7] width]}] \
         [expr {[dict get [lindex $shapes end] width] <= [::mulcas::size::rule width_max]}]
} -result {1 {4.0 3.5 3.0 2.5 2.0 1.5 1.0 1.0} 1 1}

test size-6.1 {an input capacitance just past the cap stops the sizing, one just inside passes} -body {
    set row [dict create current 3e-6 vds 1.5 saturation 0.1 top 2.5 cin 0.999e-12]
    set supply [dict create vdd 3.3 current_budget 8e-6]
    list [failure {::mulcas::size::check_points $supply [dict create tt_27 $row]}] \
         [failure {::mulcas::size::check_points $supply [dict create tt_27 $row ff_m40 [dict replace $row cin 1.001e-12]]}]
} -result {{no error} {ff_m40: input capacitance 1.001 pF is above the 1 pF cap}}

# The linearity step on this machine's characterisation, at three points
set device_file [file join $top build column_amp device.tcl]
set spec [::mulcas::spec::read [file join $cases column_amp.spec]]
set limits [file join $top signoff column_amp.limits.toml]
set points [::mulcas::corners::read $limits]
set aims [::mulcas::size::targets $limits [::mulcas::corners::rows $limits]]
set few [lmap point $points {
    if {[dict get $point point] ni {tt_27 ss_rc_low_m40 ss_rc_low_85}} continue
    set point
}]
set base [dict create rd_units 23 rs_units 2 rows 2 per_row 12 unit_length 44.28 \
    width 125.52 length 4.0 fingers 2 finger 62.76]
set wiring [dict create out 77e-15 in 13e-15]

# Worst INL of the base design, and the step run against chosen aims
proc base_inl {} {
    global spec base wiring few device_file
    set device [::mulcas::cli::load $device_file "characterise specs/column_amp.spec"]
    set values [::mulcas::size::corner_values $few 44.28 {17.6 28.02}]
    lindex [::mulcas::size::extreme [::mulcas::size::evaluate $spec $device $base $values $wiring] inl] 1
}
proc step {targets} {
    global spec base wiring few device_file
    set device [::mulcas::cli::load $device_file "characterise specs/column_amp.spec"]
    set values [::mulcas::size::corner_values $few 44.28 {17.6 28.02}]
    lassign [::mulcas::size::linearity_step $spec $device $base $values $wiring $targets 20.0] design table
    list $design [lindex [::mulcas::size::extreme $table inl] 1]
}

test size-5.1 {INL just inside the aim leaves the design as it is} -body {
    set worst [base_inl]
    lassign [step [dict replace $aims inl [expr {$worst * 1.001}]]] design inl
    list [expr {$design eq $base}] [near $inl $worst 1e-9]
} -result {1 1}

test size-5.2 {INL just past the aim moves the design until the aim is met} -body {
    set worst [base_inl]
    set aim [expr {$worst * 0.999}]
    lassign [step [dict replace $aims inl $aim]] design inl
    list [expr {$design ne $base}] [expr {$inl <= $aim}]
} -result {1 1}

test size-5.3 {with room in gain and noise the ratio moves, not the width} -body {
    set worst [base_inl]
    lassign [step [dict replace $aims inl [expr {$worst * 0.95}] noise 1.0 gain_low 0.0]] design inl
    list [dict get $design rd_units] [dict get $design width] [dict get $design length] [dict get $design per_row]
} -result {22 125.52 4.0 11}

test size-5.4 {with the noise at its aim the width moves, not the ratio} -body {
    set worst [base_inl]
    lassign [step [dict replace $aims inl [expr {$worst * 0.95}] noise 1e-9]] design inl
    list [dict get $design rd_units] [expr {[dict get $design width] / [dict get $design length] > 125.52 / 4.0}]
} -result {23 1}

test size-5.5 {INL out of reach under the input capacitance cap stops naming the cap} -body {
    set worst [base_inl]
    failure {step [dict replace $aims inl [expr {$worst * 0.5}] noise 1e-9]}
} -match glob -result {INL cannot reach * with the input capacitance of M1 under its 1 pF cap: best *}

# Whole sizing on this machine's characterisation
test size-7.1 {the sizing settles with INL and input capacitance inside their aims} -body {
    set device [::mulcas::cli::load $device_file "characterise specs/column_amp.spec"]
    set sizes [::mulcas::size::run $spec $points $device $aims]
    list [dict get $sizes rows] [expr {[dict get $sizes rd_units] >= 20}] \
         [string match *rc_high* [dict get $sizes slowest]] \
         [expr {[dict get $sizes linearity worst] <= [dict get $aims inl]}] \
         [expr {[dict get $sizes input_capacitance worst] <= 1e-12}]
} -result {2 1 1 1 1}

test size-7.2 {a gain the column cannot hold stops on its bound} -body {
    set device [::mulcas::cli::load $device_file "characterise specs/column_amp.spec"]
    failure {::mulcas::size::run [dict replace $spec gain 20.0] $points $device $aims}
} -match glob -result {RD units per row = * is outside its bound*}

test size-7.3 {a column too narrow for M1 stops} -body {
    set device [::mulcas::cli::load $device_file "characterise specs/column_amp.spec"]
    failure {::mulcas::size::run [dict replace $spec cell_width 9e-6] $points $device $aims}
} -match glob -result {*outside its bound*}

cleanupTests
