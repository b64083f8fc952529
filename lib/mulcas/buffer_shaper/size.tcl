# Sizing of the buffer-shaper

namespace eval ::mulcas::buffer_shaper::size {
    # Design choices, lengths and widths in um. The follower widths hold each bin edge of
    # the kit's nfet and a width just under it, so no interpolation crosses a bin edge.
    variable rules {
        follower_widths  {0.42 0.5 0.6 0.745 0.75 0.995 1 1.5 2 2.995 3 4.995 5 6.995 7 10 14.995 15 19.995 20 50}
        follower_lengths {0.5 0.75 1 1.4 2 3 4 6 8}
        follower_currents {0.05e-6 4e-6 0.025e-6}
        sink_width       0.5
        sink_length      8
        sink_drains      {0.8 1.0 1.2 1.4 1.5 1.6 1.7 1.8 1.9 2.0 2.1 2.2 2.4 2.6}
        pfet_lengths     {0.5 1 2 4}
        reset_width      0.42
        reset_length     2
        reset_copies     1000
        reset_currents   {1e-9 200e-9 1e-9}
        pnp_device       sky130_fd_pr__pnp_05v5_W3p40L3p40
        pnp_count        8
        pnp_currents     {2e-9 200e-9 2e-9}
        resistor_device  sky130_fd_pr__res_xhigh_po_0p35
        resistor_width   0.35
        resistor_length  100
        unit_length_max  150
        units_max        64
        copies_max       10000
        current_step     1e-9
        gamma_hp         1.0
        gamma_reset      1.0
        rounds           6
        nb_filter_hz     16e3
        nb_diodes_max    4
        nb_copies_max    100
    }

    # Bias cell devices that no step sizes, widths and lengths in um. The kit's pfet_g5v0d10v5
    # moves about 5% a volt of V_SD at 28 nA whatever its length, so every pfet copy sits under
    # a cascode on one gate PC and sees the mirror's own V_SD; the nfet pair's drains are held
    # level by MC1 and MC2 in the same way.
    variable bias_devices {
        MN1 {w 4 l 8}      MN2 {w 4 l 8}
        MC1 {w 40 l 0.5}   MC2 {w 40 l 0.5}
        MP1 {w 2 l 8}      MP2 {w 2 l 8}      MP3 {w 2 l 8}
        MQ1 {w 2 l 8}      MQ2 {w 2 l 8}      MQ3 {w 2 l 8}
        MB {w 0.42 l 20}   MN5 {w 4 l 8}
        MT3 {w 4 l 8}      MN3 {w 4 l 8}      MN4 {w 4 l 8}     MC4 {w 4 l 8}
        MS1 {w 0.42 l 20}  MS2 {w 0.42 l 20}  MS3 {w 8 l 0.5}   MS4 {w 0.42 l 1}  MS5 {w 0.42 l 1}
    }

    # Parts of C_in that only the layout holds, none of them in the schematic netlists
    variable drawn_parts {mr_metal msf_head route}

    # Predict the drawn block, with what only its extraction holds, or the schematic alone
    variable drawn 1

    # Quiet while a changed specification is tried for a stop message
    variable quiet 0

    namespace import ::mulcas::spec::engineering
}

# One rule value
proc ::mulcas::buffer_shaper::size::rule {name} {
    variable rules
    return [dict get $rules $name]
}

# Print a line unless quiet
proc ::mulcas::buffer_shaper::size::say {text} {
    variable quiet
    if {!$quiet} {
        puts "size: $text"
    }
}

# Device tables that the characterisation runs
proc ::mulcas::buffer_shaper::size::plan {spec} {
    set buffer [string trimright [string trimright [format %.3f [expr {[dict get $spec buffer_length] * 1e6}]] 0] .]
    set lengths [lsort -real -unique [concat [rule follower_lengths] $buffer]]
    return [dict create \
        follower [dict create widths [rule follower_widths] lengths $lengths currents [rule follower_currents]] \
        sink [dict create width [rule sink_width] length [rule sink_length] drains [rule sink_drains] \
            currents [rule follower_currents]] \
        pfet [dict create width 20 lengths [rule pfet_lengths]] \
        reset [dict create width [rule reset_width] length [rule reset_length] copies [rule reset_copies] \
            currents [rule reset_currents]] \
        pnp [dict create device [rule pnp_device] count [rule pnp_count] currents [rule pnp_currents]] \
        resistor [dict create device [rule resistor_device] width [rule resistor_width] \
            length [rule resistor_length]]]
}

# Stop before any simulation where the specification and the limits disagree
proc ::mulcas::buffer_shaper::size::conflicts {spec path rows} {
    set found {}
    set budget [dict get $spec current_budget]
    set most [expr {[::mulcas::corners::bound $path $rows current max uA] * 1e-6}]
    if {$budget > $most * (1.0 + 1e-9)} {
        lappend found "row current: current_budget [dict get $spec text current_budget] is over the row's maximum of [engineering $most A] in $path; current_budget [format %.4g [expr {$most * 1e6}]]u would hold it"
    }
    foreach {key row} {f_hp highpass f_lp lowpass} {
        set low [expr {[::mulcas::corners::bound $path $rows $row min kHz] * 1e3}]
        set high [expr {[::mulcas::corners::bound $path $rows $row max kHz] * 1e3}]
        set value [dict get $spec $key]
        if {$value < $low || $value > $high} {
            set middle [expr {($low + $high) / 2.0}]
            lappend found "row $row: $key [dict get $spec text $key] lies outside the row's [engineering $low Hz] to [engineering $high Hz] in $path, so no design from it can hold the row; $key [format %.4g [expr {$middle / 1e3}]]k would hold it"
        }
    }
    if {[llength $found] > 0} {
        return -code error -errorcode {MULCAS SIZE} [join $found "\n"]
    }
}

# Number of whole resistor units and their length for a resistance, vsub being v(sub, r1)
proc ::mulcas::buffer_shaper::size::units {context ohms temperature {vsub 0.0}} {
    set width [rule resistor_width]
    set grid [::mulcas::kit::fact grid]
    set shortest [::mulcas::kit::fact xhigh_length_min]
    set longest [rule unit_length_max]
    set most [dict get [::mulcas::kit::xhigh_resistor $context $width $longest $temperature $vsub] total]
    set count [expr {max(1, int(ceil($ohms / $most - 1e-9)))}]
    if {$count > [rule units_max]} {
        return -code error -errorcode {MULCAS SIZE} \
            "[engineering $ohms Ohm] needs $count units of [engineering $most Ohm], more than [rule units_max]"
    }

    # Find the unit length that splits the resistance evenly, the resistance being linear in length
    set each [expr {$ohms / $count}]
    set least [dict get [::mulcas::kit::xhigh_resistor $context $width $shortest $temperature $vsub] total]
    if {$least > $each} {
        return -code error -errorcode {MULCAS SIZE} \
            "[engineering $ohms Ohm] is less than one unit of the least length $shortest um"
    }
    set length [expr {$shortest + ($each - $least) / ($most - $least) * ($longest - $shortest)}]
    set length [expr {round($length / $grid) * $grid}]
    set unit [::mulcas::kit::xhigh_resistor $context $width $length $temperature $vsub]
    return [dict create count $count length $length unit [dict get $unit total] \
        total [expr {$count * [dict get $unit total]}] \
        capacitance [::mulcas::kit::xhigh_capacitance $context $width $length]]
}

# Low-frequency capacitance of a resistor string seen from its far end, the near end at AC ground
proc ::mulcas::buffer_shaper::size::ladder {count capacitance} {
    set total 0.0
    for {set node 0} {$node <= $count} {incr node} {
        set share [expr {($node > 0 ? 0.5 : 0.0) + ($node < $count ? 0.5 : 0.0)}]
        set fraction [expr {double($count - $node) / $count}]
        set total [expr {$total + $share * $capacitance * $fraction * $fraction}]
    }
    return $total
}

# Square MIM capacitors, as many in parallel as the largest side needs
proc ::mulcas::buffer_shaper::size::mim {context capacitance} {
    set grid [::mulcas::kit::fact grid]
    set smallest [::mulcas::kit::fact mim_side_min]
    set largest [::mulcas::kit::fact mim_side_max]
    set most [::mulcas::kit::mim $context $largest $largest]
    set count [expr {max(1, int(ceil($capacitance / $most - 1e-9)))}]
    set each [expr {$capacitance / $count}]
    set low $smallest
    set high $largest
    if {[::mulcas::kit::mim $context $low $low] > $each} {
        return -code error -errorcode {MULCAS SIZE} \
            "[engineering $capacitance F] is less than a MIM of the least side $smallest um"
    }
    for {set step 0} {$step < 60} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        if {[::mulcas::kit::mim $context $middle $middle] < $each} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set side [expr {round(($low + $high) / 2.0 / $grid) * $grid}]
    return [mims $context $side $count]
}

# Square MiMs of a side in parallel: the devices' capacitance, and the coupling that the
# extraction adds between their plates
proc ::mulcas::buffer_shaper::size::mims {context side count} {
    return [dict create count $count side $side total [expr {$count * [::mulcas::kit::mim $context $side $side]}] \
        coupling [expr {$count * [::mulcas::kit::mim_coupling $side]}]]
}

# Capacitance a specification names for a MiM whose plates, as the sizing counts them, give a load
proc ::mulcas::buffer_shaper::size::named {setup load} {
    set context [dict get $setup contexts [dict get $setup typical]]
    set named $load
    for {set step 0} {$step < 8} {incr step} {
        if {$named <= 0 || [catch {mim $context $named} drawn]} {
            return $load
        }
        set named [expr {$load - ([plates $drawn] - $named)}]
    }
    return $named
}

# Capacitance of a MiM as the sizing counts it: the device, and in a drawn block the
# coupling that the extraction adds between its plates
proc ::mulcas::buffer_shaper::size::plates {mim} {
    variable drawn
    return [expr {[dict get $mim total] + ($drawn ? [dict get $mim coupling] : 0.0)}]
}

# Thermal noise factor of a follower from its gm/I and body effect
proc ::mulcas::buffer_shaper::size::gamma {figures current temperature} {
    set gm [dict get $figures gm]
    set slope [expr {1.0 + [dict get $figures gmb] / $gm}]
    set ratio [expr {$gm * $slope * [::mulcas::device::thermal_voltage $temperature] / $current}]
    set inversion [expr {$ratio >= 1.0 ? 0.0 : ((2.0 / $ratio - 1.0) ** 2 - 1.0) / 4.0}]
    return [::mulcas::device::gamma [dict create n $slope] $inversion]
}

# Gate capacitances of a follower, the kit's overlap added to the intrinsic parts
proc ::mulcas::buffer_shaper::size::gate_capacitance {context figures width} {
    set overlap [::mulcas::kit::nfet_capacitance $context]
    set metres [expr {$width * 1e-6}]
    return [dict create \
        gd [expr {[dict get $figures cgd] + [dict get $overlap cgdo] * $metres}] \
        gs [expr {[dict get $figures cgs] + [dict get $overlap cgso] * $metres}]]
}

# Capacitance on IN part by part, in farads: the sensing node's own, MSF's gate through
# equation 6.5, then MR's drain and the wiring that the kit's generators and the floorplan draw.
# MR's gate PR is held by the bias, so its overlap goes to ground.
proc ::mulcas::buffer_shaper::size::input_parts {context spec gate a_sf msf_length} {
    set width [rule reset_width]
    set pfet [::mulcas::kit::pfet_capacitance $context]
    set diffusion [::mulcas::kit::diffusion pfet $width]

    # Take MR's drain junction at zero bias, IN resting at VDD with MR's source and well. The
    # kit's perimeter holds the gate edge, which takes cjswgd.
    set junction [expr {[dict get $pfet cjd] * [dict get $diffusion ad] * 1e-12
        + [dict get $pfet cjswd] * ([dict get $diffusion pd] - $width) * 1e-6
        + [dict get $pfet cjswgd] * $width * 1e-6}]

    # Count only the route's sides, because its ends join MSF's gate pad and MR's drain stripe
    set route [::mulcas::buffer_shaper::floorplan::in_route $msf_length $width]
    set route_width [::mulcas::buffer_shaper::floorplan::rule in_route_width]
    set wire [dict create metal1 [dict create area [expr {$route * $route_width}] perimeter [expr {2.0 * $route}]]]

    return [dict create \
        sensor [dict get $spec c_sensor] \
        outside [dict get $spec c_par_in] \
        msf_gate [expr {[dict get $gate gd] + [dict get $gate gs] * (1.0 - $a_sf)}] \
        mr_overlap [expr {[dict get $pfet cgdo] * $width * 1e-6}] \
        mr_junction $junction \
        mr_metal [::mulcas::kit::wiring [::mulcas::kit::drain_stripe $width]] \
        msf_head [::mulcas::kit::wiring [::mulcas::kit::gate_head $msf_length]] \
        route [::mulcas::kit::wiring $wire]]
}

# One line of the parts of C_in in fF
proc ::mulcas::buffer_shaper::size::parts_text {parts} {
    set labels {sensor sensor outside {IN outside} msf_gate {MSF gate} mr_overlap {MR overlap}
        mr_junction {MR drain junction} mr_metal {MR drain metal} msf_head {MSF gate head} route route}
    set words [lmap {key label} $labels {format "%s %.3f" $label [expr {[dict get $parts $key] * 1e15}]}]
    return "C_in parts: [join $words {, }] fF"
}

# Set-up of one sizing: the specification, the points, their tables, the low-pass row's window,
# and first guesses of the follower voltages and the branch current
proc ::mulcas::buffer_shaper::size::setup {spec points device window} {
    set typical [dict get [::mulcas::corners::typical $points] point]
    set contexts [dict create]
    foreach point $points {
        set name [dict get $point point]
        if {![dict exists $device $name]} {
            return -code error -errorcode {MULCAS SIZE} "the device tables have no point $name: run mulcas characterise again"
        }
        dict set contexts $name [::mulcas::kit::context [dict get $point process] [dict get $point rc]]
    }
    set first [dict get $device $typical]
    set drains [dict create]
    foreach point $points {
        set name [dict get $point point]
        set guess [::mulcas::tables::follower [dict get $device $name] [::mulcas::kit::fact nfet_width_min] \
            [expr {[dict get $spec buffer_length] * 1e6}] [expr {[dict get $spec current_budget] / 3.0}]]
        dict set drains $name [dict create buffer [dict get $guess vs] out [dict get $guess vs]]
    }
    return [dict create spec $spec points $points device $device typical $typical contexts $contexts \
        drains $drains window $window branch [expr {[dict get $spec current_budget] / 3.0}]]
}

# Step 3: branch current from the budget at the hottest point of the current rows
proc ::mulcas::buffer_shaper::size::branch_current {setup budget} {
    set spec [dict get $setup spec]
    set device [dict get $setup device]
    set typical [dict get $setup typical]
    set count [rule pnp_count]
    set reference [rule resistor_length]
    say "step 3, branch current from the budget of [engineering $budget A] at the hottest point"

    # Reference current per point, as simulated and with the resistor drift by hand
    set base ""
    set references [dict create]
    foreach point [dict get $setup points] {
        set name [dict get $point point]
        set temperature [dict get $point temp]
        set table [dict get $device $name]
        set resistor [::mulcas::kit::xhigh_resistor [dict get $setup contexts $name] [rule resistor_width] \
            $reference $temperature]
        set simulated [::mulcas::tables::resistor $table]
        set drift [expr {[dict get $resistor drifted] / [dict get $resistor total]}]
        set ideal [::mulcas::buffer_shaper::model::i_ref $temperature $count $simulated 1.0]
        set eta [dict get [::mulcas::tables::pnp $table $ideal $temperature] eta]
        set current [::mulcas::buffer_shaper::model::i_ref $temperature $count $simulated $eta]
        dict set references $name [dict create simulated $current drifted [expr {$current / $drift}] \
            eta $eta ohms $simulated drift $drift]
        if {$name eq $typical} {
            set base $current
        }
    }

    # Branch current per point relative to the typical one, with the sinks' drain error at the last round's branch
    set typical_drain [dict get $setup drains $typical buffer]
    set probe [dict get $setup branch]
    set typical_ratio [dict get [::mulcas::tables::sink [dict get $device $typical] $probe $typical_drain] ratio]
    set factors [dict create]
    say [format "  %-8s %6s %6s %9s %7s %8s %9s %9s" point "T C" eta "R kOhm" drift ratio sim hand]
    foreach point [dict get $setup points] {
        set name [dict get $point point]
        set entry [dict get $references $name]
        set scale [expr {[dict get $entry simulated] / $base}]
        set ratios {}
        foreach node {buffer out} {
            set drain [dict get $setup drains $name $node]
            lappend ratios [dict get [::mulcas::tables::sink [dict get $device $name] [expr {$probe * $scale}] $drain] ratio]
        }
        set ratio [expr {([lindex $ratios 0] + [lindex $ratios 1]) / 2.0 / $typical_ratio}]
        set simulated [expr {$scale * $ratio}]
        set hand [expr {$simulated / [dict get $entry drift]}]
        dict set factors $name [dict create simulated $simulated hand $hand \
            buffer [expr {$scale * [lindex $ratios 0] / $typical_ratio}] \
            out [expr {$scale * [lindex $ratios 1] / $typical_ratio}]]
        say [format "  %-8s %6s %6.4f %9.2f %7.4f %8.4f %9.4f %9.4f" $name [dict get $point temp] \
            [dict get $entry eta] [expr {[dict get $entry ohms] / 1e3}] [dict get $entry drift] $ratio $simulated $hand]
    }
    set hottest [hottest $factors]
    set worst [expr {max([dict get $factors $hottest simulated], [dict get $factors $hottest hand])}]

    # Round the branch down so the hottest total stays inside the budget
    set step [rule current_step]
    set branch [expr {floor($budget / (2.0 * $worst) / $step + 1e-9) * $step}]
    say "  hottest point $hottest takes [format %.4f $worst] times the typical current, the larger of simulated and drifted"
    say "  branch current [engineering $branch A] at $typical, [engineering [expr {2.0 * $branch}] A] for the two followers"
    foreach kind {simulated hand} words {"as simulated" "with the resistor drift"} {
        say "  at $hottest [engineering [expr {2.0 * $branch * [dict get $factors $hottest $kind]}] A] $words"
    }
    return [dict create branch $branch factors $factors hottest $hottest worst $worst references $references \
        typical_ratio $typical_ratio]
}

# Point of the largest current, simulated or drifted, ties to the first
proc ::mulcas::buffer_shaper::size::hottest {factors} {
    set found ""
    set largest 0.0
    dict for {name entry} $factors {
        set factor [expr {max([dict get $entry simulated], [dict get $entry hand])}]
        if {$found eq "" || $factor > $largest} {
            set largest $factor
            set found $name
        }
    }
    if {$found eq ""} {
        return -code error -errorcode {MULCAS SIZE} "no points to compare"
    }
    return $found
}

# Buffer width on the grid, at least the kit's least and at most the widest table
proc ::mulcas::buffer_shaper::size::buffer_choice {optimum} {
    set grid [::mulcas::kit::fact grid]
    set narrow [::mulcas::kit::fact nfet_width_min]
    set widest [lindex [rule follower_widths] end]
    return [expr {min($widest, max($narrow, round($optimum / $grid) * $grid))}]
}

# Output conductance of the low-pass follower and its sink, with its figures
proc ::mulcas::buffer_shaper::size::output_conductance {table width length current drain} {
    set figures [::mulcas::tables::follower $table $width $length $current]
    set sink [::mulcas::tables::sink $table $current $drain]
    set total [expr {[dict get $figures gm] + [dict get $figures gmb] + [dict get $figures gds] + [dict get $sink gds]}]
    return [dict create conductance $total figures $figures sink $sink]
}

# Width at one length whose output conductance meets a target, or the side it falls on
proc ::mulcas::buffer_shaper::size::width_for {table length current drain target} {
    set narrow [::mulcas::kit::fact nfet_width_min]
    set wide [lindex [rule follower_widths] end]
    if {[dict get [output_conductance $table $narrow $length $current $drain] conductance] > $target} {
        return [dict create side above]
    }
    if {[dict get [output_conductance $table $wide $length $current $drain] conductance] < $target} {
        return [dict create side below]
    }
    set low $narrow
    set high $wide
    for {set step 0} {$step < 60} {incr step} {
        set middle [expr {sqrt($low * $high)}]
        if {[dict get [output_conductance $table $middle $length $current $drain] conductance] < $target} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set grid [::mulcas::kit::fact grid]
    set width [expr {max($narrow, min($wide, round(sqrt($low * $high) / $grid) * $grid))}]
    return [dict create side inside width $width]
}

# Step 4: the low-pass follower for f_lp on the whole output conductance
proc ::mulcas::buffer_shaper::size::low_pass {setup branch clp} {
    set spec [dict get $setup spec]
    set typical [dict get $setup typical]
    set table [dict get $setup device $typical]
    set drain [dict get $setup drains $typical out]
    set f_lp [dict get $spec f_lp]
    set lengths [dict get [plan $spec] follower lengths]
    set buffer [expr {[dict get $spec buffer_length] * 1e6}]
    say "step 4, low-pass follower for f_lp [engineering $f_lp Hz] on [engineering $clp F] at [engineering $branch A]"

    # Take the largest conductance any width and length reaches
    set widest [lindex [rule follower_widths] end]
    set shortest [lindex $lengths 0]
    set reach [output_conductance $table $widest $shortest $branch $drain]
    set most [dict get $reach conductance]
    set c_out [expr {[dict get $reach figures capbs] + [dict get $reach sink capbd]}]
    set target [expr {2.0 * acos(-1.0) * $f_lp * ($clp + $c_out)}]
    say "  conductance needed [engineering $target S] (C_out [engineering $c_out F]), largest reachable [engineering $most S] at W $widest um, L $shortest um"
    if {$target > $most} {
        set c_most [named $setup [expr {$most / (2.0 * acos(-1.0) * $f_lp) - $c_out}]]
        set f_most [expr {0.98 * $most / (2.0 * acos(-1.0) * ($clp + $c_out))}]
        set remedy "c_lp [format %.3g [expr {$c_most * 1e12 * 0.98}]]p"
        if {$f_most >= [lindex [dict get $setup window] 0]} {
            append remedy " or f_lp [format %.4g [expr {$f_most / 1e3}]]k"
        }
        return -code error -errorcode {MULCAS SIZE} \
            "row lowpass: c_lp [dict get $spec text c_lp] at f_lp [dict get $spec text f_lp] needs [engineering $target S] of output conductance at [engineering $branch A] a branch, and the low-pass follower reaches at most [engineering $most S] (W $widest um, L $shortest um); $remedy would hold it"
    }

    # Prefer the buffer's length, then the nearest length that reaches the target
    set distances [lsort -real -index 0 [lmap length $lengths {list [expr {abs($length - $buffer)}] $length}]]
    set order [lmap pair $distances {lindex $pair 1}]
    set chosen ""
    set sides {}
    foreach length $order {
        set found [width_for $table $length $branch $drain $target]
        lappend sides "L $length um: [dict get $found side]"
        if {[dict get $found side] eq "inside"} {
            set chosen [list [dict get $found width] $length]
            break
        }
    }
    if {$chosen eq ""} {
        set longest [lindex $lengths end]
        set narrow [::mulcas::kit::fact nfet_width_min]
        set least [dict get [output_conductance $table $narrow $longest $branch $drain] conductance]
        set c_least [named $setup [expr {$least / (2.0 * acos(-1.0) * $f_lp) - $c_out}]]
        return -code error -errorcode {MULCAS SIZE} \
            "row lowpass: f_lp [dict get $spec text f_lp] on c_lp [dict get $spec text c_lp] needs [engineering $target S], less than the low-pass follower gives at its narrowest and longest ([engineering $least S] at W $narrow um, L $longest um); c_lp [format %.3g [expr {$c_least * 1e12 * 1.02}]]p would hold it"
    }
    return [low_pass_at $setup $branch $clp {*}$chosen]
}

# Low-pass follower of a given width and length, its conductance and corner
proc ::mulcas::buffer_shaper::size::low_pass_at {setup branch clp width length} {
    set typical [dict get $setup typical]
    set result [output_conductance [dict get $setup device $typical] $width $length $branch \
        [dict get $setup drains $typical out]]
    set figures [dict get $result figures]
    set c_out [expr {[dict get $figures capbs] + [dict get $result sink capbd]}]
    set f_lp_predicted [::mulcas::buffer_shaper::model::f_lp [dict get $result conductance] $clp $c_out]
    say "  MLP W $width um, L $length um: gm [engineering [dict get $figures gm] S], gmb [engineering [dict get $figures gmb] S], gds [engineering [dict get $figures gds] S], sink gds [engineering [dict get $result sink gds] S]"
    say "  conductance [engineering [dict get $result conductance] S], C_out [engineering $c_out F], f_lp [engineering $f_lp_predicted Hz] (gmb/gm [format %.3f [expr {[dict get $figures gmb] / [dict get $figures gm]}]])"
    return [dict create width $width length $length conductance [dict get $result conductance] \
        figures $figures sink [dict get $result sink] c_out $c_out f_lp $f_lp_predicted]
}

# Step 5: the high-pass resistor in whole units with the HP node's own capacitance
proc ::mulcas::buffer_shaper::size::high_pass {setup low_pass chp} {
    set spec [dict get $setup spec]
    set typical [dict get $setup typical]
    set context [dict get $setup contexts $typical]
    set f_hp [dict get $spec f_hp]
    say "step 5, high-pass resistor for f_hp [engineering $f_hp Hz] on [engineering $chp F]"

    # Take the low-pass follower's gate as seen from HP
    lassign [hp_gate $context $low_pass] c_gate gain

    # Settle the resistor's own capacitance with its length, both its ends near VDD
    set c_string 0.0
    set vsub [expr {-[dict get $spec vdd]}]
    set settled 0
    for {set round 0} {$round < 8 && !$settled} {incr round} {
        set c_p2 [expr {$c_gate + $c_string}]
        set ohms [expr {1.0 / (2.0 * acos(-1.0) * $f_hp * ($chp + $c_p2))}]
        set units [units $context $ohms 27.0 $vsub]
        set next [ladder [dict get $units count] [dict get $units capacitance]]
        set settled [expr {abs($next - $c_string) < 1e-18}]
        set c_string $next
    }
    if {!$settled} {
        return -code error -errorcode {MULCAS SIZE} "RHP's own capacitance still moves after 8 rounds"
    }
    return [high_pass_result $units $chp $c_gate $gain]
}

# Capacitance of MLP's gate seen from HP, and MLP's gain
proc ::mulcas::buffer_shaper::size::hp_gate {context low_pass} {
    set figures [dict get $low_pass figures]
    set gate [gate_capacitance $context $figures [dict get $low_pass width]]
    set gain [::mulcas::buffer_shaper::model::gain [dict get $figures gm] [dict get $figures gmb] \
        [dict get $figures gds] [dict get $low_pass sink gds]]
    return [list [expr {[dict get $gate gd] + [dict get $gate gs] * (1.0 - $gain)}] $gain]
}

# High-pass resistor of a given count of units and unit length
proc ::mulcas::buffer_shaper::size::high_pass_at {setup low_pass chp count length} {
    set context [dict get $setup contexts [dict get $setup typical]]
    set vsub [expr {-[dict get $setup spec vdd]}]
    set width [rule resistor_width]
    set unit [dict get [::mulcas::kit::xhigh_resistor $context $width $length 27.0 $vsub] total]
    set units [dict create count $count length $length unit $unit total [expr {$count * $unit}] \
        capacitance [::mulcas::kit::xhigh_capacitance $context $width $length]]
    lassign [hp_gate $context $low_pass] c_gate gain
    return [high_pass_result $units $chp $c_gate $gain]
}

# Corner of the high-pass section on HP's own capacitance
proc ::mulcas::buffer_shaper::size::high_pass_result {units chp c_gate gain} {
    set c_string [ladder [dict get $units count] [dict get $units capacitance]]
    set c_p2 [expr {$c_gate + $c_string}]
    set predicted [::mulcas::buffer_shaper::model::f_hp [dict get $units total] $chp $c_p2]
    say "  MLP gate from HP [engineering $c_gate F] (A_lp [format %.4f $gain]), resistor string [engineering $c_string F], C_p2 [engineering $c_p2 F]"
    say "  RHP [dict get $units count] units of [rule resistor_width] by [dict get $units length] um, [engineering [dict get $units total] Ohm], f_hp [engineering $predicted Hz]"
    return [dict create units $units c_p2 $c_p2 c_gate $c_gate c_string $c_string gain_lp $gain f_hp $predicted]
}

# Step 6: the buffer's width from equation 6.16, at least the kit's least
proc ::mulcas::buffer_shaper::size::buffer_width {setup branch clp chp} {
    set spec [dict get $setup spec]
    set typical [dict get $setup typical]
    set context [dict get $setup contexts $typical]
    set table [dict get $setup device $typical]
    set temperature 27.0
    set length [expr {[dict get $spec buffer_length] * 1e6}]
    set narrow [::mulcas::kit::fact nfet_width_min]
    set drain [dict get $setup drains $typical buffer]
    say "step 6, buffer width from equation 6.16"

    # Take the effective mobility and gain at the least width
    set figures [::mulcas::tables::follower $table $narrow $length $branch]
    set sink [::mulcas::tables::sink $table $branch $drain]
    set gain [::mulcas::buffer_shaper::model::gain [dict get $figures gm] [dict get $figures gmb] \
        [dict get $figures gds] [dict get $sink gds]]
    set mu_cox [expr {[dict get $figures gm] ** 2 * $length / (2.0 * $narrow * $branch)}]
    set overlap [::mulcas::kit::nfet_capacitance $context]
    set c_ox [expr {[dict get $overlap epsrox] * 8.8541878128e-12 / [dict get $overlap toxe]}]
    set gamma_sf [gamma $figures $branch $temperature]
    set gamma_lp $gamma_sf

    # Equations 6.16 to 6.20
    set n_w [::mulcas::buffer_shaper::model::n_w $temperature $gamma_sf [dict get $spec f_lp] \
        [expr {$length * 1e-6}] $mu_cox $branch]
    set v_cst [::mulcas::buffer_shaper::model::v_cst $temperature [rule gamma_hp] $chp $gamma_lp $clp]
    set c_cst [::mulcas::buffer_shaper::model::c_cst [dict get $spec c_sensor] [dict get $spec c_par_in]]
    set c_w [::mulcas::buffer_shaper::model::c_w [dict get $overlap cgdo] [dict get $overlap cgso] $gain $c_ox \
        [expr {$length * 1e-6}]]
    set optimum [::mulcas::buffer_shaper::model::w_opt $n_w $v_cst $c_cst $c_w]
    say "  mu C_ox [engineering $mu_cox A/V^2] (from gm at W $narrow um), C_ox [engineering $c_ox F/m^2], gamma [format %.3f $gamma_sf], A_sf [format %.4f $gain]"
    say "  n_w [format %.4g $n_w] V^2 m^0.5, V_cst [engineering $v_cst V], C_cst [engineering $c_cst F], C_w [format %.4g [expr {$c_w * 1e9}]] fF/um"
    say "  W_opt [format %.4f [expr {$optimum * 1e6}]] um"

    # Print the charge against width around the optimum
    foreach factor {0.25 0.5 1.0 2.0 4.0 8.0} {
        set width [expr {$optimum * $factor}]
        set charge [::mulcas::buffer_shaper::model::enc_width $width $n_w $v_cst $c_cst $c_w]
        say [format "  W %7.3f um: ENC without the reset %.3f electrons" [expr {$width * 1e6}] \
            [::mulcas::buffer_shaper::model::electrons $charge]]
    }
    set width [buffer_choice [expr {$optimum * 1e6}]]
    if {$width == $narrow && $optimum * 1e6 < $narrow} {
        say "  MSF W $width um, the kit's least width, above the optimum"
    } else {
        say "  MSF W $width um"
    }
    return [dict create width $width length $length optimum $optimum n_w $n_w v_cst $v_cst c_cst $c_cst \
        c_w $c_w mu_cox $mu_cox c_ox $c_ox gamma $gamma_sf]
}

# Step 7: the tracking bias for the reset resistance
proc ::mulcas::buffer_shaper::size::reset {setup} {
    set spec [dict get $setup spec]
    set typical [dict get $setup typical]
    set context [dict get $setup contexts $typical]
    set table [dict get $setup device $typical]
    set temperature 27.0
    set count [rule pnp_count]
    set target [dict get $spec r_reset]
    set copies [rule reset_copies]
    set thermal [::mulcas::device::thermal_voltage $temperature]
    say "step 7, tracking bias for R_r [engineering $target Ohm]"

    # Settle the reference resistor with the pair's drain-bias ratio
    set rho 1.0
    set eta 1.0
    set simulated [::mulcas::tables::resistor $table]
    set kit [dict get [::mulcas::kit::xhigh_resistor $context [rule resistor_width] [rule resistor_length] $temperature] total]
    set scale [expr {$simulated / $kit}]
    set last ""
    for {set round 0} {$round < 8} {incr round} {
        set ohms [expr {$target * $eta * log($count) / ($copies * $rho)}]
        set units [units $context [expr {$ohms / $scale}] $temperature]
        set resistance [expr {[dict get $units total] * $scale}]
        set i_ref [::mulcas::buffer_shaper::model::i_ref $temperature $count $resistance $eta]
        set eta [dict get [::mulcas::tables::pnp $table $i_ref $temperature] eta]
        set i_ref [::mulcas::buffer_shaper::model::i_ref $temperature $count $resistance $eta]
        set pair [::mulcas::tables::reset $table $i_ref $copies $temperature]
        set rho [dict get $pair rho]
        set previous $last
        set last [list [dict get $units count] [dict get $units length] $eta $rho]
    }

    # Stop unless the last two rounds agree
    lassign $previous count_before length_before eta_before rho_before
    if {$count_before != [dict get $units count] || $length_before != [dict get $units length]
            || abs($eta - $eta_before) > 1e-6 * $eta || abs($rho - $rho_before) > 1e-6 * $rho} {
        return -code error -errorcode {MULCAS SIZE} "the reference resistor still moves after 8 rounds"
    }

    # Round K to whole copies of the reset device
    set copies [expr {round($target * $i_ref / ($rho * $thermal))}]
    if {$copies < 1 || $copies > [rule copies_max]} {
        return -code error -errorcode {MULCAS SIZE} "K = $copies copies of the reset device is outside 1 to [rule copies_max]"
    }
    return [reset_result $table $count $units $resistance $i_ref $eta $copies]
}

# Reset resistance of K copies fed by the reference
proc ::mulcas::buffer_shaper::size::reset_result {table count units resistance i_ref eta copies} {
    set temperature 27.0
    set pair [::mulcas::tables::reset $table $i_ref $copies $temperature]
    set rho [dict get $pair rho]
    set r_reset [::mulcas::buffer_shaper::model::r_reset $copies $temperature $i_ref $rho]
    say "  N $count, eta [format %.4f $eta] (the pnp pair's delta V_BE over U_T ln N)"
    say "  R [dict get $units count] units of [rule resistor_width] by [dict get $units length] um, [engineering $resistance Ohm], I_ref [engineering $i_ref A]"
    say "  K $copies, rho [format %.4f $rho] (MD at V_SD [format %.3f [dict get $pair vsg]] V against MR near 0 V), R_r [engineering $r_reset Ohm]"
    return [dict create count $count units $units resistance $resistance i_ref $i_ref eta $eta copies $copies \
        rho $rho r_reset $r_reset vsg [dict get $pair vsg]]
}

# Tracking bias of a given reference resistor and K, eta settled at its own current
proc ::mulcas::buffer_shaper::size::reset_at {setup count units_count length copies} {
    set typical [dict get $setup typical]
    set context [dict get $setup contexts $typical]
    set table [dict get $setup device $typical]
    set temperature 27.0
    set width [rule resistor_width]
    set simulated [::mulcas::tables::resistor $table]
    set kit [dict get [::mulcas::kit::xhigh_resistor $context $width [rule resistor_length] $temperature] total]
    set unit [dict get [::mulcas::kit::xhigh_resistor $context $width $length $temperature] total]
    set units [dict create count $units_count length $length unit $unit total [expr {$units_count * $unit}]]
    set resistance [expr {$units_count * $unit * $simulated / $kit}]
    set eta 1.0
    for {set round 0} {$round < 8} {incr round} {
        set i_ref [::mulcas::buffer_shaper::model::i_ref $temperature $count $resistance $eta]
        set eta [dict get [::mulcas::tables::pnp $table $i_ref $temperature] eta]
    }
    set i_ref [::mulcas::buffer_shaper::model::i_ref $temperature $count $resistance $eta]
    return [reset_result $table $count $units $resistance $i_ref $eta $copies]
}

# Pfet copies of I_ref and NB diodes that carry the sinks' current, never above it
proc ::mulcas::buffer_shaper::size::sink_mirror {branch i_ref ratio} {
    say "step 7, the sink mirror from I_ref [engineering $i_ref A] to [engineering $branch A] a branch"
    set target [expr {$branch / ($i_ref * $ratio)}]
    set best ""
    for {set diodes 1} {$diodes <= [rule nb_diodes_max]} {incr diodes} {
        set copies [expr {int(floor($target * $diodes + 1e-9))}]
        if {$copies < 1 || $copies > [rule nb_copies_max]} {
            continue
        }
        set error [expr {double($copies) / $diodes / $target - 1.0}]
        if {$best eq "" || abs($error) < abs([lindex $best 2]) - 1e-12} {
            set best [list $copies $diodes $error]
        }
    }
    if {$best eq ""} {
        return -code error -errorcode {MULCAS SIZE} \
            "I_ref of [engineering $i_ref A] needs [format %.4g $target] times itself in the NB diode, more than [rule nb_copies_max] pfet copies into 1 to [rule nb_diodes_max] diodes give"
    }
    lassign $best copies diodes error
    set realised [expr {$i_ref * $copies / $diodes * $ratio}]
    say "  NB diode current [format %.4f $target] times I_ref, sink to diode [format %.5f $ratio] at BUF's voltage"
    say "  $copies pfet copies into $diodes NB diodes, [format %.3f [expr {100.0 * $error}]]%: [engineering $realised A] a branch"
    return [dict create copies $copies diodes $diodes error $error branch $realised]
}

# Largest reset resistance, in steps of 2%, whose I_ref the sink mirror can lift to the branch
proc ::mulcas::buffer_shaper::size::mirror_fit {setup branch ratio} {
    variable quiet
    set saved $quiet
    set quiet 1
    set value [dict get $setup spec r_reset]
    set found ""
    for {set step 0} {$step < 100 && $found eq ""} {incr step} {
        set value [expr {$value * 0.98}]
        dict set setup spec r_reset $value
        if {![catch {sink_mirror $branch [dict get [reset $setup] i_ref] $ratio}]} {
            set found $value
        }
    }
    set quiet $saved
    if {$found eq ""} {
        return "no r_reset down to [engineering $value Ohm]"
    }

    # Round down to three figures, so the value named still fits
    set gigaohms [expr {$found / 1e9}]
    set scale [expr {10.0 ** (2 - int(floor(log10($gigaohms))))}]
    return "r_reset [format %.6g [expr {floor($gigaohms * $scale) / $scale}]]g"
}

# RC on NB, the largest MIM and whole resistor units near the filter's corner
proc ::mulcas::buffer_shaper::size::nb_filter {context vsub} {
    set target [rule nb_filter_hz]
    say "step 7, the NB filter near [engineering $target Hz]"
    set side [::mulcas::kit::fact mim_side_max]
    set capacitance [::mulcas::kit::mim $context $side $side]
    set units [units $context [expr {1.0 / (2.0 * acos(-1.0) * $target * $capacitance)}] 27.0 $vsub]
    set corner [expr {1.0 / (2.0 * acos(-1.0) * [dict get $units total] * $capacitance)}]
    say "  CF [engineering $capacitance F] ($side um square), RF [dict get $units count] units of [rule resistor_width] by [dict get $units length] um, [engineering [dict get $units total] Ohm], [engineering $corner Hz]"
    return [dict create side $side capacitance $capacitance units $units corner $corner]
}

# Follower source voltages at every point, for the sinks' drains
proc ::mulcas::buffer_shaper::size::drains {setup branch buffer low_pass currents} {
    set drains [dict create]
    foreach point [dict get $setup points] {
        set name [dict get $point point]
        set table [dict get $setup device $name]
        set factors [dict get $currents factors $name]
        set msf [::mulcas::tables::follower $table [dict get $buffer width] [dict get $buffer length] \
            [expr {$branch * [dict get $factors buffer]}]]
        set mlp [::mulcas::tables::follower $table [dict get $low_pass width] [dict get $low_pass length] \
            [expr {$branch * [dict get $factors out]}]]
        dict set drains $name [dict create buffer [dict get $msf vs] out [dict get $mlp vs]]
    }
    return $drains
}

# Step 8: every prediction at the typical point and every row
proc ::mulcas::buffer_shaper::size::predict {setup design} {
    set spec [dict get $setup spec]
    set typical [dict get $setup typical]
    set context [dict get $setup contexts $typical]
    set table [dict get $setup device $typical]
    set temperature 27.0
    dict with design {}
    set length [dict get $buffer length]
    set drain [dict get $setup drains $typical buffer]

    # Buffer follower at its width
    set figures [::mulcas::tables::follower $table [dict get $buffer width] $length $branch]
    set sink [::mulcas::tables::sink $table $branch $drain]
    set a_sf [::mulcas::buffer_shaper::model::gain [dict get $figures gm] [dict get $figures gmb] \
        [dict get $figures gds] [dict get $sink gds]]
    set gate [gate_capacitance $context $figures [dict get $buffer width]]
    set c_in [::mulcas::buffer_shaper::model::c_in [dict get $spec c_sensor] [dict get $spec c_par_in] \
        [dict get $gate gd] [dict get $gate gs] $a_sf]
    set gamma_sf [gamma $figures $branch $temperature]
    set c_p1 [expr {[dict get $figures capbs] + [dict get $sink capbd] + [dict get $gate gs] * $a_sf}]
    set f_par [::mulcas::buffer_shaper::model::f_par [dict get $figures gm] $c_p1 [dict get $high_pass c_p2]]

    # Add the block's own parts on IN beside equation 6.5, the layout's only in a drawn block
    variable drawn
    variable drawn_parts
    set parts [input_parts $context $spec $gate $a_sf $length]
    foreach name {mr_overlap mr_junction mr_metal msf_head route} {
        if {$drawn || $name ni $drawn_parts} {
            set c_in [expr {$c_in + [dict get $parts $name]}]
        }
    }

    # Noise terms, the low-pass follower's current leaving OUT through the whole conductance
    set lp [dict get $low_pass figures]
    set gamma_lp [expr {[gamma $lp $branch $temperature] * [dict get $lp gm] / [dict get $low_pass conductance]}]
    set f_hp [dict get $high_pass f_hp]
    set f_lp [dict get $low_pass f_lp]
    set q_sf [::mulcas::buffer_shaper::model::q_sf $c_in $temperature $gamma_sf $f_lp [dict get $figures gm]]
    set q_hp [::mulcas::buffer_shaper::model::q_hp $c_in $temperature [rule gamma_hp] [plates $chp]]
    set q_lp [::mulcas::buffer_shaper::model::q_lp $c_in $temperature $gamma_lp [plates $clp]]
    set r_r [dict get $reset r_reset]
    set q_r [::mulcas::buffer_shaper::model::q_r $c_in $temperature [rule gamma_reset] $r_r $f_hp $f_lp $f_par]
    set q_r_approx [::mulcas::buffer_shaper::model::q_r_approx $temperature [rule gamma_reset] $r_r $f_hp]
    set total [::mulcas::buffer_shaper::model::q_total $q_sf $q_hp $q_lp $q_r]
    set without [::mulcas::buffer_shaper::model::q_total $q_sf $q_lp $q_r]

    # Conversion gain at the band-pass peak
    set chp_total [plates $chp]
    set division [expr {$chp_total / ($chp_total + [dict get $high_pass c_p2])}]
    set peak [expr {$f_lp / ($f_lp + $f_hp)}]
    set a_lp [dict get $high_pass gain_lp]
    set conversion [expr {$::mulcas::device::charge / $c_in * $a_sf * $division * $a_lp * $peak}]
    set f_reset [expr {1.0 / (2.0 * acos(-1.0) * $r_r * $c_in)}]

    set electrons {}
    foreach {name charge} [list sf $q_sf hp $q_hp lp $q_lp r $q_r r_approx $q_r_approx total $total without_hp $without] {
        dict set electrons $name [::mulcas::buffer_shaper::model::electrons $charge]
    }

    # Refer each term to IN through the gains from its node to OUT, over the signal at the peak.
    # The thesis's terms take unity gains, so they read low against a simulated ENC.
    set peaks {}
    foreach name {sf r hp lp} gain [list 1.0 1.0 [expr {$a_sf * $division}] [expr {$a_sf * $division * $a_lp}]] {
        dict set peaks $name [expr {[dict get $electrons $name] / ($gain * $peak)}]
    }
    dict set peaks total [::mulcas::buffer_shaper::model::q_total {*}[dict values $peaks]]
    dict set peaks without_hp [::mulcas::buffer_shaper::model::q_total [dict get $peaks sf] [dict get $peaks r] \
        [dict get $peaks lp]]
    return [dict create f_hp $f_hp f_lp $f_lp f_par $f_par f_reset $f_reset c_in $c_in c_in_parts $parts \
        a_sf $a_sf a_lp $a_lp \
        division $division peak $peak enc_peak $peaks r_r $r_r i_ref [dict get $reset i_ref] conversion $conversion \
        gamma_sf $gamma_sf gamma_lp $gamma_lp c_p1 $c_p1 c_p2 [dict get $high_pass c_p2] \
        gm_sf [dict get $figures gm] enc $electrons current [expr {2.0 * $branch}]]
}

# Print the predictions
proc ::mulcas::buffer_shaper::size::report {predictions} {
    dict with predictions {}
    say "step 8, predictions at the typical point"
    say "  f_hp [engineering $f_hp Hz], f_lp [engineering $f_lp Hz], f_par [engineering $f_par Hz], reset pole [engineering $f_reset Hz]"
    say "  C_in [engineering $c_in F], A_sf [format %.4f $a_sf], A_lp [format %.4f $a_lp], C_hp division [format %.4f $division]"
    say "  [parts_text $c_in_parts]"
    say "  R_r [engineering $r_r Ohm], I_ref [engineering $i_ref A], conversion gain [format %.2f [expr {$conversion * 1e6}]] uV per electron"
    say [format "  ENC: buffer %.2f, high-pass resistor %.2f, low-pass %.2f, reset %.2f (equation 6.11 gives %.2f), total %.2f electrons, %.2f without the high-pass resistor" \
        [dict get $enc sf] [dict get $enc hp] [dict get $enc lp] [dict get $enc r] [dict get $enc r_approx] \
        [dict get $enc total] [dict get $enc without_hp]]
    say [format "  ENC over the signal at the peak (%.4f), each term through its gains: buffer %.2f, high-pass resistor %.2f, low-pass %.2f, reset %.2f, total %.2f electrons, %.2f without the high-pass resistor" \
        $peak [dict get $enc_peak sf] [dict get $enc_peak hp] [dict get $enc_peak lp] [dict get $enc_peak r] \
        [dict get $enc_peak total] [dict get $enc_peak without_hp]]
}

# Check every row, and return the misses
proc ::mulcas::buffer_shaper::size::check {setup predictions currents branch path rows own_path own_rows} {
    set misses {}
    set checks [list \
        highpass [expr {[dict get $predictions f_hp] / 1e3}] kHz \
        lowpass [expr {[dict get $predictions f_lp] / 1e3}] kHz \
        current [expr {[dict get $predictions current] * 1e6}] uA]
    foreach {row value unit} $checks {
        set verdict [judge $path $rows $row $value $unit]
        say "  row $row at [dict get $setup typical]: [format %.4g $value] $unit, [lindex $verdict 0]"
        if {[lindex $verdict 0] eq "miss"} {
            lappend misses "row $row: predicted [format %.4g $value] $unit at [dict get $setup typical] [lindex $verdict 1]"
        }
    }

    # Own current row at every corner and temperature, simulated and drifted
    set outside 0
    set worst ""
    foreach point [dict get $setup points] {
        set name [dict get $point point]
        foreach kind {simulated hand} {
            set value [expr {2.0 * $branch * [dict get $currents factors $name $kind] * 1e6}]
            set verdict [judge $own_path $own_rows current_corners $value uA]
            if {[lindex $verdict 0] eq "miss"} {
                incr outside
                if {$worst eq "" || $value > [lindex $worst 0]} {
                    set worst [list $value $name $kind [lindex $verdict 1]]
                }
            }
        }
    }
    say "  row current_corners at [llength [dict get $setup points]] points, simulated and drifted: [expr {$outside ? "miss" : "hold"}]"
    if {$worst ne ""} {
        lassign $worst value name kind text
        lappend misses "row current_corners: predicted [format %.4g $value] uA ($kind) at $name $text ($outside of [expr {2 * [llength [dict get $setup points]]}] figures outside)"
    }
    return $misses
}

# Whether a figure holds a row, and the bound it passes
proc ::mulcas::buffer_shaper::size::judge {path rows row value unit} {
    set entry [dict get $rows $row]
    if {[dict exists $entry min]} {
        set low [::mulcas::corners::bound $path $rows $row min $unit]
        if {$value < $low} {
            return [list miss "is under its minimum of $low $unit"]
        }
    }
    if {[dict exists $entry max]} {
        set high [::mulcas::corners::bound $path $rows $row max $unit]
        if {$value > $high} {
            return [list miss "is over its maximum of $high $unit"]
        }
    }
    return [list hold ""]
}

# Size the block: steps 3 to 8, again while the sinks' drain voltages move
proc ::mulcas::buffer_shaper::size::run {spec points device path rows own_path own_rows} {
    set window [list [expr {[::mulcas::corners::bound $path $rows lowpass min kHz] * 1e3}] \
        [expr {[::mulcas::corners::bound $path $rows lowpass max kHz] * 1e3}]]
    set setup [setup $spec $points $device $window]
    set context [dict get $setup contexts [dict get $setup typical]]
    set budget [expr {min([dict get $spec current_budget], [::mulcas::corners::bound $path $rows current max uA] * 1e-6,
        [::mulcas::corners::bound $own_path $own_rows current_corners max uA] * 1e-6)}]
    set chp [mim $context [dict get $spec c_hp]]
    set clp [mim $context [dict get $spec c_lp]]
    say "CHP [dict get $chp count] MIM of [dict get $chp side] um square, [engineering [dict get $chp total] F]; CLP [dict get $clp count] of [dict get $clp side] um, [engineering [dict get $clp total] F]"
    say "  the extraction adds [engineering [dict get $chp coupling] F] between CHP's plates and [engineering [dict get $clp coupling] F] between CLP's, counted in the corners"

    set previous ""
    for {set round 1} {$round <= [rule rounds]} {incr round} {
        say "round $round"
        set currents [branch_current $setup $budget]
        set branch [dict get $currents branch]
        set low_pass [low_pass $setup $branch [plates $clp]]
        set high_pass [high_pass $setup $low_pass [plates $chp]]
        set buffer [buffer_width $setup $branch [plates $clp] [plates $chp]]
        set reset [reset $setup]
        set design [dict create branch $branch currents $currents low_pass $low_pass high_pass $high_pass \
            buffer $buffer reset $reset chp $chp clp $clp]

        # Stop once the sizes repeat
        set key [list $branch [dict get $low_pass width] [dict get $low_pass length] \
            [dict get $high_pass units count] [dict get $high_pass units length] [dict get $buffer width]]
        dict set setup drains [drains $setup $branch $buffer $low_pass $currents]
        dict set setup branch $branch
        if {$key eq $previous} {
            break
        }
        set previous $key
    }
    if {$round > [rule rounds]} {
        return -code error -errorcode {MULCAS SIZE} "the sizes still move after [rule rounds] rounds"
    }

    # Realise the sinks' current and filter NB
    set typical [dict get $setup typical]
    if {[catch {sink_mirror $branch [dict get $reset i_ref] [dict get $currents typical_ratio]} mirror]} {
        return -code error -errorcode {MULCAS SIZE} \
            "r_reset [dict get $spec text r_reset]: $mirror; [mirror_fit $setup $branch [dict get $currents typical_ratio]] would hold it"
    }
    set diode [::mulcas::tables::sink [dict get $device $typical] [dict get $mirror branch] \
        [dict get $setup drains $typical buffer]]
    dict set design mirror $mirror
    dict set design filter [nb_filter $context [expr {-[dict get $diode vgs]}]]

    # Check every row before anything is written
    set predictions [predict $setup $design]
    report $predictions
    set misses [check $setup $predictions [dict get $design currents] $branch $path $rows $own_path $own_rows]
    if {[llength $misses] > 0} {
        return -code error -errorcode {MULCAS SIZE} [join $misses "\n"]
    }
    return [record $setup $design $predictions]
}

# Sizes of every device, the bias and the predictions
proc ::mulcas::buffer_shaper::size::record {setup design predictions} {
    dict with design {}
    set typical [dict get $setup typical]
    set devices [dict create \
        MSF [dict create w [dict get $buffer width] l [dict get $buffer length]] \
        MK1 [dict create w [rule sink_width] l [rule sink_length]] \
        MLP [dict create w [dict get $low_pass width] l [dict get $low_pass length]] \
        MK2 [dict create w [rule sink_width] l [rule sink_length]] \
        MR [dict create w [rule reset_width] l [rule reset_length]] \
        MD [dict create w [rule reset_width] l [rule reset_length] m [dict get $reset copies]] \
        CHP [dict create side [dict get $chp side] m [dict get $chp count]] \
        CLP [dict create side [dict get $clp side] m [dict get $clp count]] \
        RHP [dict create w [rule resistor_width] l [dict get $high_pass units length] units [dict get $high_pass units count]] \
        RREF [dict create w [rule resistor_width] l [dict get $reset units length] units [dict get $reset units count]] \
        Q1 [dict create device [rule pnp_device] m 1] \
        QN [dict create device [rule pnp_device] m [dict get $reset count]]]
    variable bias_devices
    dict for {name size} $bias_devices {
        dict set devices $name $size
    }
    dict set devices MP4 [dict merge [dict get $bias_devices MP2] [dict create m [dict get $mirror copies]]]
    dict set devices MQ4 [dict merge [dict get $bias_devices MQ2] [dict create m [dict get $mirror copies]]]
    dict set devices MNB [dict create w [rule sink_width] l [rule sink_length] m [dict get $mirror diodes]]
    dict set devices RF [dict create w [rule resistor_width] l [dict get $filter units length] \
        units [dict get $filter units count]]
    dict set devices CF [dict create side [dict get $filter side] m 1]
    set points [dict create]
    foreach point [dict get $setup points] {
        set name [dict get $point point]
        set factors [dict get $currents factors $name]
        dict set points $name [dict create \
            current_ua [format %.4f [expr {2.0 * $branch * [dict get $factors simulated] * 1e6}]] \
            current_drifted_ua [format %.4f [expr {2.0 * $branch * [dict get $factors hand] * 1e6}]] \
            buffer_v [format %.4f [dict get $setup drains $name buffer]] \
            out_v [format %.4f [dict get $setup drains $name out]]]
    }
    return [dict create devices $devices \
        n [dict get $reset count] k [dict get $reset copies] \
        reference_ohms [dict get $reset resistance] rhp_ohms [dict get $high_pass units total] \
        branch_a $branch i_ref_a [dict get $reset i_ref] mirror [expr {$branch / [dict get $reset i_ref]}] \
        sink_ratio [dict get $currents typical_ratio] realised_branch_a [dict get $mirror branch] \
        nb_filter_hz [dict get $filter corner] hottest [dict get $currents hottest] \
        predicted [dict create f_hp_hz [dict get $predictions f_hp] f_lp_hz [dict get $predictions f_lp] \
            f_par_hz [dict get $predictions f_par] c_in_f [dict get $predictions c_in] \
            c_in_parts_f [dict get $predictions c_in_parts] \
            a_sf [dict get $predictions a_sf] a_lp [dict get $predictions a_lp] \
            r_r_ohm [dict get $predictions r_r] i_ref_a [dict get $predictions i_ref] \
            current_a [dict get $predictions current] conversion_v_e [dict get $predictions conversion] \
            c_p1_f [dict get $predictions c_p1] c_p2_f [dict get $predictions c_p2] \
            enc_e [dict get $predictions enc] enc_peak_e [dict get $predictions enc_peak]] \
        points $points]
}

# Predictions at the sizes of a build, from the same steps as the sizing, of the drawn block or
# of its schematic alone
proc ::mulcas::buffer_shaper::size::evaluate {spec points device sizes {layout 1}} {
    variable quiet
    variable drawn
    set setup [setup $spec $points $device {}]
    set typical [dict get $setup typical]
    set context [dict get $setup contexts $typical]

    # Take the follower voltages and the branch that the sizing settled on
    set drains [dict create]
    dict for {name figures} [dict get $sizes points] {
        dict set drains $name [dict create buffer [dict get $figures buffer_v] out [dict get $figures out_v]]
    }
    dict set setup drains $drains
    set branch [dict get $sizes branch_a]
    dict set setup branch $branch

    # Every part at its committed size
    set devices [dict get $sizes devices]
    set saved [list $quiet $drawn]
    set quiet 1
    set drawn $layout
    set outcome [catch {
        set design [dict create branch $branch buffer [dict create width [dict get $devices MSF w] \
            length [dict get $devices MSF l]]]
        foreach name {CHP CLP} key {chp clp} {
            dict set design $key [mims $context [dict get $devices $name side] [dict get $devices $name m]]
        }
        dict set design low_pass [low_pass_at $setup $branch [plates [dict get $design clp]] \
            [dict get $devices MLP w] [dict get $devices MLP l]]
        dict set design high_pass [high_pass_at $setup [dict get $design low_pass] [plates [dict get $design chp]] \
            [dict get $devices RHP units] [dict get $devices RHP l]]
        dict set design reset [reset_at $setup [dict get $devices QN m] [dict get $devices RREF units] \
            [dict get $devices RREF l] [dict get $devices MD m]]
        predict $setup $design
    } result options]
    lassign $saved quiet drawn
    return -options $options $result
}
