# Column amplifier datasheet

namespace eval ::mulcas::column_amp::datasheet {
    variable home [file dirname [file dirname [file dirname [file dirname [file normalize [info script]]]]]]

    # Characteristics: bench, figure, unit, name and meaning
    variable characteristics {
        gain  f3db_khz      kHz "\u22123 dB bandwidth"
            "frequency at which the gain from IN to OUT has fallen 3 dB below its value at 1 kHz"
        gain  cload_spec_pf pF  "CL, as specified"
            "load that the specification gives, as the benches read it"
        gain  cout_pf       pF  "Capacitance on OUT"
            "CL with the capacitance that M1, RD and the wiring add, from the admittance of OUT with IN held"
        noise tcds_us       us  "CDS interval T_cds"
            "time between the reset sample and the signal sample of the CDS stage"
        gain  vin_reset     V   "IN at reset"
            "DC level of the column line where the pixel follower's loop settles at reset"
        gain  vout_reset    V   "OUT at reset"
            "DC level of OUT at the same point"
    }

    # Block facts for the shared datasheet code
    # The schematic must stay the first hashed input.
    variable block [dict create \
        cell column_amp \
        title "Column amplifier datasheet" \
        command "signoff run signoff/column_amp.toml" \
        owners {mulcas column_amp} \
        files {noise_bench benches/noise.spice} \
        hashed {schematic noise_bench} \
        characteristics $characteristics]

    # Rows drawn at every point: name, title and axis label
    variable sweeps {
        gain  "Gain at every corner and temperature"            "gain (V/V)"
        noise "Noise after CDS at every corner and temperature" "noise referred to IN (uVrms)"
    }

    # Spectrum run noise tolerance
    # The run must give the sign-off noise at the typical point within this share.
    variable noise_match 0.01

    # Spectrum analysis
    # The frequency is written in the first column only.
    variable spectrum_lines {
noise v(out) vsig dec 20 1 1g
setplot previous
set wr_singlescale
wrdata spectrum.txt onoise_spectrum inoise_spectrum
    }
}

# Input paths of one build
proc ::mulcas::column_amp::datasheet::inputs {name limits} {
    variable block
    return [::mulcas::datasheet::inputs $block $name $limits]
}

# Parsed inputs
proc ::mulcas::column_amp::datasheet::gather {inputs} {
    variable block
    set data [::mulcas::datasheet::gather $block $inputs]
    dict set data band [band [dict get $inputs noise_bench]]
    return $data
}

# Noise band of the noise bench
# Only band edges written as numbers count, so a parameter edge is skipped.
proc ::mulcas::column_amp::datasheet::band {path} {
    if {![file readable $path]} {
        return -code error -errorcode {MULCAS DATASHEET} "$path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {[string first {sin(pi * frequency * $tcds)} $text] < 0} {
        return -code error -errorcode {MULCAS DATASHEET} "$path has no CDS weight sin(pi * frequency * \$tcds)"
    }
    set edges {}
    foreach line [split $text \n] {
        if {![regexp {^\s*noise\s+v\(out\)\s+\S+\s+(?:dec|oct|lin)\s+\S+\s+(\S+)\s+(\S+)\s*$} $line -> start stop]} {
            continue
        }
        foreach edge [list $start $stop] {
            if {![catch {::mulcas::spec::number $edge} parsed]} {
                lappend edges [lindex $parsed 0]
            }
        }
    }
    if {[llength $edges] < 2} {
        return -code error -errorcode {MULCAS DATASHEET} "$path has no noise analysis with a band edge written as a number"
    }
    set edges [lsort -real $edges]
    return [list [lindex $edges 0] [lindex $edges end]]
}

# Design and ports
proc ::mulcas::column_amp::datasheet::introduction {} {
    return [list \
        "The column amplifier is an open-loop degenerate common-source stage for the column-level readout of an image sensor.\
            You place one at the foot of every pixel column, where it takes the column line on IN and drives the correlated\
            double sampling (CDS) stage from OUT. It is built on SKY130 and runs from 3.3 V." \
        "" \
        "M1 is an nfet_g5v0d10v5 in a p-well isolated by deep n-well, with its bulk on its source, so the body effect does not\
            move its threshold with the signal. RD and RS are chains of res_high_po_0p69 units, and their ratio sets the gain.\
            CL is a cap_mim_m3_1 from OUT to VSS that sets the noise bandwidth and the settling time.\
            Every row is measured with nothing on OUT beyond CL. The CDS stage's input capacitance lengthens the settling time,\
            and a few hundred femtofarads on OUT make the settling row fail at ff_rc_high, 85 \u00b0C.\
            The operating point is the one that the pixel source follower reaches at reset, when it closes the loop from OUT back to IN.\
            The noise row is referred to IN after CDS." \
        "" \
        "## Ports" \
        "" \
        "| Port | Direction | Role |" \
        "|---|---|---|" \
        "| VDD | supply | 3.3 V, also biases the deep n-well |" \
        "| VSS | ground | substrate, guard ring, RS and CL return |" \
        "| IN | input | column line from the pixel source follower |" \
        "| OUT | output | to the correlated double sampling stage, whose input capacitance adds to CL |" \
        ""]
}

# Sizes table
proc ::mulcas::column_amp::datasheet::sizes_table {sizes values} {
    foreach key {width length fingers finger} {
        set m1($key) [::mulcas::datasheet::need $sizes sizes m1 $key]
    }
    foreach key {width length ohms} {
        set unit($key) [::mulcas::datasheet::need $sizes sizes unit $key]
    }
    foreach key {width length units} {
        set cl($key) [::mulcas::datasheet::need $sizes sizes cl $key]
    }
    set rd [::mulcas::datasheet::need $sizes sizes rd_units]
    set rs [::mulcas::datasheet::need $sizes sizes rs_units]
    set pitch [::mulcas::datasheet::need $sizes sizes cell_width]

    array set drawn [::mulcas::datasheet::drawn $values]
    set height $drawn(height)

    set unit_size [format "%.2f \u00d7 %.2f um" $unit(width) $unit(length)]
    set lines [list \
        "| Part | Device | Size |" \
        "|---|---|---|" \
        [format "| M1 | sky130_fd_pr__nfet_g5v0d10v5 | W/L = %.2f/%.2f um in %d fingers of %.2f um |" \
            $m1(width) $m1(length) $m1(fingers) $m1(finger)] \
        [format "| RD | sky130_fd_pr__res_high_po_0p69 | %d units of %s in series, %.1f k\u03a9 at tt, 27 \u00b0C |" \
            $rd $unit_size [expr {$rd * $unit(ohms) / 1e3}]] \
        [format "| RS | sky130_fd_pr__res_high_po_0p69 | %d units of %s in series, %.1f k\u03a9 at tt, 27 \u00b0C |" \
            $rs $unit_size [expr {$rs * $unit(ohms) / 1e3}]] \
        [format "| CL | sky130_fd_pr__cap_mim_m3_1 | %d %s of %.2f \u00d7 %.2f um |" \
            $cl(units) [expr {$cl(units) == 1 ? "unit" : "units"}] $cl(width) $cl(length)] \
        [format "| Cell | column_amp | %.2f \u00d7 %.3f um, %.0f um\u00b2, in a column pitch of %.2f um |" \
            $drawn(width) $height $drawn(area) $pitch]]
    return [join $lines \n]
}

# Characteristics section
proc ::mulcas::column_amp::datasheet::characteristics_section {data} {
    variable characteristics
    set points [dict get $data points]
    set typical [::mulcas::datasheet::place [dict get [::mulcas::corners::typical $points] point] $points]
    lassign [dict get $data band] low high
    set band "[::mulcas::spec::engineering $low Hz] to [::mulcas::spec::engineering $high Hz]"
    return [list \
        "## Characteristics" \
        "" \
        "These figures carry no limit. The gain and noise benches of the same sign-off run print them at the\
            [llength $points] points, on the extracted netlist, and the typical figure is the one at $typical." \
        "" \
        {*}[::mulcas::datasheet::characteristics_table $characteristics [dict get $data figures] $points] \
        "| Noise band |  | $band |  |\
            band over which the noise bench integrates the output noise, weighted by \\|2 sin(\u03c0 f T_cds)\\|\u00b2 (`benches/noise.spice`) |" \
        ""]
}

# Pictures section
proc ::mulcas::column_amp::datasheet::pictures {data} {
    set points [dict get $data points]
    set typical [::mulcas::datasheet::place [dict get [::mulcas::corners::typical $points] point] $points]
    set count [llength $points]
    return [list \
        "## Pictures" \
        "" \
        "The layout of the cell from the GDS of the sign-off run, with a scale bar in um and the pins named.\
            M1 sits in its isolated p-well inside the guard ring at the bottom, the resistor array lies above it,\
            and CL on metal 3 and 4 lies over the array:" \
        "" \
        "!\[Layout of column_amp\](column_amp_layout.png)" \
        "" \
        "The gain at the $count points, with the limits of the gain row:" \
        "" \
        "!\[Gain at every point\](column_amp_gain.png)" \
        "" \
        "The noise after CDS at the $count points, referred to IN, with the limit of the noise row:" \
        "" \
        "!\[Noise after CDS at every point\](column_amp_noise.png)" \
        "" \
        "The noise density referred to IN at $typical on the extracted netlist, with IN held at its reset level.\
            It is the density at OUT over the gain from IN at each frequency.\
            The shaded band is the first lobe of the CDS weight \\|2 sin(\u03c0 f T_cds)\\|\u00b2, up to 1/T_cds,\
            and the dashed line marks the \u22123 dB frequency at the same point:" \
        "" \
        "!\[Noise density referred to IN\](column_amp_noise_spectrum.png)"]
}

# Markdown text
proc ::mulcas::column_amp::datasheet::text {data} {
    variable block
    set lines [::mulcas::datasheet::opening $block $data]
    lappend lines {*}[introduction]

    # Check the abstract before its pins are listed
    ::mulcas::datasheet::lef_check [dict get $data lef] [dict get $data values]
    lappend lines {*}[::mulcas::datasheet::pins_section [dict get $data lef] [dict get $data lef_path]] ""
    lappend lines "## Sizes" "" [sizes_table [dict get $data sizes] [dict get $data values]] ""

    lassign [::mulcas::datasheet::judged_rows $data] table about unmet
    lappend lines {*}[::mulcas::datasheet::specification_section $data $table $about]
    lappend lines {*}[characteristics_section $data]
    lappend lines {*}[::mulcas::datasheet::unmet_section $unmet]
    lappend lines {*}[pictures $data]
    return "[join $lines \n]\n"
}

# Datasheet text of the sign-off run
proc ::mulcas::column_amp::datasheet::regenerate {inputs} {
    return [text [gather $inputs]]
}

# Layout picture
# The parts are found through the resistor array's plan of the sizes.
proc ::mulcas::column_amp::datasheet::layout_plot {gds sizes png work} {
    variable home

    # Write the role of every place of the array
    set plan [file join $work array_plan.txt]
    set lines {}
    foreach unit [dict get [::mulcas::column_amp::array::plan $sizes] units] {
        lappend lines "[dict get $unit role] [dict get $unit row] [dict get $unit column]"
    }
    ::mulcas::datasheet::save $plan "[join $lines \n]\n"

    ::mulcas::datasheet::layout_plot [file join $home layout render.py] $gds $png [list $plan]
}

# Noise spectrum run at the typical point
# The rows are frequency, density referred to IN and density at OUT, on the extracted netlist.
proc ::mulcas::column_amp::datasheet::spectrum_run {values points netlist spec_path parameters folder} {
    variable home
    variable spectrum_lines
    variable noise_match
    foreach path [list $netlist $parameters] {
        if {![file readable $path]} {
            return -code error -errorcode {MULCAS DATASHEET} "$path is missing"
        }
    }
    set texts {}
    foreach path [list [file join $home benches noise.spice] $netlist $parameters] {
        set channel [open $path r]
        lappend texts [read $channel]
        close $channel
    }
    lassign $texts bench extracted parameter_text

    # Add the spectrum to the bench's own analyses
    set marker "\n.endc"
    set place [string last $marker $bench]
    if {$place < 0} {
        return -code error -errorcode {MULCAS DATASHEET} "the noise bench has no .endc"
    }
    set bench "[string range $bench 0 $place][string trim $spectrum_lines][string range $bench $place end]"

    set typical [::mulcas::corners::typical $points]
    set spec [::mulcas::spec::read $spec_path]
    set deck [::mulcas::netlist::deck $typical [dict get $spec vdd] $bench $parameter_text $extracted $spec_path]
    set run [file join $folder spectrum]
    file delete -force $run
    set figures [dict get [::mulcas::ngspice::run [list spectrum $run $deck] "spectrum"] spectrum]

    # Check the run against the sign-off figure at the same point
    set point [dict get $typical point]
    set signed [::mulcas::results::figure $values noise $point]
    if {![dict exists $figures vn_cds_uv]} {
        return -code error -errorcode {MULCAS DATASHEET} "the spectrum run printed no vn_cds_uv"
    }
    set ratio [expr {[dict get $figures vn_cds_uv] / $signed}]
    puts [format "  noise after CDS at %s: %.4g uV, sign-off %.4g uV, ratio %.4f" \
        $point [dict get $figures vn_cds_uv] $signed $ratio]
    if {abs($ratio - 1.0) > $noise_match} {
        return -code error -errorcode {MULCAS DATASHEET} \
            "the spectrum run gives [dict get $figures vn_cds_uv] uV at $point, the sign-off run $signed uV"
    }

    # Keep the frequency and both densities of every row
    set data [file join $folder spectrum.dat]
    set rows [spectrum_rows [file join $run spectrum.txt]]
    ::mulcas::datasheet::save $data "[join $rows \n]\n"
    puts "  [llength $rows] frequencies from [lindex $rows 0 0] Hz to [lindex $rows end 0] Hz"
    return $data
}

# Spectrum table rows
# The table gives OUT before IN, and the rows come back with IN first.
proc ::mulcas::column_amp::datasheet::spectrum_rows {path} {
    set rows {}
    foreach row [::mulcas::ngspice::table $path] {
        if {[llength $row] != 3} {
            return -code error -errorcode {MULCAS DATASHEET} "[file tail $path] has a row of [llength $row] value(s), not 3"
        }
        lassign $row frequency output input
        if {$frequency <= 0 || $output <= 0 || $input <= 0} {
            return -code error -errorcode {MULCAS DATASHEET} \
                "[file tail $path] has $output V/sqrt(Hz) at OUT and $input V/sqrt(Hz) at IN at $frequency Hz"
        }
        lappend rows [list $frequency $input $output]
    }
    return $rows
}

# Noise density picture
# The CDS band and the pole of the typical point are marked on it.
proc ::mulcas::column_amp::datasheet::spectrum_plot {values points netlist spec_path parameters folder png figures} {
    set point [dict get [::mulcas::corners::typical $points] point]
    foreach {bench figure} {noise tcds_us gain f3db_khz} {
        if {![dict exists $figures $bench $figure $point]} {
            return -code error -errorcode {MULCAS DATASHEET} "the $bench bench gives no $figure at $point"
        }
    }
    set data [spectrum_run $values $points $netlist $spec_path $parameters $folder]
    set lobe [expr {1e6 / [dict get $figures noise tcds_us $point]}]
    set pole [expr {1e3 * [dict get $figures gain f3db_khz $point]}]
    set title "Noise density referred to IN at [::mulcas::datasheet::place $point $points], extracted netlist"
    set lobe_label "CDS band, first lobe up to 1/T_cds = [::mulcas::spec::engineering $lobe Hz]"
    set pole_label "\u22123 dB at [::mulcas::spec::engineering $pole Hz]"
    set script [file join $folder spectrum.gp]
    ::mulcas::datasheet::save $script [join [list \
        "set terminal pngcairo size 640,400 font \"sans,9\"" \
        "set encoding utf8" \
        "set output [::mulcas::datasheet::quoted $png]" \
        "set termoption noenhanced" \
        "set title [::mulcas::datasheet::quoted $title]" \
        "set xlabel \"frequency (Hz)\"" \
        "set ylabel \"noise density referred to IN (V/\u221aHz)\"" \
        "set logscale xy" \
        "set format x \"%.0s%c\"" \
        "set format y \"%.0s%c\"" \
        "set grid xtics ytics" \
        "set key off" \
        "set object 1 rect from graph 0, graph 0 to first [format %.6g $lobe], graph 1 behind\
            fillcolor rgb \"#dce7f5\" fillstyle solid 1.0 noborder" \
        "set label 1 [::mulcas::datasheet::quoted $lobe_label] at graph 0.03, graph 0.06" \
        "set arrow 1 from first [format %.6g $pole], graph 0 to first [format %.6g $pole], graph 1 nohead\
            dashtype 2 linewidth 2 linecolor rgb \"#c03030\"" \
        "set label 2 [::mulcas::datasheet::quoted $pole_label] at first [format %.6g [expr {1.3 * $pole}]], graph 0.92\
            textcolor rgb \"#c03030\"" \
        "plot [::mulcas::datasheet::quoted $data] using 1:2 with lines linewidth 2 linecolor rgb \"#2050a0\"" \
        ""] \n]
    ::mulcas::datasheet::gnuplot $script $png
}

# Datasheet and its four pictures
# The pictures go beside the datasheet, and their work files into another folder.
proc ::mulcas::column_amp::datasheet::views {inputs spec_path output work} {
    variable sweeps
    set data [gather $inputs]
    set text [text $data]
    set values [dict get $data values]
    set points [dict get $data points]
    file mkdir $output $work

    puts "views: layout picture"
    layout_plot [dict get $inputs gds] [dict get $data sizes] [file join $output column_amp_layout.png] $work

    # Draw the gain and noise rows at every point
    foreach {name title label} $sweeps {
        puts "views: $name plot"
        set row [::mulcas::datasheet::named_row [dict get $data rows] $name]
        ::mulcas::datasheet::sweep_plot $values $row $points $work [file join $output column_amp_$name.png] $title $label
    }

    puts "views: noise spectrum"
    spectrum_plot $values $points [dict get $inputs extracted] $spec_path [dict get $inputs parameters] \
        $work [file join $output column_amp_noise_spectrum.png] [dict get $data figures]

    set path [file join $output column_amp_datasheet.md]
    ::mulcas::datasheet::save $path $text
    foreach name {datasheet.md layout.png gain.png noise.png noise_spectrum.png} {
        puts "views: wrote [file join $output column_amp_$name], [file size [file join $output column_amp_$name]] bytes"
    }
    return $path
}
