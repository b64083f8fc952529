# Verilog-A view tests

source [file join [file dirname [file normalize [info script]]] common.tcl]

set spec [::mulcas::spec::read specs/column_amp.spec]
set locked [::mulcas::corners::read signoff/column_amp.limits.toml]
set sizes [::mulcas::cli::load build/column_amp/sizes.tcl size]
set fixture [file join $cases vamodel_values.csv]
set signoff [file join $top build signoff column_amp]

# Locked points of the comparison
proc compared {} {
    global locked
    lmap point $locked {
        if {[dict get $point point] ni $::mulcas::column_amp::vamodel::points} {
            continue
        }
        set point
    }
}

# Fit inputs of a synthetic point from known model parameters
proc synthetic {nut rs rd i0} {
    set range 0.06
    return [dict create gain [::mulcas::column_amp::vamodel::law_gain $rd $nut $rs $i0] \
        inl [::mulcas::column_amp::vamodel::law_inl $nut $rs $i0 $range] \
        current $i0 rd $rd vdd 3.3 follower_drop 0.9 input_range $range \
        noise 30e-6 settling 2.5e-6 tcds 4e-6]
}

# Figures of one point, each a base value times a factor
proc figures {factors} {
    set result [dict create]
    dict for {name value} {gain 8.0 f3db 300.0 noise 33.0 inl 1.4} {
        set factor [expr {[dict exists $factors $name] ? [dict get $factors $name] : 1.0}]
        dict set result $name [expr {$value * $factor}]
    }
    return $result
}

# Disagreements when one point's model figures are scaled against the extracted ones
proc judged {factors} {
    lassign [::mulcas::column_amp::vamodel::compare [dict create p1 [figures $factors]] [dict create p1 [figures {}]]] lines faults
    return $faults
}

test vamodel-1.1 {the fit recovers nut and rs of the law from its own gain and INL} -body {
    lmap known {{0.035 40e3 500e3 3e-6} {0.060 5e3 430e3 3.9e-6} {0.030 120e3 550e3 2.7e-6}} {
        lassign $known nut rs rd i0
        set fit [::mulcas::column_amp::vamodel::fit synthetic [synthetic $nut $rs $rd $i0]]
        puts [format "  nut %.4f mV against %.4f, rs %.3f kOhm against %.3f" \
            [expr {[dict get $fit nut] * 1e3}] [expr {$nut * 1e3}] [expr {[dict get $fit rs] * 1e-3}] [expr {$rs * 1e-3}]]
        list [near [dict get $fit nut] $nut 1e-3] [near [dict get $fit rs] $rs 1e-3]
    }
} -result {{1 1} {1 1} {1 1}}

test vamodel-1.2 {the law's gain and reset point against hand numbers} -body {
    set fit [::mulcas::column_amp::vamodel::fit synthetic [synthetic 0.035 40e3 500e3 3e-6]]
    # 500k / (35m / 3u + 40k) = 9.677419; OUT = 3.3 - 3u 500k = 1.8 V, IN = 1.8 - 0.9 V
    list [format %.6f [::mulcas::column_amp::vamodel::law_gain 500e3 0.035 40e3 3e-6]] \
         [format %.6f [dict get $fit vout]] [format %.6f [dict get $fit vin0]]
} -result {9.677419 1.800000 0.900000}

test vamodel-1.3 {an INL just inside either end of the search fits, and just past it fails} -body {
    set inputs [synthetic 0.035 40e3 500e3 3e-6]
    set total [expr {500e3 / [dict get $inputs gain]}]
    lassign $::mulcas::column_amp::vamodel::ratio_bounds low high
    set most [::mulcas::column_amp::vamodel::ratio_inl $low $total 3e-6 0.06]
    set least [::mulcas::column_amp::vamodel::ratio_inl $high $total 3e-6 0.06]
    puts [format "  the law reaches %.4g%% to %.4g%%" $least $most]
    lmap inl [list [expr {$most * 0.999}] [expr {$most * 1.001}] [expr {$least * 1.001}] [expr {$least * 0.999}]] {
        set message [failure {::mulcas::column_amp::vamodel::fit p1 [dict replace $inputs inl $inl]}]
        expr {$message eq "no error" ? "fits" : [regexp -inline {^p1: no rs / \(nut / i0\) gives the measured INL} $message]}
    }
} -result {fits {{p1: no rs / (nut / i0) gives the measured INL}} fits {{p1: no rs / (nut / i0) gives the measured INL}}}

test vamodel-1.4 {a point whose INL no ratio reaches fails with its message, and the others are named as fitted} -body {
    set values [::mulcas::results::values $fixture]
    dict set values inl points ss_rc_low_85 5.0
    failure {::mulcas::column_amp::vamodel::fits $values $sizes $spec [compared]}
} -match glob -result {1 of 3 points have no model:
  ss_rc_low_85: no rs / (nut / i0) gives the measured INL of 5%, the law gives * to *% at a gain of 7.695 and 3.849 uA}

test vamodel-2.1 {a missing row, a non-number, a wrong unit and a missing RD fail} -body {
    set values [::mulcas::results::values $fixture]
    set garbled $values
    dict set garbled gain points tt_27 eight
    set unit $values
    dict set unit noise unit V
    list [failure {::mulcas::column_amp::vamodel::inputs [dict remove $values noise] $sizes $spec tt_27}] \
         [failure {::mulcas::column_amp::vamodel::inputs $garbled $sizes $spec tt_27}] \
         [failure {::mulcas::column_amp::vamodel::inputs $values $sizes $spec tt_85}] \
         [failure {::mulcas::column_amp::vamodel::inputs $unit $sizes $spec tt_27}] \
         [failure {::mulcas::column_amp::vamodel::inputs $values [dict create points {}] $spec tt_27}]
} -result {{values.csv has no noise at tt_27} {values.csv: gain at tt_27 is 'eight', not a number} {values.csv has no gain at tt_85} {values.csv: noise is in 'V', expected 'uVrms'} {the sizes have no rd at tt_27}}

test vamodel-2.2 {a fit input that is missing, not a number, zero or negative fails} -body {
    set inputs [synthetic 0.035 40e3 500e3 3e-6]
    list [failure {::mulcas::column_amp::vamodel::fit p1 [dict remove $inputs settling]}] \
         [failure {::mulcas::column_amp::vamodel::fit p1 [dict replace $inputs noise nan]}] \
         [failure {::mulcas::column_amp::vamodel::fit p1 [dict replace $inputs current 0]}] \
         [failure {::mulcas::column_amp::vamodel::fit p1 [dict replace $inputs gain -8]}] \
         [failure {::mulcas::column_amp::vamodel::fit p1 [dict replace $inputs follower_drop 2.0]}]
} -result {{p1: no settling to fit} {p1: noise is 'nan', not a number} {p1: current is 0, not above zero} {p1: gain is -8, not above zero} {p1: the reset point lies below VSS (OUT 1.8 V, IN -0.2 V)}}

test vamodel-3.1 {sn and cout against hand numbers} -body {
    # tau = 2.302585 us / ln 100 = 0.5 us, so pi fp = 1 / (2 tau) = 1e6 Hz and cout = 0.5 us / 500k = 1 pF.
    # sn = (30 uV x 8)^2 / (500k^2 x 1e6 x (1 - exp(-4 / 0.5))) = 5.76e-8 / 2.499161e17 = 2.304773e-25 A^2/Hz
    set inputs [dict create gain 8.0 inl 1.0 current 3e-6 rd 500e3 vdd 3.3 follower_drop 0.9 input_range 0.06 \
        noise 30e-6 settling [expr {0.5e-6 * log(100.0)}] tcds 4e-6]
    set fit [::mulcas::column_amp::vamodel::fit p1 $inputs]
    list [format %.6e [dict get $fit sn]] [format %.6e [dict get $fit cout]]
} -result {2.304773e-25 1.000000e-12}

test vamodel-4.1 {ratios of 1.099 and 0.901 pass for every figure} -body {
    list [judged {gain 1.099 f3db 0.901 noise 1.099 inl 0.901}] [judged {gain 0.901 f3db 1.099 noise 0.901 inl 1.099}]
} -result {{} {}}

test vamodel-4.2 {ratios of 1.101 and 0.899 fail for every figure} -body {
    lmap factors {{gain 1.101} {gain 0.899} {f3db 1.101} {f3db 0.899} {noise 1.101} {noise 0.899} {inl 1.101} {inl 0.899}} {
        regexp -inline {^.* differs by -?[0-9.]+% at p1} [lindex [judged $factors] 0]
    }
} -result {{{gain differs by 10.1% at p1}} {{gain differs by -10.1% at p1}} {{-3 dB frequency differs by 10.1% at p1}} {{-3 dB frequency differs by -10.1% at p1}} {{noise after CDS differs by 10.1% at p1}} {{noise after CDS differs by -10.1% at p1}} {{INL differs by 10.1% at p1}} {{INL differs by -10.1% at p1}}}

test vamodel-4.3 {a missing or garbled figure fails, and an extracted zero is a disagreement} -body {
    set model [dict create p1 [dict remove [figures {}] inl]]
    set garbled [dict create p1 [dict replace [figures {}] noise nan]]
    set zero [dict create p1 [dict replace [figures {}] gain 0.0]]
    lassign [::mulcas::column_amp::vamodel::compare [dict create p1 [figures {}]] $zero] lines faults
    list [failure {::mulcas::column_amp::vamodel::compare $model [dict create p1 [figures {}]]}] \
         [failure {::mulcas::column_amp::vamodel::compare [dict create p1 [figures {}]] $garbled}] \
         [failure {::mulcas::column_amp::vamodel::compare [dict create p1 [figures {}]] [dict create p1 {} p2 [figures {}]]}] $faults
} -result {{p1: the model netlist has no inl} {p1: noise of the extracted netlist is 'nan', not a number} {p1: the extracted netlist has no gain} {{gain is zero on the extracted netlist at p1}}}

test vamodel-4.4 {the worst ratio is found whichever point holds it} -body {
    lmap order {{1.08 0.97} {0.97 1.08}} {
        lassign $order first second
        lassign [::mulcas::column_amp::vamodel::compare \
            [dict create a [figures [list f3db $first]] b [figures [list f3db $second]]] \
            [dict create a [figures {}] b [figures {}]]] lines faults
        lsearch -inline [lrange $lines 5 end] "*worst*"
    }
} -result {{  worst ratio 1.080 at a} {  worst ratio 1.080 at b}}

test vamodel-4.5 {a figure that a run did not print fails by name} -body {
    set runs [dict create p1/model/gain {gain 8 f3db_khz 300} p1/model/noise {gain_1k 8}]
    failure {::mulcas::measure::figure $runs p1/model noise vn_cds_uv}
} -result {p1/model: the noise bench printed no vn_cds_uv}

test vamodel-5.1 {the written model and library name their source, and the library holds every point} -body {
    set values [::mulcas::results::values $fixture]
    set fits [::mulcas::column_amp::vamodel::fits $values $sizes $spec [compared]]
    set folder [file join $run_root vamodel_write]
    file delete -force $folder
    set library [::mulcas::column_amp::vamodel::write [file join $folder models column_amp.va] $fits $fixture]
    set texts {}
    foreach path [list [file join $folder models column_amp.va] $library] {
        set channel [open $path r]
        lappend texts [read $channel]
        close $channel
    }
    lassign $texts model text
    list [string match "// Written by mulcas views from $fixture; do not edit\n*" $model] \
         [string match "\\* Written by mulcas views from $fixture; do not edit\n*" $text] \
         [regexp -all -line {^\.lib \S+$} $text] [regexp -all -line {^\.endl \S+$} $text] \
         [regexp -all -line {^\.model column_amp_va column_amp i0=\S+ vin0=\S+ rd=\S+ rs=\S+ nut=\S+ cout=\S+ sn=\S+$} $text] \
         [regexp -inline {parameter real i0 = [0-9.e-]+} $model]
} -result {1 1 3 3 3 {{parameter real i0 = 3.20274e-06}}}

test vamodel-5.2 {openvaf stops on a garbled model} -body {
    set folder [file join $run_root vamodel_garbled]
    file delete -force $folder
    file mkdir $folder
    set path [file join $folder column_amp.va]
    set channel [open $path w]
    puts $channel "module column_amp(VDD, VSS, IN, OUT);\n    analog begin\n        I(OUT) <+ ;\n    end\nendmodule"
    close $channel
    failure {::mulcas::column_amp::vamodel::compile $path [file join $folder column_amp.osdi]}
} -match glob -result {openvaf failed on *column_amp.va:*}

test vamodel-5.3 {the comparison stops on a point that is not locked or a missing netlist} -body {
    set folder [file join $run_root vamodel_missing]
    list [failure {::mulcas::column_amp::vamodel::run $spec [lrange $locked 3 end] a.lib a.osdi a.spice {} specs/column_amp.spec $folder}] \
         [failure {::mulcas::column_amp::vamodel::run $spec $locked [file join $cases vamodel_values.csv] [file join $cases vamodel_values.csv] \
             [file join $folder no_such.spice] {} specs/column_amp.spec $folder}]
} -match glob -result {{tt_27 is not a locked point} {*no_such.spice is missing}}

test vamodel-6.1 {the model in ngspice gives back the figures it was fitted to} -body {
    set values [::mulcas::results::values $fixture]
    set fits [::mulcas::column_amp::vamodel::fits $values $sizes $spec [compared]]
    set folder [file join $run_root vamodel_fixture_model]
    file delete -force $folder
    set library [::mulcas::column_amp::vamodel::write [file join $folder models column_amp.va] $fits $fixture]
    set osdi [file join $folder column_amp.osdi]
    ::mulcas::column_amp::vamodel::compile [file join $folder models column_amp.va] $osdi
    set cells [dict create model [dict create]]
    foreach name $::mulcas::column_amp::vamodel::points {
        dict set cells model $name [::mulcas::column_amp::vamodel::cell $osdi $library $name]
    }
    set channel [open benches/column_amp.param r]
    set parameters [read $channel]
    close $channel
    set results [::mulcas::column_amp::vamodel::simulate $spec [compared] $cells $parameters specs/column_amp.spec [file join $folder runs]]

    # The pole from the settling time of a single pole, and the rest as fitted
    set model [dict create]
    set expected [dict create]
    foreach name $::mulcas::column_amp::vamodel::points {
        dict set model $name [dict get $results $name model]
        set settling [::mulcas::results::figure $values settling $name]
        dict set expected $name [dict create gain [::mulcas::results::figure $values gain $name] \
            f3db [expr {1e3 * log(100.0) / (2.0 * acos(-1.0) * $settling)}] \
            noise [::mulcas::results::figure $values noise $name] inl [::mulcas::results::figure $values inl $name]]
    }
    lassign [::mulcas::column_amp::vamodel::compare $model $expected 0.01] lines faults
    puts [join $lines \n]
    set faults
} -result {}

test vamodel-7.1 {the model against the extracted netlist of the sign-off run at three points} -body {
    set start [clock seconds]
    set values [::mulcas::results::values [file join $signoff spec values.csv]]
    set fits [::mulcas::column_amp::vamodel::fits $values $sizes $spec $locked]
    set folder [file join $run_root vamodel_signoff]
    file delete -force $folder
    set model [file join $folder models column_amp.va]
    set library [::mulcas::column_amp::vamodel::write $model $fits [file join $signoff spec values.csv]]
    set osdi [file join $folder column_amp.osdi]
    ::mulcas::column_amp::vamodel::compile $model $osdi
    set channel [open benches/column_amp.param r]
    set parameters [read $channel]
    close $channel
    lassign [::mulcas::column_amp::vamodel::run $spec $locked $library $osdi [file join $signoff netlists column_amp.spice] \
        $parameters specs/column_amp.spec [file join $folder runs]] lines faults
    puts "  [expr {[clock seconds] - $start}] s"
    set faults
} -result {}

cleanupTests
