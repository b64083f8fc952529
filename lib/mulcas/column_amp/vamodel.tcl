# Verilog-A view of the column amplifier

namespace eval ::mulcas::column_amp::vamodel {
    # Rows of values.csv that the fit reads, with their units
    variable rows {
        gain          V/V
        noise         uVrms
        current       uA
        settling      us
        inl           {% of output span}
        follower_drop V
    }

    # Search range of rs / (nut / i0)
    variable ratio_bounds {1e-6 1e6}

    # Steps of the INL sweep, as benches/inl.spice takes them
    variable steps 60

    # Points, benches and figures of the comparison: label, unit, bench, figure
    variable points {tt_27 ss_rc_low_85 ff_rc_high_m40}
    variable benches {gain noise inl}
    variable figures {
        gain  {gain              V/V gain  gain}
        f3db  {"-3 dB frequency" kHz gain  f3db_khz}
        noise {"noise after CDS" uV  noise vn_cds_uv}
        inl   {INL               %   inl   inl_pct}
    }
    variable window 0.10
}

# Current of the law with IN lowered by a step, as a fraction of i0
proc ::mulcas::column_amp::vamodel::level {x rs i0 step} {
    # Solve x w + rs (exp(w) - 1) + step / i0 = 0 for w = ln(I / i0). The left side rises and is
    # convex in w, so Newton from w = 0, right of the root, closes in without overshoot.
    set drop [expr {$step / $i0}]
    set w 0.0
    for {set count 0} {$count < 200} {incr count} {
        set grown [expr {exp($w)}]
        set move [expr {($x * $w + $rs * ($grown - 1.0) + $drop) / ($x + $rs * $grown)}]
        set w [expr {$w - $move}]
        if {abs($move) <= 1e-15 * max(1.0, abs($w))} {
            return [expr {exp($w)}]
        }
    }
    return -code error -errorcode {MULCAS VAMODEL} [format "the law finds no current with IN lowered by %.4g V" $step]
}

# Gain of the law at the reset point
proc ::mulcas::column_amp::vamodel::law_gain {rd nut rs i0} {
    return [expr {$rd / ($nut / $i0 + $rs)}]
}

# End-point INL of the law over an input range, in percent of the output span
proc ::mulcas::column_amp::vamodel::law_inl {nut rs i0 range} {
    variable steps
    set x [expr {$nut / $i0}]
    set currents {}
    for {set index 0} {$index <= $steps} {incr index} {
        lappend currents [level $x $rs $i0 [expr {$range * $index / $steps}]]
    }

    # OUT is linear in the current and IN in the step, so the line can be drawn in I
    set first [lindex $currents 0]
    set last [lindex $currents end]
    set deviation 0.0
    set index 0
    foreach current $currents {
        set line [expr {$first + ($last - $first) * $index / double($steps)}]
        set deviation [expr {max($deviation, abs($current - $line))}]
        incr index
    }
    return [expr {100.0 * $deviation / abs($first - $last)}]
}

# INL of the law at a given rs / x, with x + rs held
proc ::mulcas::column_amp::vamodel::ratio_inl {ratio total i0 range} {
    set x [expr {$total / (1.0 + $ratio)}]
    return [law_inl [expr {$x * $i0}] [expr {$total - $x}] $i0 $range]
}

# Fit inputs of one point, in SI units, or an error naming what is missing or garbled
proc ::mulcas::column_amp::vamodel::inputs {values sizes spec point} {
    variable rows
    set result [dict create]
    dict for {row unit} $rows {
        set value [::mulcas::results::figure $values $row $point]
        if {![::mulcas::results::finite $value]} {
            return -code error -errorcode {MULCAS VAMODEL} "values.csv: $row at $point is '$value', not a number"
        }
        if {[dict exists $values $row unit] && [dict get $values $row unit] ne $unit} {
            return -code error -errorcode {MULCAS VAMODEL} \
                "values.csv: $row is in '[dict get $values $row unit]', expected '$unit'"
        }
        dict set result $row $value
    }
    foreach scaled {noise current settling} {
        dict set result $scaled [expr {[dict get $result $scaled] * 1e-6}]
    }
    if {![dict exists $sizes points $point rd]} {
        return -code error -errorcode {MULCAS VAMODEL} "the sizes have no rd at $point"
    }
    dict set result rd [dict get $sizes points $point rd]
    foreach key {vdd tcds input_range} {
        dict set result $key [dict get $spec $key]
    }
    return $result
}

# Model parameters of one point from its inputs
proc ::mulcas::column_amp::vamodel::fit {point inputs} {
    variable ratio_bounds
    foreach key {gain noise current settling inl rd vdd tcds input_range follower_drop} {
        if {![dict exists $inputs $key]} {
            return -code error -errorcode {MULCAS VAMODEL} "$point: no $key to fit"
        }
        set value [dict get $inputs $key]
        if {![::mulcas::results::finite $value]} {
            return -code error -errorcode {MULCAS VAMODEL} "$point: $key is '$value', not a number"
        }
        if {$key ne "follower_drop" && $value <= 0} {
            return -code error -errorcode {MULCAS VAMODEL} "$point: $key is $value, not above zero"
        }
        set $key $value
    }

    # Reset point from the loop OUT - V_sf = IN
    set i0 $current
    set vout [expr {$vdd - $i0 * $rd}]
    set vin0 [expr {$vout - $follower_drop}]
    if {$vout <= 0 || $vin0 <= 0} {
        return -code error -errorcode {MULCAS VAMODEL} [format "%s: the reset point lies below VSS (OUT %.4g V, IN %.4g V)" \
            $point $vout $vin0]
    }

    # Split nut / i0 + rs, which the gain fixes, by the INL
    set total [expr {$rd / $gain}]
    lassign $ratio_bounds low high
    set most [ratio_inl $low $total $i0 $input_range]
    set least [ratio_inl $high $total $i0 $input_range]
    if {$inl > $most || $inl < $least} {
        return -code error -errorcode {MULCAS VAMODEL} [format \
            "%s: no rs / (nut / i0) gives the measured INL of %.4g%%, the law gives %.4g%% to %.4g%% at a gain of %.4g and %.4g uA" \
            $point $inl $least $most $gain [expr {$i0 * 1e6}]]
    }
    set low [expr {log($low)}]
    set high [expr {log($high)}]
    while {$high - $low > 1e-12} {
        set middle [expr {($low + $high) / 2.0}]
        if {[ratio_inl [expr {exp($middle)}] $total $i0 $input_range] > $inl} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set ratio [expr {exp(($low + $high) / 2.0)}]
    set x [expr {$total / (1.0 + $ratio)}]

    # Single pole and white noise after CDS
    set tau [expr {$settling / log(100.0)}]
    set pole [expr {1.0 / (2.0 * acos(-1.0) * $tau)}]
    set cds [expr {$rd ** 2 * acos(-1.0) * $pole * (1.0 - exp(-$tcds / $tau))}]
    return [dict create i0 $i0 vin0 $vin0 rd $rd rs [expr {$total - $x}] nut [expr {$x * $i0}] \
        cout [expr {$tau / $rd}] sn [expr {($noise * $gain) ** 2 / $cds}] vout $vout vdd $vdd]
}

# Parameters at every point, printed as they are fitted
proc ::mulcas::column_amp::vamodel::fits {values sizes spec points} {
    set result [dict create]
    set failures {}
    foreach point $points {
        set name [dict get $point point]
        if {[catch {fit $name [inputs $values $sizes $spec $name]} parameters]} {
            lappend failures $parameters
            continue
        }
        dict set result $name $parameters
        puts [format "views: %-16s i0 %.4f uA, vin0 %.4f V, rd %.2f kOhm, rs %.2f kOhm, nut %.3f mV, cout %.4f pF, sn %.4g A2/Hz" \
            $name [expr {[dict get $parameters i0] * 1e6}] [dict get $parameters vin0] \
            [expr {[dict get $parameters rd] * 1e-3}] [expr {[dict get $parameters rs] * 1e-3}] \
            [expr {[dict get $parameters nut] * 1e3}] [expr {[dict get $parameters cout] * 1e12}] [dict get $parameters sn]]
    }
    if {[llength $failures] > 0} {
        return -code error -errorcode {MULCAS VAMODEL} \
            "[llength $failures] of [llength $points] points have no model:\n  [join $failures "\n  "]"
    }
    puts "views: every one of [llength $points] points has a model"
    return $result
}

# Number for a model card or a parameter default
proc ::mulcas::column_amp::vamodel::number {value} {
    return [format %.9g $value]
}

# Verilog-A text, with the defaults of one point
proc ::mulcas::column_amp::vamodel::model_text {defaults source} {
    foreach key {i0 vin0 rd rs nut cout sn} {
        set $key [number [dict get $defaults $key]]
    }
    return "// Written by mulcas views from $source; do not edit
// Column amplifier behavioural model

`include \"disciplines.vams\"

module column_amp(VDD, VSS, IN, OUT);
    inout VDD, VSS, IN, OUT;
    electrical VDD, VSS, IN, OUT, S;

    // Reset point
    parameter real i0 = $i0 from (0:inf);
    parameter real vin0 = $vin0;

    // Load, degeneration and weak-inversion slope n UT
    parameter real rd = $rd from (0:inf);
    parameter real rs = $rs from (0:inf);
    parameter real nut = $nut from (0:inf);

    // Output capacitance and white current noise on OUT, in A^2/Hz
    parameter real cout = $cout from \[0:inf);
    parameter real sn = $sn from \[0:inf);

    real vgs0;

    analog begin
        // Place the reset current i0 at IN = vin0
        vgs0 = vin0 - i0 * rs;

        I(VDD, OUT) <+ V(VDD, OUT) / rd;
        I(S, VSS) <+ V(S, VSS) / rs;
        I(OUT, S) <+ i0 * limexp((V(IN, VSS) - V(S, VSS) - vgs0) / nut);
        I(OUT, VSS) <+ cout * ddt(V(OUT, VSS));
        I(OUT, VSS) <+ white_noise(sn, \"out\");
    end
endmodule
"
}

# Model card of one point
proc ::mulcas::column_amp::vamodel::card {parameters} {
    set words [list .model column_amp_va column_amp]
    foreach key {i0 vin0 rd rs nut cout sn} {
        lappend words "$key=[number [dict get $parameters $key]]"
    }
    return [join $words]
}

# Parameter library, one section a point
proc ::mulcas::column_amp::vamodel::library_text {fits source} {
    set lines [list "* Written by mulcas views from $source; do not edit" \
        "* Column amplifier behavioural model parameters, one section per corner and temperature"]
    dict for {point parameters} $fits {
        lappend lines "" ".lib $point" \
            [format "* reset at IN = %.4f V, OUT = %.4f V, %.4f uA from VDD = %.4g V" [dict get $parameters vin0] \
                [dict get $parameters vout] [expr {[dict get $parameters i0] * 1e6}] [dict get $parameters vdd]] \
            [card $parameters] ".endl $point"
    }
    return "[join $lines \n]\n"
}

# Write the model and its library beside it; return the library's path
proc ::mulcas::column_amp::vamodel::write {model_path fits source} {
    lassign [texts $fits $source] model library
    set library_path [file rootname $model_path].lib
    ::mulcas::netlist::write $model_path $model
    ::mulcas::netlist::write $library_path $library
    return $library_path
}

# Texts of the model, with the typical point as its defaults, and of its library
proc ::mulcas::column_amp::vamodel::texts {fits source} {
    if {[dict size $fits] == 0} {
        return -code error -errorcode {MULCAS VAMODEL} "no fitted point to write"
    }
    set defaults [expr {[dict exists $fits tt_27] ? [dict get $fits tt_27] : [lindex [dict values $fits] 0]}]
    return [list [model_text $defaults $source] [library_text $fits $source]]
}

# Compile the model with OpenVAF
proc ::mulcas::column_amp::vamodel::compile {model_path osdi_path} {
    file mkdir [file dirname $osdi_path]
    file delete $osdi_path
    if {[catch {exec -ignorestderr -- openvaf $model_path -o $osdi_path 2>@1} output]} {
        return -code error -errorcode {MULCAS VAMODEL} "openvaf failed on $model_path:\n$output"
    }
    if {![file exists $osdi_path]} {
        return -code error -errorcode {MULCAS VAMODEL} "openvaf wrote no $osdi_path:\n$output"
    }
    puts "views: compiled $model_path into $osdi_path"
}

# Cell text of the model at one point, for a standalone deck
proc ::mulcas::column_amp::vamodel::cell {osdi library point} {
    # Load the device before ngspice reads the circuit
    return [join [list "* column_amp behavioural model at $point" \
        .control "pre_osdi [file normalize $osdi]" .endc \
        ".lib [file normalize $library] $point" \
        ".subckt column_amp VDD VSS IN OUT" \
        "N1 VDD VSS IN OUT column_amp_va" \
        ".ends column_amp"] \n]
}

# Figures of the benches at the comparison points: point -> netlist -> figure, in print units
proc ::mulcas::column_amp::vamodel::simulate {spec points cells parameters spec_path folder} {
    variable benches
    variable figures
    set text [dict create]
    foreach bench $benches {
        set channel [open [file join benches $bench.spice] r]
        dict set text $bench [read $channel]
        close $channel
    }
    set jobs {}
    foreach point $points {
        set name [dict get $point point]
        dict for {netlist texts} $cells {
            foreach bench $benches {
                lappend jobs $name/$netlist/$bench [file join $folder $name $netlist $bench] \
                    [::mulcas::netlist::deck $point [dict get $spec vdd] [dict get $text $bench] $parameters \
                        [dict get $texts $name] $spec_path]
            }
        }
    }
    puts "views: [llength $points] points, [join [dict keys $cells] { and }], benches [join $benches {, }], [::mulcas::ngspice::cores] at once"
    set runs [::mulcas::ngspice::run $jobs views]

    # Read every figure, failing on the first that is missing or garbled
    set result [dict create]
    foreach point $points {
        set name [dict get $point point]
        foreach netlist [dict keys $cells] {
            dict for {figure about} $figures {
                lassign $about label unit bench key
                dict set result $name $netlist $figure [::mulcas::measure::figure $runs $name/$netlist $bench $key]
            }
        }
    }
    return $result
}

# Compare the model's figures with the extracted ones; return the table lines and the disagreements
proc ::mulcas::column_amp::vamodel::compare {model extracted {window ""}} {
    variable figures
    if {$window eq ""} {
        set window $::mulcas::column_amp::vamodel::window
    }
    set lines {}
    set faults {}
    dict for {figure about} $figures {
        lassign $about label unit
        lappend lines [format "%s (%s), within %.0f%%" $label $unit [expr {100.0 * $window}]] \
            [format "  %-16s %10s %10s %7s" point model extracted ratio]
        set farthest ""
        dict for {point values} $extracted {
            set pair {}
            foreach {side table} [list model $model extracted $extracted] {
                if {![dict exists $table $point $figure]} {
                    return -code error -errorcode {MULCAS VAMODEL} "$point: the $side netlist has no $figure"
                }
                set value [dict get $table $point $figure]
                if {![::mulcas::results::finite $value]} {
                    return -code error -errorcode {MULCAS VAMODEL} "$point: $figure of the $side netlist is '$value', not a number"
                }
                lappend pair $value
            }
            lassign $pair ours theirs
            if {$theirs == 0} {
                lappend faults "$label is zero on the extracted netlist at $point"
                continue
            }
            set ratio [expr {double($ours) / $theirs}]
            lappend lines [format "  %-16s %10.4g %10.4g %7.3f" $point $ours $theirs $ratio]
            if {$farthest eq "" || abs($ratio - 1.0) > abs([dict get $farthest ratio] - 1.0)} {
                set farthest [dict create point $point ratio $ratio]
            }
            if {abs($ratio - 1.0) > $window} {
                lappend faults [format "%s differs by %.1f%% at %s (model %.4g, extracted %.4g %s)" \
                    $label [expr {100.0 * ($ratio - 1.0)}] $point $ours $theirs $unit]
            }
        }
        if {$farthest ne ""} {
            lappend lines [format "  worst ratio %.3f at %s" [dict get $farthest ratio] [dict get $farthest point]]
        }
    }
    return [list $lines $faults]
}

# Run the benches on the model and the extracted netlist, print the table, return it with the disagreements
proc ::mulcas::column_amp::vamodel::run {spec locked library osdi extracted parameters spec_path folder} {
    variable points
    set chosen {}
    foreach name $points {
        set index [lsearch -exact [lmap point $locked {dict get $point point}] $name]
        if {$index < 0} {
            return -code error -errorcode {MULCAS VAMODEL} "$name is not a locked point"
        }
        lappend chosen [lindex $locked $index]
    }
    foreach path [list $library $osdi $extracted] {
        if {![file readable $path]} {
            return -code error -errorcode {MULCAS VAMODEL} "$path is missing"
        }
    }
    set channel [open $extracted r]
    set netlist [read $channel]
    close $channel

    # Decks of the model and of the extracted netlist
    set cells [dict create model [dict create] extracted [dict create]]
    foreach name $points {
        dict set cells model $name [cell $osdi $library $name]
        dict set cells extracted $name $netlist
    }
    file delete -force $folder
    set results [simulate $spec $chosen $cells $parameters $spec_path $folder]
    set model [dict create]
    set measured [dict create]
    dict for {name sides} $results {
        dict set model $name [dict get $sides model]
        dict set measured $name [dict get $sides extracted]
    }
    lassign [compare $model $measured] lines faults
    set lines [lmap line [linsert $lines 0 "model against the extracted netlist"] \
        {expr {[string match "  *" $line] ? $line : "views: $line"}}]
    puts [join $lines \n]
    return [list $lines $faults]
}
