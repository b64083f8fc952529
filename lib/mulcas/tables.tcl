# Device tables

namespace eval ::mulcas::tables {
    variable nfet sky130_fd_pr__nfet_g5v0d10v5
    variable pfet sky130_fd_pr__pfet_g5v0d10v5

    # Keys of each part of a plan
    variable plan_keys {
        follower {widths lengths currents}
        sink     {width length currents drains}
        pfet     {lengths}
        reset    {width length copies currents}
        pnp      {device count currents}
        resistor {device length}
    }

    # Follower figures, in the order of each width's columns in its file
    variable follower_keys {vs gm gmb gds cgs cgd cgg capbs capbd}
    variable follower_parameters {gm gmbs gds cgs cgd cgg capbs capbd}

    # Drain drop of the reset pfet, in V
    variable reset_drop 1e-3

    # Slack at the table ends, relative to the range, for values that come from a division
    variable slack 1e-9
}

# A number in the form the decks take
proc ::mulcas::tables::number {value} {
    return [format %.9g $value]
}

# Fail with the tables' error code
proc ::mulcas::tables::fail {message} {
    return -code error -level 2 -errorcode {MULCAS TABLES} $message
}

# Check a plan before any deck is written
proc ::mulcas::tables::check_plan {plan} {
    variable plan_keys
    dict for {part keys} $plan_keys {
        if {[catch {dict exists $plan $part} found] || !$found} {
            fail "the plan has no $part part"
        }
        foreach key $keys {
            if {[catch {dict exists [dict get $plan $part] $key} found] || !$found} {
                fail "the plan's $part part has no $key"
            }
        }
    }

    # Check the lists and the single values
    foreach {part key least} {follower widths 2 follower lengths 1 pfet lengths 1 sink drains 1} {
        set values [dict get $plan $part $key]
        if {[llength $values] < $least} {
            fail "the plan's $part $key holds fewer than $least values"
        }
        set previous ""
        foreach value $values {
            if {![string is double -strict $value] || $value <= 0} {
                fail "the plan's $part $key holds '$value', not a positive number"
            }
            if {$key in {widths drains} && $previous ne "" && $value <= $previous} {
                fail "the plan's $part $key must rise"
            }
            set previous $value
        }
        if {[llength [lsort -real -unique $values]] != [llength $values]} {
            fail "the plan's $part $key holds a value twice"
        }
    }
    foreach {part key} {sink width sink length reset width reset length reset copies pnp count resistor length} {
        set value [dict get $plan $part $key]
        if {![string is double -strict $value] || $value <= 0} {
            fail "the plan's $part $key is '$value', not a positive number"
        }
    }
    if {[dict exists $plan pfet width]} {
        set value [dict get $plan pfet width]
        if {![string is double -strict $value] || $value <= 0} {
            fail "the plan's pfet width is '$value', not a positive number"
        }
    }
    foreach part {follower sink reset pnp} {
        set range [dict get $plan $part currents]
        lassign $range from to step
        if {[llength $range] != 3 || ![string is double -strict $from] || ![string is double -strict $to]
            || ![string is double -strict $step] || $from <= 0 || $to <= $from || $step <= 0 || $step > $to - $from} {
            fail "the plan's $part currents are '$range', not a rising from, to and step in A"
        }
    }
}

# Width of the pfet fits, in um
proc ::mulcas::tables::pfet_width {plan} {
    if {[dict exists $plan pfet width]} {
        return [dict get $plan pfet width]
    }
    return $::mulcas::device::reference_width
}

# Sweep line of one control source
proc ::mulcas::tables::sweep {source currents} {
    lassign $currents from to step
    return "dc $source [number $from] [number $to] [number $step]"
}

# Deck of one point, every device in it
proc ::mulcas::tables::deck {point vdd plan} {
    variable nfet
    variable pfet
    variable follower_parameters
    variable reset_drop
    check_plan $plan
    if {![string is double -strict $vdd] || $vdd <= 0} {
        fail "the supply voltage is '$vdd', not a positive number"
    }
    set lines [list "* follower, sink, pfet, reset pair, pnp and resistor tables at [dict get $point point]"]
    lappend lines [::mulcas::ngspice::header $point [dict get $point temp]]
    lappend lines "Vdd vdd 0 [number $vdd]"
    set saves {}
    set control {}

    # Source followers on one swept sink current
    set follower [dict get $plan follower]
    set widths [dict get $follower widths]
    lappend lines "Vfollower cf 0 [number [lindex [dict get $follower currents] 0]]"
    lappend control [sweep Vfollower [dict get $follower currents]]
    set index 0
    set file 0
    foreach length [dict get $follower lengths] {
        incr file
        set vectors {}
        foreach width $widths {
            incr index
            lappend lines "XF$index vdd vdd f$index 0 $nfet w=[number $width] l=[number $length]"
            lappend lines "GF$index f$index 0 cf 0 1"
            lappend vectors "v(f$index)"
            foreach parameter $follower_parameters {
                lappend vectors "@m.xf$index.m$nfet\[$parameter\]"
            }
        }
        lappend saves [lsearch -all -inline -glob $vectors @*]
        lappend control "wrdata follower_$file.txt [join $vectors]"
    }

    # Long sink, a diode and a copy at each drain voltage
    set sink [dict get $plan sink]
    set size "w=[number [dict get $sink width]] l=[number [dict get $sink length]]"
    lappend lines "Vsink cs 0 [number [lindex [dict get $sink currents] 0]]"
    lappend lines "GS vdd sg cs 0 1"
    lappend lines "XS sg sg 0 0 $nfet $size"
    set vectors {v(sg)}
    set index 0
    foreach drain [dict get $sink drains] {
        incr index
        lappend lines "XK$index k$index sg 0 0 $nfet $size"
        lappend lines "VK$index k$index 0 [number $drain]"
        lappend vectors "i(VK$index)" "@m.xk$index.m$nfet\[gds\]" "@m.xk$index.m$nfet\[capbd\]"
    }
    lappend saves [lsearch -all -inline -glob $vectors @*]
    lappend control [sweep Vsink [dict get $sink currents]] "wrdata sink.txt [join $vectors]"

    # Pfet fits, source and n-well at VDD, gate swept down from VDD
    set width [pfet_width $plan]
    lappend lines "Vgate vdd pg 0"
    set currents {}
    set small {}
    set index 0
    foreach length [dict get $plan pfet lengths] {
        incr index
        lappend lines "XP$index p$index pg vdd vdd $pfet w=[number $width] l=[number $length]"
        lappend lines "VP$index vdd p$index [number [expr {$vdd / 2.0}]]"
        lappend currents "i(VP$index)"
        lappend small "@m.xp$index.m$pfet\[gm\]" "@m.xp$index.m$pfet\[gds\]"
    }
    lappend saves $small
    lappend control "dc Vgate 0 [number [expr {min(2.5, $vdd)}]] 0.005" \
        "wrdata pfet.txt [join $currents]" "wrdata pfet_small.txt [join $small]"

    # Reset pair, the diode carrying the reference and the reset pfet 1 mV below VDD
    set reset [dict get $plan reset]
    set size "w=[number [dict get $reset width]] l=[number [dict get $reset length]]"
    lappend lines "Vreset cr 0 [number [lindex [dict get $reset currents] 0]]"
    lappend lines "GR pr 0 cr 0 1"
    lappend lines "XMD pr pr vdd vdd $pfet $size m=[number [dict get $reset copies]]"
    lappend lines "XMR rr pr vdd vdd $pfet $size"
    lappend lines "VR vdd rr [number $reset_drop]"
    lappend control [sweep Vreset [dict get $reset currents]] "wrdata reset.txt v(pr) i(VR)"

    # Diode-connected pnps, one emitter and N, on one emitter current
    set pnp [dict get $plan pnp]
    set device [dict get $pnp device]
    lappend lines "Vpnp cq 0 [number [lindex [dict get $pnp currents] 0]]"
    lappend lines "XQ1 0 0 e1 $device"
    lappend lines "GQ1 0 e1 cq 0 1"
    lappend lines "XQN 0 0 en $device m=[number [dict get $pnp count]]"
    lappend lines "GQN 0 en cq 0 1"
    lappend control [sweep Vpnp [dict get $pnp currents]] "wrdata pnp.txt v(e1) v(en)"

    # One resistor unit across the supply voltage, on its own source
    set resistor [dict get $plan resistor]
    lappend lines "Vresistor rt 0 [number $vdd]"
    lappend lines "XRES rt 0 0 [dict get $resistor device] l=[number [dict get $resistor length]]"
    lappend control "dc Vresistor [number $vdd] [number $vdd] 1" "wrdata resistor.txt i(Vresistor)"

    # Save the inner devices' figures, which ngspice drops by default. Keep "all" on the
    # first save line, because a save list drops every vector it does not name.
    lappend lines ".control" "set wr_singlescale"
    set first 1
    foreach group $saves {
        lappend lines "save [expr {$first ? "all " : ""}][join $group]"
        set first 0
    }
    lappend lines {*}$control
    lappend lines "echo MULCAS_END" ".endc" ".end"
    return "[join $lines \n]\n"
}

# Rows of one output file, each with the given number of columns
proc ::mulcas::tables::rows {path columns {least 2}} {
    set rows [::mulcas::ngspice::table $path]
    set number 0
    foreach row $rows {
        incr number
        if {[llength $row] != $columns} {
            fail "$path: row $number has [llength $row] columns, expected $columns"
        }
    }
    if {[llength $rows] < $least} {
        fail "$path: [llength $rows] rows, expected at least $least"
    }
    return $rows
}

# First column of a set of rows
proc ::mulcas::tables::scale {rows} {
    return [lmap row $rows {lindex $row 0}]
}

# Check that a file swept the same values as the first one
proc ::mulcas::tables::same_sweep {path rows reference} {
    set values [scale $rows]
    if {[llength $values] != [llength $reference]} {
        fail "$path: [llength $values] rows, the sweep has [llength $reference]"
    }
    foreach value $values expected $reference {
        if {abs($value - $expected) > 1e-6 * abs($expected)} {
            fail "$path: swept $value where the sweep has $expected"
        }
    }
}

# Check that a sweep rises and stays positive
proc ::mulcas::tables::rising {path values} {
    set previous 0.0
    foreach value $values {
        if {$value <= $previous} {
            fail "$path: the swept current does not rise from above zero at $value"
        }
        set previous $value
    }
}

# Read the follower files of one run
proc ::mulcas::tables::read_follower {run plan} {
    variable follower_keys
    set follower [dict get $plan follower]
    set widths [dict get $follower widths]
    set count [llength $follower_keys]
    set values {}
    set currents {}
    set file 0
    foreach length [dict get $follower lengths] {
        incr file
        set path [file join $run follower_$file.txt]
        set rows [rows $path [expr {1 + $count * [llength $widths]}]]
        if {$file == 1} {
            set currents [scale $rows]
            rising $path $currents
        } else {
            same_sweep $path $rows $currents
        }

        # Take cgs and cgd as the negatives of ngspice's, because BSIM4 prints them as the
        # negative dQg/dVs and dQg/dVd. Its cgs, cgd and cgg leave out the overlap capacitance
        # (cgg of a 0.5/1 um follower is 0.93 fF, the gate's whole capacitance 1.25 fF).
        set blocks {}
        for {set index 0} {$index < [llength $widths]} {incr index} {
            set block {}
            foreach row $rows {
                set cells [lrange $row [expr {1 + $count * $index}] [expr {$count * ($index + 1)}]]
                lassign $cells vs gm gmb gds cgs cgd cgg capbs capbd
                lappend block [list $vs $gm $gmb $gds [expr {-$cgs}] [expr {-$cgd}] $cgg $capbs $capbd]
            }
            lappend blocks $block
        }
        lappend values $blocks
    }
    return [dict create widths $widths lengths [dict get $follower lengths] currents $currents values $values]
}

# Read the sink file of one run
proc ::mulcas::tables::read_sink {run plan} {
    set drains [dict get $plan sink drains]
    set path [file join $run sink.txt]
    set rows [rows $path [expr {2 + 3 * [llength $drains]}]]
    set currents [scale $rows]
    rising $path $currents
    set gates {}
    set copies {}
    foreach row $rows current $currents {
        lappend gates [lindex $row 1]

        # Copy current flows out of its drain source, so ngspice's branch current is negative
        set entry {}
        foreach {copy conductance capacitance} [lrange $row 2 end] {
            lappend entry [list [expr {-$copy / $current}] $conductance $capacitance]
        }
        lappend copies $entry
    }
    return [dict create currents $currents drains $drains vgs $gates copies $copies]
}

# Read the pfet files of one run and fit each length
proc ::mulcas::tables::read_pfet {name run plan temperature} {
    set lengths [dict get $plan pfet lengths]
    set width [pfet_width $plan]
    set path [file join $run pfet.txt]
    set rows [rows $path [expr {1 + [llength $lengths]}] 5]
    set small_path [file join $run pfet_small.txt]
    set small [rows $small_path [expr {1 + 2 * [llength $lengths]}] 5]
    set gates [scale $rows]
    same_sweep $small_path $small $gates

    # Fit the magnitudes, V_SG against the source current
    set fits [dict create]
    set index 0
    foreach length $lengths {
        incr index
        set currents [lmap row $rows {expr {abs([lindex $row $index])}}]
        set gms [lmap row $small {expr {abs([lindex $row [expr {2 * $index - 1}]])}}]
        set conductances [lmap row $small {expr {abs([lindex $row [expr {2 * $index}]])}}]
        set ratio [expr {double($width) / $length}]
        if {[catch {::mulcas::device::fit_curve $gates $currents $gms $conductances $ratio $temperature} fitted]} {
            fail "$name, pfet L = $length um: $fitted"
        }
        dict set fits $length $fitted
    }
    return $fits
}

# Read the reset file of one run
proc ::mulcas::tables::read_reset {run plan vdd} {
    variable reset_drop
    set path [file join $run reset.txt]
    set rows [rows $path 3]
    set currents [scale $rows]
    rising $path $currents
    set gates {}
    set resistances {}
    foreach row $rows {
        lassign $row current gate branch
        # Reset current flows out of the drain source, so ngspice's branch current is negative
        if {-$branch <= 0} {
            fail "$path: the reset pfet carries no current at $current A"
        }
        lappend gates [expr {$vdd - $gate}]
        lappend resistances [expr {$reset_drop / -$branch}]
    }
    return [dict create copies [dict get $plan reset copies] currents $currents vsg $gates resistance $resistances]
}

# Read the pnp file of one run
proc ::mulcas::tables::read_pnp {run plan} {
    set path [file join $run pnp.txt]
    set rows [rows $path 3]
    set currents [scale $rows]
    rising $path $currents
    return [dict create count [dict get $plan pnp count] currents $currents \
        veb1 [lmap row $rows {lindex $row 1}] vebn [lmap row $rows {lindex $row 2}]]
}

# Read the resistor file of one run
proc ::mulcas::tables::read_resistor {run plan} {
    set path [file join $run resistor.txt]
    lassign [lindex [rows $path 2 1] 0] voltage branch
    if {$voltage <= 0 || -$branch <= 0} {
        fail "$path: no current through the resistor"
    }
    set resistor [dict get $plan resistor]
    return [dict create device [dict get $resistor device] length [dict get $resistor length] \
        resistance [expr {$voltage / -$branch}]]
}

# Every table of one point from its run folder
proc ::mulcas::tables::read_point {point run plan vdd} {
    set name [dict get $point point]
    set temperature [dict get $point temp]
    set entry [dict create temp $temperature process [dict get $point process] rc [dict get $point rc]]
    dict set entry follower [read_follower $run $plan]
    dict set entry sink [read_sink $run $plan]
    dict set entry pfet [read_pfet $name $run $plan $temperature]
    dict set entry reset [read_reset $run $plan $vdd]
    dict set entry pnp [read_pnp $run $plan]
    dict set entry resistor [read_resistor $run $plan]
    return $entry
}

# Kit bin edges inside the follower widths' range that the widths do not hold
proc ::mulcas::tables::skipped_edges {plan} {
    variable nfet
    set widths [dict get $plan follower widths]
    set skipped {}
    foreach edge [::mulcas::kit::width_edges $nfet] {
        if {$edge <= [lindex $widths 0] || $edge >= [lindex $widths end]} {
            continue
        }
        set held 0
        foreach width $widths {
            if {abs($width - $edge) <= 1e-6} {
                set held 1
            }
        }
        if {!$held} {
            lappend skipped $edge
        }
    }
    return $skipped
}

# Simulate every point and read its tables
proc ::mulcas::tables::characterise {plan points folder vdd} {
    check_plan $plan
    set jobs {}
    foreach point $points {
        set name [dict get $point point]
        lappend jobs $name [file join $folder tables $name] [deck $point $vdd $plan]
    }
    puts "tables: [llength $points] points, [::mulcas::ngspice::cores] at once"

    # Warn of bin edges between two widths, because gds and gmb bend there and the
    # interpolation between the neighbouring widths does not follow them
    set skipped [skipped_edges $plan]
    if {[llength $skipped] > 0} {
        puts "tables: warning, the follower widths skip the kit's bin edges at [join $skipped {, }] um"
    }
    ::mulcas::ngspice::run $jobs tables

    set result [dict create]
    foreach point $points {
        set name [dict get $point point]
        dict set result $name [read_point $point [file join $folder tables $name] $plan $vdd]
        puts "tables: $name read"
    }

    # Report the largest gm/I deviation of each pfet length
    set fits [dict create]
    dict for {name entry} $result {
        dict set fits $name [dict create fits [dict get $entry pfet]]
    }
    foreach length [dict get $plan pfet lengths] {
        lassign [::mulcas::device::worst_deviation $fits $length] ratio name level
        puts "tables: pfet L = $length um, worst gm/I of ngspice over the model [format %.3f $ratio] at $name, IC = $level"
    }
    return $result
}

# One part of a point's tables
proc ::mulcas::tables::part {table name} {
    if {[catch {dict exists $table $name} found] || !$found} {
        fail "the point's tables have no $name part"
    }
    return [dict get $table $name]
}

# Check that an asked value is a number
proc ::mulcas::tables::asked {label value} {
    if {![string is double -strict $value]} {
        fail "unreadable $label '$value'"
    }
}

# Segment of a rising list that holds a value, as the index and the fraction, on a linear or log scale
proc ::mulcas::tables::position {values value label unit {scale linear}} {
    variable slack
    asked $label $value
    set first [lindex $values 0]
    set last [lindex $values end]
    set margin [expr {$slack * ($last - $first)}]
    if {[llength $values] < 2 || !($value >= $first - $margin && $value <= $last + $margin)} {
        fail "$label [format %.4g $value] $unit is outside the table, [format %.4g $first] to [format %.4g $last] $unit"
    }
    set value [expr {min(max($value, $first), $last)}]
    set index [expr {max(0, min([lsearch -bisect -real $values $value], [llength $values] - 2))}]
    set low [lindex $values $index]
    set high [lindex $values [expr {$index + 1}]]
    if {$scale eq "log"} {
        return [list $index [expr {log(double($value) / $low) / log(double($high) / $low)}]]
    }
    return [list $index [expr {double($value - $low) / ($high - $low)}]]
}

# Fraction on log scale within the same segment
proc ::mulcas::tables::log_fraction {values index value} {
    set low [lindex $values $index]
    set high [lindex $values [expr {$index + 1}]]
    set value [expr {min(max($value, $low), $high)}]
    return [expr {log(double($value) / $low) / log(double($high) / $low)}]
}

# Linear interpolation
proc ::mulcas::tables::between {low high fraction} {
    return [expr {$low + $fraction * ($high - $low)}]
}

# Interpolation on log value where both ends are positive, else linear
proc ::mulcas::tables::between_log {low high fraction} {
    if {$low > 0 && $high > 0} {
        return [expr {exp(log($low) + $fraction * (log($high) - log($low)))}]
    }
    return [between $low $high $fraction]
}

# Index of a length among the table's lengths
proc ::mulcas::tables::length_index {lengths length label} {
    asked "$label length" $length
    set index 0
    foreach candidate $lengths {
        if {abs($candidate - $length) <= 1e-6} {
            return $index
        }
        incr index
    }
    fail "$label length $length um is not in the table, which holds [join $lengths {, }] um"
}

# Follower figures at a width, length and sink current
proc ::mulcas::tables::follower {table width length current} {
    variable follower_keys
    set data [part $table follower]
    set widths [dict get $data widths]
    set currents [dict get $data currents]
    set length_row [lindex [dict get $data values] [length_index [dict get $data lengths] $length follower]]
    lassign [position $widths $width "follower width" um log] across weight
    lassign [position $currents $current "follower current" A] row fraction
    set log_part [log_fraction $currents $row $current]

    # Interpolate each neighbouring width in current, then across the widths
    set sides {}
    foreach side [list $across [expr {$across + 1}]] {
        set rows [lindex $length_row $side]
        set low [lindex $rows $row]
        set high [lindex $rows [expr {$row + 1}]]
        set values [list [between [lindex $low 0] [lindex $high 0] $log_part]]
        foreach a [lrange $low 1 end] b [lrange $high 1 end] {
            lappend values [between $a $b $fraction]
        }
        lappend sides $values
    }
    lassign $sides narrow wide
    set result [dict create vs [between [lindex $narrow 0] [lindex $wide 0] $weight]]
    foreach key [lrange $follower_keys 1 end] a [lrange $narrow 1 end] b [lrange $wide 1 end] {
        dict set result $key [between_log $a $b $weight]
    }
    return $result
}

# Sink figures at a current and a copy's drain voltage
proc ::mulcas::tables::sink {table current drain} {
    set data [part $table sink]
    set currents [dict get $data currents]
    lassign [position $currents $current "sink current" A] row fraction
    set log_part [log_fraction $currents $row $current]
    lassign [position [dict get $data drains] $drain "sink drain voltage" V] column weight
    set gates [dict get $data vgs]
    set result [dict create vgs [between [lindex $gates $row] [lindex $gates [expr {$row + 1}]] $log_part]]

    # Interpolate in current at both drain voltages, then between them
    set copies [dict get $data copies]
    foreach key {ratio gds capbd} index {0 1 2} {
        set ends {}
        foreach side [list $column [expr {$column + 1}]] {
            set low [lindex $copies $row $side $index]
            set high [lindex $copies [expr {$row + 1}] $side $index]
            lappend ends [between $low $high $fraction]
        }
        dict set result $key [between {*}$ends $weight]
    }
    return $result
}

# Check that an accessor's temperature is the one the table was simulated at
proc ::mulcas::tables::same_temperature {table temperature label} {
    asked "$label temperature" $temperature
    set simulated [part $table temp]
    if {abs($temperature - $simulated) > 1e-6} {
        fail "$label temperature $temperature C is not the table's, $simulated C"
    }
}

# Reset pair at a reference current and a number of diode copies
proc ::mulcas::tables::reset {table current copies temperature} {
    set data [part $table reset]
    same_temperature $table $temperature reset
    asked "reset copies" $copies
    asked "reset current" $current
    if {$copies <= 0 || $current <= 0} {
        fail "reset current $current A and copies $copies must be positive"
    }

    # Look the per-copy current up among the simulated rows
    set simulated [dict get $data copies]
    set currents [lmap value [dict get $data currents] {expr {double($value) / $simulated}}]
    set share [expr {double($current) / $copies}]
    lassign [position $currents $share "reset current per copy" A] row fraction
    set log_part [log_fraction $currents $row $share]

    # Normalise the resistance by U_T over the per-copy current, which holds near one
    set thermal [::mulcas::device::thermal_voltage $temperature]
    set ends {}
    foreach side [list $row [expr {$row + 1}]] {
        lappend ends [expr {[lindex [dict get $data resistance] $side] * [lindex $currents $side] / $thermal}]
    }
    set rho [between {*}$ends $fraction]
    set gates [dict get $data vsg]
    return [dict create \
        vsg [between [lindex $gates $row] [lindex $gates [expr {$row + 1}]] $log_part] \
        rho $rho \
        r_reset [expr {$rho * $copies * $thermal / $current}]]
}

# Pnp pair at an emitter current, with the saturation current and ideality of the single device
proc ::mulcas::tables::pnp {table current temperature} {
    set data [part $table pnp]
    same_temperature $table $temperature pnp
    set currents [dict get $data currents]
    lassign [position $currents $current "pnp current" A] row
    set log_part [log_fraction $currents $row $current]
    set single [dict get $data veb1]
    set multiple [dict get $data vebn]
    set next [expr {$row + 1}]
    set veb1 [between [lindex $single $row] [lindex $single $next] $log_part]
    set vebn [between [lindex $multiple $row] [lindex $multiple $next] $log_part]
    set thermal [::mulcas::device::thermal_voltage $temperature]
    set eta [expr {($veb1 - $vebn) / ($thermal * log([dict get $data count]))}]

    # Fit ln I against V_EB1 over the rows within a decade
    set count 0
    set sum_x 0.0
    set sum_y 0.0
    set sum_xx 0.0
    set sum_xy 0.0
    foreach value $currents voltage $single {
        if {$value >= $current / 10.0 && $value <= $current * 10.0} {
            incr count
            set y [expr {log($value)}]
            set sum_x [expr {$sum_x + $voltage}]
            set sum_y [expr {$sum_y + $y}]
            set sum_xx [expr {$sum_xx + $voltage * $voltage}]
            set sum_xy [expr {$sum_xy + $voltage * $y}]
        }
    }
    set spread [expr {$count * $sum_xx - $sum_x * $sum_x}]
    if {$count < 3 || $spread <= 0} {
        fail "pnp current [format %.4g $current] A has $count rows within a decade, too few to fit"
    }
    set slope [expr {($count * $sum_xy - $sum_x * $sum_y) / $spread}]
    set intercept [expr {($sum_y - $slope * $sum_x) / $count}]
    if {$slope <= 0} {
        fail "pnp current [format %.4g $current] A: ln I does not rise with V_EB"
    }
    return [dict create veb1 $veb1 vebn $vebn eta $eta is [expr {exp($intercept)}] \
        nf [expr {1.0 / ($slope * $thermal)}]]
}

# Simulated resistance of one resistor unit
proc ::mulcas::tables::resistor {table} {
    set data [part $table resistor]
    if {[catch {dict get $data resistance} value] || ![string is double -strict $value] || $value <= 0} {
        fail "the resistor table holds no resistance"
    }
    return $value
}

# Pfet fits by length
proc ::mulcas::tables::pfet_fits {table} {
    return [part $table pfet]
}
