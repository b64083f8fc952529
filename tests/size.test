# Sizing tests

source [file join [file dirname [file normalize [info script]]] common.tcl]

test size-1.1 {the slowest point is the largest time constant, in either order} -body {
    list [::mulcas::column_amp::size::slowest {ss_85 3.9e-7 ff_85 4.0e-7}] \
         [::mulcas::column_amp::size::slowest {ff_85 4.0e-7 ss_85 3.9e-7}] \
         [::mulcas::column_amp::size::slowest {ss_85 4.0e-7 ff_85 3.9e-7}] \
         [::mulcas::column_amp::size::slowest {a 1.0 b 1.0}]
} -result {ff_85 ff_85 ss_85 a}

test size-1.2 {no time constants fail} -body {
    failure {::mulcas::column_amp::size::slowest {}}
} -result {no time constants to compare}

# Point and figure that extreme picks
proc picked {args} {
    set found [::mulcas::column_amp::size::extreme {*}$args]
    list [dict get $found point] [dict get $found value]
}

test size-1.3 {the worst INL and the least gain are picked in either order} -body {
    set forward {ss_m40 {inl 1.91 gain 7.6} tt_27 {inl 1.62 gain 8.1}}
    set backward {tt_27 {inl 1.62 gain 8.1} ss_m40 {inl 1.91 gain 7.6}}
    list [picked $forward inl] [picked $backward inl] \
         [picked $forward gain least] [picked $backward gain least] \
         [picked {a {inl 1.0} b {inl 1.0}} inl]
} -result {{ss_m40 1.91} {ss_m40 1.91} {ss_m40 7.6} {ss_m40 7.6} {a 1.0}}

test size-1.4 {a point without the figure, or no point, fails} -body {
    list [failure {::mulcas::column_amp::size::extreme {a {inl 1.0} b {gain 8}} inl}] \
         [failure {::mulcas::column_amp::size::extreme {} inl}]
} -result {{b has no figure 'inl'} {no points to compare}}

test size-2.1 {the aims sit 90% inside the locked rows, the gain 10% above its minimum} -body {
    set path [file join $top signoff column_amp.limits.toml]
    set targets [::mulcas::column_amp::size::targets $path [::mulcas::corners::rows $path]]
    list [near [dict get $targets inl] 1.8 1e-9] [near [dict get $targets noise] 40.5e-6 1e-9] \
         [near [dict get $targets gain_low] 7.15 1e-9]
} -result {1 1 1}

test size-2.2 {a limits file without the INL row, or with a row in another unit, fails} -body {
    set path [file join $top signoff column_amp.limits.toml]
    set rows [::mulcas::corners::rows $path]
    list [failure {::mulcas::column_amp::size::targets $path [dict remove $rows inl]}] \
         [failure {::mulcas::column_amp::size::targets $path [dict set rows noise unit mVrms]}]
} -match glob -result {{*no binding row 'inl'} {*row 'noise' is in 'mVrms', expected 'uVrms'}}

test size-2.3 {a garbled bound in the limits fails} -body {
    failure {::mulcas::corners::rows [file join $cases limits_garbled_max.toml]}
} -match glob -result {*unreadable max 'two'}

test size-3.1 {a size just past its bound stops with its name} -body {
    list [::mulcas::column_amp::size::bound "M1 width" 1000.0 20 1000 um] \
         [failure {::mulcas::column_amp::size::bound "M1 width" 1000.5 20 1000 um}] \
         [failure {::mulcas::column_amp::size::bound "CL length" 1.99 2 150 um}]
} -result {1000.0 {M1 width = 1000 um is outside its bound (20 to 1000 um)} {CL length = 1.99 um is outside its bound (2 to 150 um)}}

test size-3.2 {a stop on a bound carries the quantity, its value and the bound by name} -body {
    catch {::mulcas::column_amp::size::bound "RD units per row" 13 1 12 units} message options
    dict get $options -errorcode
} -result {MULCAS BOUND {quantity {RD units per row} value 13 low 1 high 12}}

# Total load of a MIM plan at tt
proc load_of {mim} {
    expr {[dict get $mim units] * [::mulcas::kit::mim [::mulcas::kit::context tt nom] [dict get $mim width] [dict get $mim length]]}
}

test size-4.1 {a load that one 30 um unit holds takes one unit, one just over it takes two equal units} -body {
    set context [::mulcas::kit::context tt nom]
    set most [::mulcas::kit::mim $context 17.6 30.0]
    set one [::mulcas::column_amp::size::mim_size $context $most 20.0]
    set two [::mulcas::column_amp::size::mim_size $context [expr {$most * 1.001}] 20.0]
    list [dict get $one units] [dict get $one width] [near [load_of $one] $most 0.01] \
         [dict get $two units] [expr {max([dict get $two width], [dict get $two length]) <= 17.6}] \
         [near [load_of $two] [expr {$most * 1.001}] 0.01]
} -result {1 17.6 1 2 1 1}

test size-4.6 {the 1 pF load of the column amplifier is one 17.6 um unit within 1%} -body {
    set mim [::mulcas::column_amp::size::mim_size [::mulcas::kit::context tt nom] 1e-12 20.0]
    list [dict get $mim units] [dict get $mim width] [near [load_of $mim] 1e-12 0.01]
} -result {1 17.6 1}

test size-4.7 {a wide cell keeps each side within the kit's 30 um, and 5 pF in a 12 um cell takes nine units} -body {
    set context [::mulcas::kit::context tt nom]
    set wide [::mulcas::column_amp::size::mim_size $context 3e-12 60.0]
    set narrow [::mulcas::column_amp::size::mim_size $context 5e-12 12.0]
    list [expr {max([dict get $wide width], [dict get $wide length]) <= 30.0}] [dict get $wide units] \
         [near [load_of $wide] 3e-12 0.01] \
         [dict get $narrow width] [dict get $narrow units] [expr {[dict get $narrow length] <= 30.0}] \
         [near [load_of $narrow] 5e-12 0.01]
} -result {1 2 1 9.6 9 1 1}

test size-4.8 {a small load takes a square unit} -body {
    set mim [::mulcas::column_amp::size::mim_size [::mulcas::kit::context tt nom] 0.5e-12 20.0]
    list [dict get $mim units] [expr {[dict get $mim width] == [dict get $mim length]}] \
         [expr {[dict get $mim width] < 17.6}] [near [load_of $mim] 0.5e-12 0.01]
} -result {1 1 1 1}

test size-4.9 {a load that needs more than twelve units stops on the unit bound} -body {
    failure {::mulcas::column_amp::size::mim_size [::mulcas::kit::context tt nom] 20e-12 12.0}
} -match glob -result {CL units = * is outside its bound (1 to 12 units)}

test size-4.2 {a cell too narrow for the MIM stops} -body {
    failure {::mulcas::column_amp::size::mim_size [::mulcas::kit::context tt nom] 1e-12 4.0}
} -match glob -result {CL width = * is outside its bound*}

test size-4.3 {the unit length gives the unit resistance asked for} -body {
    set context [::mulcas::kit::context tt nom]
    set length [::mulcas::column_amp::size::unit_length $context 20e3]
    near [dict get [::mulcas::kit::resistor $context 0.69 $length 27.0] total] 20e3 0.001
} -result 1

test size-4.4 {M1 folds into the fingers that fit, and a column too narrow fails} -body {
    list [::mulcas::column_amp::size::fold 229.5 1.0 20.0] [::mulcas::column_amp::size::fold 125.51 4.0 20.0] \
         [failure {::mulcas::column_amp::size::fold 100.0 4.0 9.0}]
} -result {{width 229.52 length 1.0 fingers 8 finger 28.69} {width 125.52 length 4.0 fingers 2 finger 62.76} {M1 at L = 4.0 um with its rings does not fit 9.0 um}}

test size-4.10 {shapes stop at the 1 um length floor even where the characterisation offers shorter} -body {
    set saved $::mulcas::device::lengths
    set ::mulcas::device::lengths [concat 0.5 $saved]
    set lengths [lmap shape [::mulcas::column_amp::size::shapes [::mulcas::column_amp::size::fold 60.0 2.0 20.0] 20.0] {dict get $shape length}]
    set ::mulcas::device::lengths $saved
    list [lsort -unique -real $lengths] [expr {0.5 in $lengths}]
} -result {{1.0 1.5 2.0} 0}

test size-4.5 {shapes raise W/L: the base, shorter lengths at its width, then wider at 1 um} -body {
    set shapes [::mulcas::column_amp::size::shapes [::mulcas::column_amp::size::fold 125.5 4.0 20.0] 20.0]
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
         [expr {[dict get [lindex $shapes end] width] <= [::mulcas::column_amp::size::rule width_max]}]
} -result {1 {4.0 3.5 3.0 2.5 2.0 1.5 1.0 1.0} 1 1}

test size-4.11 {the slowest point sets RD at tt, whichever point comes first, and a point without C_out fails} -body {
    set nominal [::mulcas::kit::context tt nom]
    set design [dict create rd_units 23 rs_units 2 unit_length 44.28]
    set unit [dict get [::mulcas::kit::resistor $nominal 0.69 44.28 27.0] total]
    set forward {a {unit 21e3 load 1e-12} b {unit 25e3 load 1e-12}}
    set backward {b {unit 25e3 load 1e-12} a {unit 21e3 load 1e-12}}
    set cout {a 0.3e-12 b 0.3e-12}
    set results {}
    foreach values [list $forward $backward] {
        set found [::mulcas::column_amp::size::settling_rd $design $values $cout 0.78e-6 $nominal]
        lappend results [dict get $found slowest] [near [dict get $found capacitance] 1.3e-12 1e-9] \
            [near [dict get $found rd_nominal] [expr {0.78e-6 * $unit / (25e3 * 1.3e-12)}] 1e-9]
    }
    lappend results [failure {::mulcas::column_amp::size::settling_rd $design [dict set forward c {unit 1e3 load 1e-12}] \
        $cout 0.78e-6 $nominal}]
} -match glob -result {b 1 1 b 1 1 {*"c"*}}

test size-4.12 {RD units one over a row's room stop on the per-row bound, on the room they size} -body {
    set nominal [::mulcas::kit::context tt nom]
    set unit [dict get [::mulcas::kit::resistor $nominal 0.69 44.28 27.0] total]
    set design [dict create rd_units 23 rs_units 2 rows 1 per_row 12 unit_length 20.0]
    set sized [::mulcas::column_amp::size::resistors $design [expr {23 * $unit}] $nominal 12]
    list [dict get $sized design] [near [dict get $sized unit_ohms] $unit 1e-3] \
         [failure {::mulcas::column_amp::size::resistors $design [expr {23 * $unit}] $nominal 11}]
} -result {{rd_units 23 rs_units 2 rows 2 per_row 12 unit_length 44.28} 1 {RD units per row = 12 units is outside its bound (1 to 11 units)}}

test size-6.1 {an input capacitance just past the cap stops the sizing, one just inside passes} -body {
    set row [dict create gain 8.0 noise 40e-6 current 3e-6 settle 3.5e-6 inl 1.5 cin 0.999e-12]
    set path [file join $top signoff column_amp.limits.toml]
    set limits [dict get [::mulcas::column_amp::size::targets $path [::mulcas::corners::rows $path]] row_limits]
    list [::mulcas::column_amp::size::misses [dict create tt_27 $row] $limits] \
         [lmap miss [::mulcas::column_amp::size::misses [dict create tt_27 $row ff_m40 [dict replace $row cin 1.001e-12]] $limits] {
             ::mulcas::column_amp::size::describe $miss
         }]
} -result {{} {{row input_capacitance: predicted 1.001 pF at ff_m40 is over its maximum of 1 pF (1 of 2 points outside)}}}

test size-6.5 {M1 leaving saturation and OUT reaching the supply are named at each point, just past each limit} -body {
    set supply [dict create vdd 3.3]
    set inside [dict create vds 0.4001 saturation 0.1 top 3.1999]
    set past [dict create vds 0.3999 saturation 0.1 top 3.2001]
    list [::mulcas::column_amp::size::operating $supply [dict create tt_27 $inside]] \
         [::mulcas::column_amp::size::operating $supply [dict create tt_27 $inside ss_m40 $past]]
} -result {{} {{ss_m40: M1 leaves saturation at reset (VDS 0.400 V)} {ss_m40: OUT reaches 3.200 V at the end of the input range}}}

# The linearity step on this machine's characterisation, at three points
set device_file [file join $top build column_amp device.tcl]
set spec [::mulcas::spec::read [file join $cases column_amp.spec]]
set limits [file join $top signoff column_amp.limits.toml]
set points [::mulcas::corners::read $limits]
set aims [::mulcas::column_amp::size::targets $limits [::mulcas::corners::rows $limits]]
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
    set values [::mulcas::column_amp::size::corner_values $few 44.28 {width 17.6 length 28.02 units 1}]
    dict get [::mulcas::column_amp::size::extreme [::mulcas::column_amp::size::evaluate $spec $device $base $values $wiring] inl] value
}
proc step {targets} {
    global spec base wiring few device_file
    set device [::mulcas::cli::load $device_file "characterise specs/column_amp.spec"]
    set values [::mulcas::column_amp::size::corner_values $few 44.28 {width 17.6 length 28.02 units 1}]
    set linearity [::mulcas::column_amp::size::linearity_step $spec $device $base $values $wiring $targets 20.0]
    list [dict get $linearity design] [dict get [::mulcas::column_amp::size::extreme [dict get $linearity table] inl] value]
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

test size-5.5 {INL out of reach under the input capacitance cap returns the best design and names the cap} -body {
    set worst [base_inl]
    global spec base wiring few device_file
    set device [::mulcas::cli::load $device_file "characterise specs/column_amp.spec"]
    set values [::mulcas::column_amp::size::corner_values $few 44.28 {width 17.6 length 28.02 units 1}]
    set linearity [::mulcas::column_amp::size::linearity_step $spec $device $base $values $wiring \
        [dict replace $aims inl [expr {$worst * 0.5}] noise 1e-9] 20.0]
    list [expr {[dict get [::mulcas::column_amp::size::extreme [dict get $linearity table] inl] value] < $worst}] \
         [dict get $linearity unmet]
} -match glob -result {1 {INL cannot reach * with the input capacitance of M1 under its 1 pF cap: best *}}

# Wiring from IN to OUT that puts the base design's worst input capacitance at a chosen value
proc coupling_for {target} {
    global spec base wiring few device_file
    set device [::mulcas::cli::load $device_file "characterise specs/column_amp.spec"]
    set values [::mulcas::column_amp::size::corner_values $few 44.28 {width 17.6 length 28.02 units 1}]
    set low 0.0
    set high 1e-12
    for {set count 0} {$count < 40} {incr count} {
        set middle [expr {($low + $high) / 2.0}]
        set table [::mulcas::column_amp::size::evaluate $spec $device $base $values [dict replace $wiring in $middle]]
        if {[dict get [::mulcas::column_amp::size::extreme $table cin] value] > $target} {
            set high $middle
        } else {
            set low $middle
        }
    }
    return $high
}

test size-5.6 {a ratio just over the input capacitance cap gives way to the next lower ratio at the same shape} -body {
    global spec base wiring few device_file
    set device [::mulcas::cli::load $device_file "characterise specs/column_amp.spec"]
    set values [::mulcas::column_amp::size::corner_values $few 44.28 {width 17.6 length 28.02 units 1}]
    set worst [base_inl]
    set coupled [dict replace $wiring in [coupling_for 1.001e-12]]
    set lower [dict merge $base {rd_units 22 per_row 11}]
    set cin_base [dict get [::mulcas::column_amp::size::extreme [::mulcas::column_amp::size::evaluate $spec $device $base $values $coupled] cin] value]
    set lower_table [::mulcas::column_amp::size::evaluate $spec $device $lower $values $coupled]
    set cin_lower [dict get [::mulcas::column_amp::size::extreme $lower_table cin] value]
    set gain_lower [dict get [::mulcas::column_amp::size::extreme $lower_table gain least] value]
    puts "  input capacitance at RD/RS = 11.5 is [format %.4f [expr {$cin_base * 1e12}]] pF, at 11 [format %.4f [expr {$cin_lower * 1e12}]] pF"

    # Room in the gain lets the ratio fall, a gain floor just above the lower ratio's does not
    set free [dict replace $aims inl [expr {$worst * 0.95}] noise 1.0 gain_low 0.0]
    set floored [dict replace $free gain_low [expr {$gain_lower * 1.001}]]
    set moved [dict get [::mulcas::column_amp::size::linearity_step $spec $device $base $values $coupled $free 20.0] design]
    set held [dict get [::mulcas::column_amp::size::linearity_step $spec $device $base $values $coupled $floored 20.0] design]
    list [expr {$cin_base > 1e-12}] [expr {$cin_lower <= 1e-12}] \
         [dict get $moved rd_units] [dict get $moved width] [dict get $moved length] \
         [expr {[dict get $held length] < 4.0 || [dict get $held rd_units] == 23}]
} -result {1 1 22 125.52 4.0 1}

# Verdict of the linearity step on one point near the aims
proc verdict {lowered args} {
    global aims
    set targets [dict replace $aims inl 1.8 gain_low 7.15 noise 40.5e-6]
    set inside [dict create cin 0.9e-12 inl 1.5 gain 8.0 noise 40e-6]
    set table [dict create tt_27 [dict merge $inside [dict create {*}$args]]]
    set finding [::mulcas::column_amp::size::examine $table $targets $lowered]
    list [dict get $finding verdict] [dict get $finding gain_short]
}

test size-5.7 {a candidate just past each limit of the linearity step gets its verdict, just inside passes} -body {
    list [verdict 0 cin 1.0e-12] [verdict 0 cin 1.001e-12] [verdict 1 cin 1.001e-12 gain 7.1499] \
         [verdict 1 gain 7.15] [verdict 1 gain 7.1499] [verdict 0 gain 7.0 noise 50e-6] \
         [verdict 1 noise 40.4999e-6] [verdict 1 noise 40.5e-6] \
         [verdict 0 inl 1.8] [verdict 0 inl 1.8001]
} -result {{met 0} {capped 0} {capped 1} {met 0} {low_gain 1} {met 0} {met 0} {noisy 0} {met 0} {over 0}}

test size-5.8 {the linearity step takes the worst figures whichever point comes first, and a table without one fails} -body {
    global aims
    set low [dict create cin 0.8e-12 inl 1.2 gain 7.6 noise 38e-6]
    set high [dict create cin 0.95e-12 inl 1.7 gain 8.2 noise 41e-6]
    set results {}
    foreach table [list [dict create ss_85 $low ff_m40 $high] [dict create ff_m40 $high ss_85 $low]] {
        set finding [::mulcas::column_amp::size::examine $table $aims 0]
        lappend results [lmap key {cin inl gain noise} {dict get $finding $key point}]
    }
    lappend results [failure {::mulcas::column_amp::size::examine [dict create tt_27 [dict remove $low noise]] $aims 0}]
} -result {{ff_m40 ff_m40 ss_85 ff_m40} {ff_m40 ff_m40 ss_85 ff_m40} {tt_27 has no figure 'noise'}}

test size-5.9 {each finding of the linearity step reads as the round prints it, an unknown one fails} -body {
    set targets [dict create inl 1.8 gain_low 7.15 noise 40.5e-6]
    set label "M1 125.52/4.00 um, RD/RS = 11.00"
    set findings [list \
        [dict create verdict within inl {point ss_rc_low_m40 value 1.57}] \
        [dict create verdict above inl {point ss_rc_low_m40 value 1.9}] \
        [dict create verdict unplaced rd_units 25 message "unit counts do not fill the rows"] \
        [dict create verdict capped label $label cin {point ff_rc_high_m40 value 1.012e-12}] \
        [dict create verdict low_gain label $label gain {point ss_rc_low_85 value 7.1}] \
        [dict create verdict noisy label $label noise {point ss_rc_low_85 value 42.38e-6}] \
        [dict create verdict met label $label inl {point ss_rc_low_m40 value 1.79} cin {point ff_rc_high_m40 value 0.963e-12}] \
        [dict create verdict best label $label inl {point ss_rc_low_m40 value 2.82}]]
    set lines [lmap finding $findings {::mulcas::column_amp::size::linearity_line $finding $targets}]
    lappend lines [failure {::mulcas::column_amp::size::linearity_line {verdict widened} $targets}] \
        [failure {::mulcas::column_amp::size::linearity_line {verdict noisy label x} $targets}] \
        [failure {::mulcas::column_amp::size::linearity_line {verdict capped cin {point a value 1e-12}} $targets}]
    join $lines \n
} -match glob -result {INL 1.57% at ss_rc_low_m40, within 1.80%
INL 1.90% at ss_rc_low_m40 is above 1.80%: lower RD/RS, then raise W/L
RD = 25 units: unit counts do not fill the rows
M1 125.52/4.00 um, RD/RS = 11.00: input capacitance 1.012 pF at ff_rc_high_m40 is above the 1 pF cap
M1 125.52/4.00 um, RD/RS = 11.00: gain 7.100 at ss_rc_low_85 is under 7.150
M1 125.52/4.00 um, RD/RS = 11.00: noise 42.38 uV at ss_rc_low_85 is not under 40.50 uV
M1 125.52/4.00 um, RD/RS = 11.00: INL 1.79% at ss_rc_low_m40, input capacitance 0.963 pF
best: M1 125.52/4.00 um, RD/RS = 11.00, INL 2.82% at ss_rc_low_m40
no words for the linearity finding 'widened'
*key "noise" not known*
*key "label" not known*}

test size-5.10 {a model error in the linearity step stops it with the findings made before it} -body {
    global spec base wiring few device_file
    set device [::mulcas::cli::load $device_file "characterise specs/column_amp.spec"]
    set values [::mulcas::column_amp::size::corner_values $few 44.28 {width 17.6 length 28.02 units 1}]
    set worst [base_inl]

    # Raise the threshold of the 3.5 um fits out of the supply, so the first shorter shape has no reset point
    foreach name [dict keys $device] {
        dict set device $name fits 3.5 vt0 10.0
    }
    set status [catch {::mulcas::column_amp::size::linearity_step $spec $device $base $values $wiring \
        [dict replace $aims inl [expr {$worst * 0.95}]] 20.0} message options]
    set findings [dict get $options -findings]
    puts "  stopped: $message, after [llength $findings] findings"
    list $status [dict get $options -errorcode] [lmap finding $findings {dict get $finding verdict}] \
         [string match {M1 */4.00 um, *} [dict get [lindex $findings end] label]]
} -result {1 {MULCAS MODEL} {above noisy} 1}

test size-6.2 {a budget just above the current row stops naming both, one on the row passes} -body {
    set limits [file join $top signoff column_amp.limits.toml]
    set rows [::mulcas::corners::rows $limits]
    set over [::mulcas::spec::read [scratch over.spec [variant current_budget "current_budget 8.01u"]]]
    set on [::mulcas::spec::read [scratch on.spec [variant current_budget "current_budget 8u"]]]
    list [failure {::mulcas::column_amp::size::conflicts $over $limits $rows}] [failure {::mulcas::column_amp::size::conflicts $on $limits $rows}]
} -match glob -result {{current_budget 8.01u is above the current row of *column_amp.limits.toml (max 8 uA)} {no error}}

test size-6.3 {T_cds / n_tau just beyond the settling row stops naming both, just inside passes} -body {
    # 4 us of settling at ln 100 x 90% of T_cds / 4.6 is T_cds = 4.4394 us
    set limits [file join $top signoff column_amp.limits.toml]
    set rows [::mulcas::corners::rows $limits]
    set beyond [::mulcas::spec::read [scratch beyond.spec [variant tcds "tcds 4.45u"]]]
    set inside [::mulcas::spec::read [scratch inside.spec [variant tcds "tcds 4.43u"]]]
    list [failure {::mulcas::column_amp::size::conflicts $beyond $limits $rows}] [failure {::mulcas::column_amp::size::conflicts $inside $limits $rows}]
} -match glob -result {{tcds 4.45u and n_tau 4.6 size for 4.010 us of 1% settling * beyond the settling row of *column_amp.limits.toml (max 4 us)} {no error}}

test size-6.4 {a target gain just outside the gain row stops, on its edge passes} -body {
    set limits [file join $top signoff column_amp.limits.toml]
    set rows [::mulcas::corners::rows $limits]
    set outside [::mulcas::spec::read [scratch outside.spec [variant gain "gain 9.51"]]]
    set edge [::mulcas::spec::read [scratch edge.spec [variant gain "gain 9.5"]]]
    list [failure {::mulcas::column_amp::size::conflicts $outside $limits $rows}] [failure {::mulcas::column_amp::size::conflicts $edge $limits $rows}]
} -match glob -result {{gain 9.51 is outside the gain row of *column_amp.limits.toml (6.5 to 9.5 V/V)} {no error}}

# Whole sizing on this machine's characterisation
test size-7.1 {the sizing settles with INL and input capacitance inside their aims} -body {
    set device [::mulcas::cli::load $device_file "characterise specs/column_amp.spec"]
    set sizes [::mulcas::column_amp::size::run $spec $points $device $aims]
    set needed [dict get [::mulcas::column_amp::size::extreme [dict get $sizes points] current] value]
    list [dict get $sizes rows] [expr {[dict get $sizes rd_units] >= 20}] \
         [string match *rc_high* [dict get $sizes slowest]] \
         [expr {[dict get $sizes linearity worst] <= [dict get $aims inl]}] \
         [expr {[dict get $sizes input_capacitance worst] <= 1e-12}] [dict get $sizes cell_width] \
         [dict get $sizes cl units]
} -result {2 1 1 1 1 20.0 1}

test size-7.4 {a budget just under the current the reset loop needs stops, naming the budget, the point and the cause} -body {
    set device [::mulcas::cli::load $device_file "characterise specs/column_amp.spec"]
    set budget [expr {$needed * 0.999}]
    failure {::mulcas::column_amp::size::run [dict replace $spec current_budget $budget text \
        [dict replace [dict get $spec text] current_budget [format %.6gu [expr {$budget * 1e6}]]]] $points $device $aims}
} -match glob -result "current_budget * is below the [format %.4g $needed] A that the reset loop needs at *.\nSettling caps RD at tau_max / (CL + C_out) = *\nand the loop then fixes the current at (VDD - V_sf - V_GS) / (RD + RS).\nThe smallest budget that sizes is the largest of these currents over all points: current_budget [format %g [expr {ceil($needed * 1e8) / 100.0}]]u."

test size-7.5 {a budget just over the current the reset loop needs sizes} -body {
    set device [::mulcas::cli::load $device_file "characterise specs/column_amp.spec"]
    set sizes [::mulcas::column_amp::size::run [dict replace $spec current_budget [expr {$needed * 1.001}]] $points $device $aims]
    dict get $sizes rd_units
} -result 23

test size-7.6 {a model error in the linearity step stops the sizing after the round prints what the step tried} -body {
    set device [::mulcas::cli::load $device_file "characterise specs/column_amp.spec"]
    foreach name [dict keys $device] {
        dict set device $name fits 3.5 vt0 10.0
    }
    failure {::mulcas::column_amp::size::run $spec $points $device $aims}
} -match glob -output "*\n  INL * is above 1.80%: lower RD/RS, then raise W/L\n  M1 */4.00 um, RD/RS = *: noise * uV at * is not under 40.50 uV\n" \
  -result {the reset loop has no solution below VDD / (RD + RS)}

test size-7.2 {a gain the column cannot hold stops on its bound} -body {
    set device [::mulcas::cli::load $device_file "characterise specs/column_amp.spec"]
    failure {::mulcas::column_amp::size::run [dict replace $spec gain 20.0] $points $device $aims}
} -match glob -result {the array of the cell: RD units per row = * is outside its bound (1 to 12 units)
row rd_per_row: the largest target gain whose RD units fit the rows of the cell is gain *}

test size-7.3 {a column too narrow for M1 stops} -body {
    set device [::mulcas::cli::load $device_file "characterise specs/column_amp.spec"]
    failure {::mulcas::column_amp::size::run [dict replace $spec cell_width 9e-6] $points $device $aims}
} -match glob -result {*outside its bound*}
# Rows that the predictions must hold
set row_limits [dict create gain_min 6.5 gain_max 9.5 noise_max 45 current_max 8 settling_max 4 inl_max 2 \
    input_capacitance_max 1.0]
set inside [dict create gain 8.0 noise 40e-6 current 4e-6 settle 3.5e-6 inl 1.5 cin 0.9e-12]

# Names of the rows a table misses, with the side and the point of each
proc missed {table} {
    global row_limits
    lmap miss [::mulcas::column_amp::size::misses $table $row_limits] {
        list [dict get $miss row] [dict get $miss side] [dict get $miss point]
    }
}

test size-8.1 {each predicted row just inside its limit holds, and just past it is missed} -body {
    global inside
    set results {}
    foreach {key in out} {
        gain 6.5001 6.4999   gain 9.4999 9.5001   noise 44.999e-6 45.001e-6   current 7.999e-6 8.001e-6
        settle 3.999e-6 4.001e-6   inl 1.999 2.001   cin 0.9999e-12 1.0001e-12
    } {
        lappend results [missed [dict create tt_27 $inside ss_85 [dict replace $inside $key $in]]] \
            [missed [dict create tt_27 $inside ss_85 [dict replace $inside $key $out]]]
    }
    set results
} -result {{} {{gain min ss_85}} {} {{gain max ss_85}} {} {{noise max ss_85}} {} {{current max ss_85}} {} {{settling max ss_85}} {} {{inl max ss_85}} {} {{input_capacitance max ss_85}}}

test size-8.2 {two rows missed at different points are both named, whichever point comes first} -body {
    global inside
    set noisy [dict replace $inside noise 46e-6]
    set bent [dict replace $inside inl 2.2]
    set worse [dict replace $inside inl 2.4 noise 45.5e-6]
    list [missed [dict create ss_85 $noisy ss_m40 $bent tt_27 $worse]] \
         [missed [dict create tt_27 $worse ss_m40 $bent ss_85 $noisy]]
} -result {{{noise max ss_85} {inl max tt_27}} {{noise max ss_85} {inl max tt_27}}}

test size-8.3 {a missed row reads with its point, figure, limit and count} -body {
    global inside row_limits
    set table [dict create tt_27 [dict replace $inside gain 6.4] ss_85 [dict replace $inside gain 6.291]]
    ::mulcas::column_amp::size::describe [lindex [::mulcas::column_amp::size::misses $table $row_limits] 0]
} -result {row gain: predicted 6.291 V/V at ss_85 is under its minimum of 6.5 V/V (2 of 2 points outside)}

test size-8.4 {a table without a figure fails} -body {
    global inside row_limits
    failure {::mulcas::column_amp::size::misses [dict create tt_27 [dict remove $inside settle]] $row_limits}
} -result {tt_27 has no figure 'settle'}

# One design of a cycle, with every figure that the checks read
proc cycle_round {round noise} {
    global inside
    set design [dict create rd_units 23 rs_units 2 rows 2 per_row 12 unit_length 44.28 width 229.52 length 1.0 \
        fingers 8 finger 28.69]
    set figures [dict merge $inside [dict create noise $noise rd 492e3 load 1e-12 cout 0.2e-12 vds 1.5 \
        saturation 0.1 top 2.5 vsf 0.9 vin 0.8 vout 1.7 gm 30e-6 rs 43e3 span 0.5]]
    return [dict create design $design table [dict create tt_27 $figures] slowest tt_27 unmet "" round $round]
}

test size-8.5 {of a cycle of two designs the one that holds every row is kept, in either order} -body {
    global aims
    set setup [dict create spec [dict create vdd 3.3 current_budget 8e-6 text {current_budget 8u}] \
        targets $aims tau_target 0.78e-6 mim {width 17.6 length 28.02 units 1} cell_width 20.0 \
        nominal [::mulcas::kit::context tt nom] typical tt_27]
    set holds [cycle_round 5 40e-6]
    set noisy [cycle_round 6 47e-6]
    list [dict get [::mulcas::column_amp::size::choose $setup [list $noisy $holds]] kept] \
         [dict get [::mulcas::column_amp::size::choose $setup [list $holds $noisy]] kept]
} -result {5 5}

test size-8.6 {a cycle in which no design holds every row names both designs} -body {
    global aims
    set setup [dict create spec [dict create vdd 3.3 current_budget 8e-6 text {current_budget 8u}] \
        targets $aims tau_target 0.78e-6 mim {width 17.6 length 28.02 units 1} cell_width 20.0 \
        nominal [::mulcas::kit::context tt nom] typical tt_27]
    set outcome [::mulcas::column_amp::size::choose $setup [list [cycle_round 5 46e-6] [cycle_round 6 47e-6]]]
    join [dict get $outcome causes] \n
} -result {the rounds cycle between 2 designs, and none holds every row
RD 23 / RS 2 units of 44.28 um, M1 229.52/1.00 um (round 5):
  row noise: predicted 46 uV at tt_27 is over its maximum of 45 uV (1 of 1 points outside)
RD 23 / RS 2 units of 44.28 um, M1 229.52/1.00 um (round 6):
  row noise: predicted 47 uV at tt_27 is over its maximum of 45 uV (1 of 1 points outside)}

test size-9.1 {a target gain whose low corner misses the gain row stops, naming the row and the gain that holds it} -body {
    set device [::mulcas::cli::load $device_file "characterise specs/column_amp.spec"]
    set message [failure {::mulcas::column_amp::size::run [dict replace $spec gain 6.6] $points $device $aims}]
    puts $message
    list [regexp {^row gain: predicted 6\.\d+ V/V at ss_rc_low_85 is under its minimum of 6\.5 V/V} $message] \
         [regexp {row gain: the smallest target gain whose low corner stays inside the gain row is gain 6\.\d+} $message]
} -result {1 1}

test size-9.2 {a load whose noise misses its row stops on a cycle or a design, naming the noise and the load that holds it} -body {
    set device [::mulcas::cli::load $device_file "characterise specs/column_amp.spec"]
    set message [failure {::mulcas::column_amp::size::run [dict replace $spec cload 500e-15] $points $device $aims}]
    puts $message
    list [regexp {row noise: predicted [0-9.]+ uV at \S+ is over its maximum of 45 uV} $message] \
         [regexp {row noise: the smallest load whose noise meets its row is cload \d+f} $message]
} -result {1 1}

test size-9.3 {a budget under the loop's current and an INL out of reach are named together} -body {
    set device [::mulcas::cli::load $device_file "characterise specs/column_amp.spec"]
    set message [failure {::mulcas::column_amp::size::run [dict replace $spec input_range 120e-3 current_budget 3e-6 \
        text [dict replace [dict get $spec text] current_budget 3u]] $points $device $aims}]
    puts $message
    list [regexp {row inl: predicted} $message] [regexp {INL cannot reach} $message] \
         [regexp {current_budget 3u \(3e-06 A\) is below the} $message] \
         [regexp {row inl: the largest input range whose INL meets its row is input_range \d+m} $message]
} -result {1 1 1 1}

cleanupTests
