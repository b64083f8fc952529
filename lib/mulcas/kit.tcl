# Process kit reader

namespace eval ::mulcas::kit {
    variable cache [dict create]

    # Statistical functions read as their mean, because sizing works on the corner itself
    namespace eval tcl::mathfunc {
        proc agauss {mean args} { return $mean }
        proc gauss {mean args} { return $mean }
        proc aunif {mean args} { return $mean }
        proc unif {mean args} { return $mean }
    }
    variable functions {max min abs sqrt exp log log10 floor ceil pow agauss gauss aunif unif}

    # Kit facts in um
    # The grid is Magic's internal unit at magscale 1 2. Cut sizes are the least that
    # sky130::mcon_draw and sky130::via1_draw to via3_draw accept, and the n-well ring's
    # offset is where sky130::mvdeep_nwell_draw centres its li ring outside the deep n-well
    # (both in sky130A.tcl). Metal widths are the rules met1.1 to met4.1 of sky130A.tech.
    # The unit width is the fixed width of res_high_po_0p69 and the least unit length its
    # lmin. The least M1 gate length and finger width are the lmin and wmin of the
    # nfet_g5v0d10v5 generator, and the MiM sides are the wmin, lmin, wmax and lmax of the
    # cap_mim_m3_1 generator. The nfet generator draws each source and drain stripe 0.29 um
    # wide and its body ring 0.815 um beyond the outer stripes, and the MiM generator draws
    # its bottom-plate strip 1.86 um beside the MiM. The pfet's least length and width are the
    # lmin and wmin of the pfet_g5v0d10v5 generator, and the least length of a 0.35 um
    # res_xhigh_po unit is the lmin of its generator. The MiM generator draws the top plate's
    # metal 4 0.195 um inside the MiM on every side.
    # One-finger g5v0d10v5 fets are drawn by sky130::mos_draw with the ruleset of sky130A.tcl.
    # The pfet's source and drain stripes are 0.29 um wide as the nfet's (diff_extension), and
    # Magic's extraction reports each as that stripe across the finger width. The gate's poly
    # reaches 0.13 um beyond the channel on a side without a contact (gate_extension) and
    # 0.44 um on the nfet's contact side (gate_to_polycont 0.275 to the contact's centre, half
    # of the 0.17 um contact, then poly_surround 0.08). A contact row stops 0.08 um inside the
    # poly ends (poly_surround) and 0.06 um inside the diffusion ends (diff_surround). Over a
    # row, li is the contact's 0.17 um wide and reaches 0.08 um past each end (metal_surround),
    # and metal 1 is 0.23 um wide and reaches 0.06 um past each end, as the generator draws it
    # with full_metal and its default viasrc, viadrn and viagate.
    variable facts {
        grid               0.005
        cut_mcon           0.17
        cut_via1           0.26
        cut_via2           0.28
        cut_via3           0.32
        nwell_ring_offset  0.03
        width_metal1       0.14
        width_metal2       0.14
        width_metal3       0.30
        width_metal4       0.30
        unit_width         0.69
        res_length_min     0.50
        nfet_length_min    0.50
        nfet_width_min     0.42
        mim_side_min       2.0
        mim_side_max       30.0
        nfet_stripe_width  0.29
        nfet_ring_reach    0.815
        mim_overhang       1.86
        pfet_length_min    0.50
        pfet_width_min     0.42
        xhigh_length_min   0.50
        mim_top_inset      0.195
        pfet_stripe_width  0.29
        gate_extension     0.13
        nfet_gate_reach    0.44
        poly_contact_inset 0.08
        diffusion_contact_inset 0.06
        li_row_width       0.17
        li_row_reach       0.08
        metal1_row_width   0.23
        metal1_row_reach   0.06
    }
}

# One kit fact
proc ::mulcas::kit::fact {name} {
    variable facts
    return [dict get $facts $name]
}

# Kit folder of the combined models
proc ::mulcas::kit::root {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        return -code error -errorcode {MULCAS KIT} "PDK_ROOT is not set"
    }
    set pdk sky130A
    if {[info exists ::env(PDK)] && $::env(PDK) ne ""} {
        set pdk $::env(PDK)
    }
    set path [file join $::env(PDK_ROOT) $pdk libs.tech combined]
    if {![file isdirectory $path]} {
        return -code error -errorcode {MULCAS KIT} "no combined models in $path"
    }
    return $path
}

# Read a file as logical SPICE lines (continuations joined)
proc ::mulcas::kit::logical_lines {path} {
    if {![file readable $path]} {
        return -code error -errorcode {MULCAS KIT} "cannot read kit file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set lines {}
    foreach line [split $text \n] {
        # Drop inline comments
        regsub {(^|\s)[;$].*$} $line {} line
        set line [string trimright $line]
        if {[regexp {^\s*\*} $line] || [string trim $line] eq ""} {
            continue
        }
        if {[string index [string trimleft $line] 0] eq "+"} {
            if {[llength $lines] == 0} {
                return -code error -errorcode {MULCAS KIT} "$path: continuation before any line"
            }
            set last [lindex $lines end]
            lset lines end "$last [string range [string trimleft $line] 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# Words of a line, whatever braces it holds
proc ::mulcas::kit::words {line} {
    return [regexp -all -inline {\S+} $line]
}

# Split 'a = x b = {y}' into name and expression pairs
proc ::mulcas::kit::assignments {text} {
    set matches [regexp -all -indices -inline {\m([A-Za-z_][A-Za-z0-9_]*)\s*=(?!=)} $text]
    set pairs {}
    set count [expr {[llength $matches] / 2}]
    for {set index 0} {$index < $count} {incr index} {
        lassign [lindex $matches [expr {2 * $index}]] start end
        lassign [lindex $matches [expr {2 * $index + 1}]] namestart nameend
        set name [string range $text $namestart $nameend]
        if {$index + 1 < $count} {
            set stop [expr {[lindex $matches [expr {2 * $index + 2}] 0] - 1}]
        } else {
            set stop end
        }
        set value [string trim [string range $text [expr {$end + 1}] $stop]]
        set value [string map {\{ "" \} "" ' ""} $value]
        lappend pairs [string tolower $name] [string trim $value]
    }
    return $pairs
}

# Top-level parameters of a kit file, in order
proc ::mulcas::kit::parameters {path} {
    set pairs {}
    set depth 0
    foreach line [logical_lines $path] {
        set head [string tolower [lindex [words $line] 0]]
        if {$head eq ".subckt"} {
            incr depth
        } elseif {$head eq ".ends"} {
            incr depth -1
        } elseif {$head eq ".param" && $depth == 0} {
            lappend pairs {*}[assignments [string range [string trimleft $line] 6 end]]
        }
    }
    return $pairs
}

# Parameter context of one corner
proc ::mulcas::kit::context {process rc} {
    variable cache
    set key "$process/$rc"
    if {[dict exists $cache $key]} {
        return [dict get $cache $key]
    }
    if {$process ni {tt ss ff sf fs}} {
        return -code error -errorcode {MULCAS KIT} "unknown process corner '$process'"
    }
    if {$rc ni {nom high low}} {
        return -code error -errorcode {MULCAS KIT} "unknown RC corner '$rc'"
    }
    set base [root]
    set definitions [dict create \
        mc_mm_switch 0 mc_pr_switch 0 corner_factor 1 \
        process_mc_factor 1 mismatch_factor 1]
    foreach name [list parameters_fet_$process parameters_res_$rc parameters_cap_$rc \
                       models_global models_fet models_resistors models_capacitors] {
        foreach {parameter value} [parameters [file join $base continuous $name.spice]] {
            dict set definitions $parameter $value
        }
    }
    set context [dict create definitions $definitions values [dict create] \
        process $process rc $rc]
    dict set cache $key $context
    return $context
}

# Evaluate a SPICE expression in a corner context, with local names first
proc ::mulcas::kit::evaluate {context text {locals {}} {trail {}}} {
    variable functions
    set output ""
    set rest [string trim $text]
    if {$rest eq ""} {
        return -code error -errorcode {MULCAS KIT} "empty expression"
    }
    while {$rest ne ""} {
        if {[regexp {^(\s+)(.*)$} $rest -> space rest]} {
            append output " "
        } elseif {[regexp {^((?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)(.*)$} $rest -> literal rest]} {
            append output [expr {double($literal)}]
        } elseif {[regexp {^([A-Za-z_][A-Za-z0-9_]*)(\s*\()?(.*)$} $rest -> name call rest]} {
            set lower [string tolower $name]
            if {$call ne ""} {
                if {$lower ni $functions} {
                    return -code error -errorcode {MULCAS KIT} "unknown function '$name' in '$text'"
                }
                append output "${lower}("
            } elseif {[dict exists $locals $lower]} {
                append output [expr {double([dict get $locals $lower])}]
            } else {
                append output [value $context $lower $trail]
            }
        } elseif {[regexp {^(\*\*|[-+*/(),?:<>=!&|])(.*)$} $rest -> operator rest]} {
            append output $operator
        } else {
            return -code error -errorcode {MULCAS KIT} "cannot read '$rest' in '$text'"
        }
    }
    if {[catch {expr $output} result]} {
        return -code error -errorcode {MULCAS KIT} "cannot evaluate '$text': $result"
    }
    return [expr {double($result)}]
}

# One named kit parameter of a corner
proc ::mulcas::kit::value {context name {trail {}}} {
    set name [string tolower $name]
    set definitions [dict get $context definitions]
    if {![dict exists $definitions $name]} {
        return -code error -errorcode {MULCAS KIT} \
            "kit parameter '$name' is not defined for [dict get $context process]/[dict get $context rc]"
    }
    if {$name in $trail} {
        return -code error -errorcode {MULCAS KIT} "kit parameter '$name' refers to itself"
    }
    return [evaluate $context [dict get $definitions $name] {} [linsert $trail end $name]]
}

# Logical lines of one subcircuit in a kit file
proc ::mulcas::kit::subckt {file name} {
    variable cache
    set key "subckt/$file/$name"
    if {[dict exists $cache $key]} {
        return [dict get $cache $key]
    }
    set lines {}
    set inside 0
    foreach line [logical_lines [file join [root] $file]] {
        set words [regexp -all -inline {\S+} $line]
        if {!$inside && [string tolower [lindex $words 0]] eq ".subckt" && [lindex $words 1] eq $name} {
            set inside 1
        }
        if {$inside} {
            lappend lines $line
            if {[string tolower [lindex $words 0]] eq ".ends"} {
                break
            }
        }
    }
    if {!$inside || [string tolower [lindex [words [lindex $lines end]] 0]] ne ".ends"} {
        return -code error -errorcode {MULCAS KIT} "no subcircuit $name in $file"
    }
    dict set cache $key $lines
    return $lines
}

# Local parameters of a subcircuit, given instance values
proc ::mulcas::kit::subckt_locals {context lines given} {
    set locals [dict create]

    # Take the defaults on the .subckt line
    set header [lindex $lines 0]
    foreach {name text} [assignments $header] {
        dict set locals $name [evaluate $context $text $locals]
    }
    dict for {name number} $given {
        dict set locals [string tolower $name] $number
    }

    # Evaluate the .param lines in order
    foreach line [lrange $lines 1 end] {
        if {[string tolower [lindex [words $line] 0]] eq ".param"} {
            foreach {name text} [assignments [string range [string trimleft $line] 6 end]] {
                dict set locals $name [evaluate $context $text $locals]
            }
        }
    }
    return $locals
}

# Instance line of a subcircuit by its element name
proc ::mulcas::kit::element {lines element} {
    foreach line $lines {
        if {[string tolower [lindex [words $line] 0]] eq [string tolower $element]} {
            return $line
        }
    }
    return -code error -errorcode {MULCAS KIT} "no element $element in [lindex $lines 0]"
}

# Model card of a subcircuit, as name and expression pairs
proc ::mulcas::kit::model {lines model} {
    foreach line $lines {
        set head [words $line]
        if {[string tolower [lindex $head 0]] eq ".model" && [lindex $head 1] eq $model} {
            return [assignments $line]
        }
    }
    return -code error -errorcode {MULCAS KIT} "no model $model in [lindex $lines 0]"
}

# Resistance of one res_high_po unit at a temperature, with its parts
proc ::mulcas::kit::resistor {context width length temperature} {
    set lines [subckt continuous/models_resistors.spice sky130_fd_pr__res_high_po]
    set locals [subckt_locals $context $lines [dict create w $width l $length]]

    # Head and body as the kit's subcircuit draws them
    set parts [dict create]
    foreach {element model} {rhead rhead_model rbody rbody_model} {
        set geometry [assignments [element $lines $element]]
        set w [evaluate $context [dict get $geometry w] $locals]
        set l [evaluate $context [dict get $geometry l] $locals]
        set card [model $lines $model]
        set card_locals [dict merge $locals [dict create w $w l $l]]
        set sheet [evaluate $context [dict get $card rsh] $card_locals]
        set ohms [expr {$sheet * $l / $w}]
        set tnom 27.0
        set tc1 0.0
        set tc2 0.0
        foreach name {tc1 tc2 tnom} {
            if {[dict exists $card $name]} {
                set $name [evaluate $context [dict get $card $name] $card_locals]
            }
        }
        set delta [expr {$temperature - $tnom}]
        set ohms [expr {$ohms * (1.0 + $tc1 * $delta + $tc2 * $delta * $delta)}]
        dict set parts $element $ohms
        dict set parts ${element}_sheet $sheet
    }
    dict set parts weff [dict get $locals weff]
    dict set parts leff [dict get $locals leff]
    dict set parts total [expr {[dict get $parts rhead] + [dict get $parts rbody]}]
    return $parts
}

# Poly-to-substrate capacitance of one res_high_po unit, in farads
proc ::mulcas::kit::resistor_capacitance {context width length} {
    return [poly_capacitance $context sky130_fd_pr__res_high_po $width $length]
}

# Poly-to-substrate capacitance of one unit of a poly resistor subcircuit, from its xc0 and xc1
proc ::mulcas::kit::poly_capacitance {context name width length} {
    set lines [subckt continuous/models_resistors.spice $name]
    set locals [subckt_locals $context $lines [dict create w $width l $length]]
    set parasitic [subckt continuous/models_capacitors.spice sky130_fd_pr__model__parasitic__cap_p2ps]
    set total 0.0
    foreach element {xc0 xc1} {
        set line [element $lines $element]
        set geometry [assignments $line]
        set w [evaluate $context [dict get $geometry w] $locals]
        set l [evaluate $context [dict get $geometry l] $locals]
        set m 1.0
        if {[dict exists $geometry m]} {
            set m [evaluate $context [dict get $geometry m] $locals]
        }
        set inner [subckt_locals $context $parasitic [dict create w $w l $l]]
        set card [assignments [element $parasitic c0]]
        set total [expr {$total + $m * [evaluate $context [dict get $card c] $inner]}]
    }
    return $total
}

# Resistance of one res_xhigh_po unit at a temperature, in Ohm, as ngspice gives it.
# ngspice drifts only the two heads (rhead), by the reshead card. The body is a behavioural
# resistor that no model card reaches, and a 0.35 by 135 um unit simulated at -40, 27 and 85 C
# moved only by its heads' 16 Ohm of 1 MOhm. drifted applies the resbody card as well.
# vsub is v(sub, r1) in the body's substrate term, whose factor is 1 at the default 0 V, and
# the body's voltage term is taken at zero bias.
proc ::mulcas::kit::xhigh_resistor {context width length temperature {vsub 0.0}} {
    set lines [subckt continuous/models_resistors.spice sky130_fd_pr__res_xhigh_po]
    set locals [subckt_locals $context $lines [dict create w $width l $length]]

    # Read the head and body temperature cards
    set tc [dict create]
    foreach {part name} {rhead reshead rbody resbody} {
        set card [model $lines $name]
        set coefficients [dict create tc1 0.0 tc2 0.0 tnom 27.0]
        foreach key {tc1 tc2 tnom} {
            if {[dict exists $card $key]} {
                dict set coefficients $key [evaluate $context [dict get $card $key] $locals]
            }
        }
        dict set tc $part $coefficients
    }
    set factor [dict create]
    dict for {part coefficients} $tc {
        set delta [expr {$temperature - [dict get $coefficients tnom]}]
        dict set factor $part [expr {1.0 + [dict get $coefficients tc1] * $delta + [dict get $coefficients tc2] * $delta * $delta}]
    }

    # Sum the two heads as the subcircuit draws them
    set heads 0.0
    foreach element {rend1 rend2} {
        set heads [expr {$heads + [evaluate $context [dict get [assignments [element $lines $element]] r] $locals]}]
    }

    # Scale the body by its substrate term, which the evaluator cannot read from the element line
    foreach name {sub1 sub2 sub3 sub4 sub5} {
        set $name [dict get $locals $name]
    }
    set substrate [expr {($sub1 + $sub2 * tanh($sub3 * (min(2.0 * $vsub, $sub4) + $sub5)))
        / ($sub1 + $sub2 * tanh($sub3 * $sub5))}]
    set body [expr {[dict get $locals rbody] * $substrate}]

    set rhead [expr {$heads * [dict get $factor rhead]}]
    return [dict create rhead $rhead rbody $body total [expr {$rhead + $body}] \
        drifted [expr {$rhead + $body * [dict get $factor rbody]}] tc $tc]
}

# Poly-to-substrate capacitance of one res_xhigh_po unit, in farads
proc ::mulcas::kit::xhigh_capacitance {context width length} {
    return [poly_capacitance $context sky130_fd_pr__res_xhigh_po $width $length]
}

# Capacitance of one cap_mim_m3_1, sides in um, in farads
proc ::mulcas::kit::mim {context width length} {
    set lines [subckt continuous/models_capacitors.spice sky130_fd_pr__cap_mim_m3_1]
    set locals [subckt_locals $context $lines [dict create w $width l $length]]
    return [dict get $locals carea]
}

# Widths in um where a kit fet's model cards change bin, from their wmin and wmax
proc ::mulcas::kit::width_edges {name} {
    set edges {}
    foreach line [subckt continuous/models_fet.spice $name] {
        if {[string tolower [lindex [words $line] 0]] ne ".model"} {
            continue
        }
        set card [assignments $line]
        foreach key {wmin wmax} {
            if {![dict exists $card $key] || ![string is double -strict [dict get $card $key]]} {
                return -code error -errorcode {MULCAS KIT} "a model card of $name has no plain $key"
            }
            lappend edges [format %.6g [expr {[dict get $card $key] * 1e6}]]
        }
    }
    if {[llength $edges] == 0} {
        return -code error -errorcode {MULCAS KIT} "no model cards in $name"
    }
    return [lsort -real -unique $edges]
}

# Overlap, oxide and drain junction values of nfet_g5v0d10v5, equal in every bin of nhv_model
proc ::mulcas::kit::nfet_capacitance {context} {
    return [fet_capacitance $context sky130_fd_pr__nfet_g5v0d10v5 nhv_model]
}

# Overlap, oxide and drain junction values of pfet_g5v0d10v5, equal in every bin of phv_model
proc ::mulcas::kit::pfet_capacitance {context} {
    return [fet_capacitance $context sky130_fd_pr__pfet_g5v0d10v5 phv_model]
}

# Capacitance values of a fet's first model card, the drain's junction taken from the source's
# where the card gives only one
proc ::mulcas::kit::fet_capacitance {context name prefix} {
    variable cache
    set key "fet/$prefix/[dict get $context process]/[dict get $context rc]"
    if {[dict exists $cache $key]} {
        return [dict get $cache $key]
    }
    set lines [subckt continuous/models_fet.spice $name]
    set models [regexp -all -inline "$prefix\\.\[0-9\]+" [join $lines]]
    if {[llength $models] == 0} {
        set card {}
        foreach line [logical_lines [file join [root] continuous/models_fet.spice]] {
            if {[string match -nocase ".model $prefix.1 *" $line]} {
                set card [assignments $line]
                break
            }
        }
    } else {
        set card [model $lines [lindex $models 0]]
    }
    if {[llength $card] == 0} {
        return -code error -errorcode {MULCAS KIT} "no $prefix card for [string map {sky130_fd_pr__ ""} $name]"
    }
    set result [dict create]
    foreach name {cgdo cgso cgdl cgsl toxe epsrox dlc cjd cjswd cjswgd cjs cjsws cjswgs} {
        if {[dict exists $card $name]} {
            dict set result $name [evaluate $context [dict get $card $name]]
        }
    }
    foreach {name fallback} {cjd cjs cjswd cjsws cjswgd cjswgs} {
        if {![dict exists $result $name] && [dict exists $result $fallback]} {
            dict set result $name [dict get $result $fallback]
        }
    }
    foreach name {cgdo cgso cgdl cgsl toxe epsrox dlc cjd cjswd cjswgd} {
        if {![dict exists $result $name]} {
            return -code error -errorcode {MULCAS KIT} "$prefix has no $name"
        }
    }
    dict set cache $key $result
    return $result
}

# Source and drain diffusion of a one-finger g5v0d10v5 fet of a width in um, as the kit's
# generator draws it and Magic extracts it: ad and as in um^2, pd and ps in um, each for one
# copy because ngspice multiplies by m itself. The perimeters hold the gate edge, as the kit's
# cards take them (permod 1).
proc ::mulcas::kit::diffusion {kind width} {
    if {$kind ni {nfet pfet}} {
        return -code error -errorcode {MULCAS KIT} "no diffusion facts for a fet of kind '$kind'"
    }
    set stripe [fact ${kind}_stripe_width]
    set area [expr {$stripe * $width}]
    set perimeter [expr {2.0 * ($stripe + $width)}]
    return [dict create ad $area as $area pd $perimeter ps $perimeter]
}

# Area and perimeter of a rectangle, in um^2 and um
proc ::mulcas::kit::rectangle {width length} {
    return [dict create area [expr {$width * $length}] perimeter [expr {2.0 * ($width + $length)}]]
}

# Gate head of a one-finger nfet of a length in um, drawn with its contact on one side only
# (topc 1 botc 0): the poly beyond the channel and the li and metal 1 pad on the contact
proc ::mulcas::kit::gate_head {length} {
    set reach [expr {[fact nfet_gate_reach] + [fact gate_extension]}]
    set row [expr {$length - 2.0 * [fact poly_contact_inset]}]

    # Poly ends at the channel's two edges, which are no edges of the poly
    set poly [dict create area [expr {$length * $reach}] perimeter [expr {2.0 * ($length + $reach)}]]
    return [dict create poly $poly \
        li [rectangle [expr {$row + 2.0 * [fact li_row_reach]}] [fact li_row_width]] \
        metal1 [rectangle [expr {$row + 2.0 * [fact metal1_row_reach]}] [fact metal1_row_width]]]
}

# Li and metal 1 stripe on one drain of a one-finger fet of a width in um
proc ::mulcas::kit::drain_stripe {width} {
    set row [expr {$width - 2.0 * [fact diffusion_contact_inset]}]
    return [dict create \
        li [rectangle [fact li_row_width] [expr {$row + 2.0 * [fact li_row_reach]}]] \
        metal1 [rectangle [fact metal1_row_width] [expr {$row + 2.0 * [fact metal1_row_reach]}]]]
}

# Magic technology file of the kit
proc ::mulcas::kit::tech_file {} {
    set libraries [file dirname [root]]
    set pdk [file tail [file dirname $libraries]]
    return [file join $libraries magic $pdk.tech]
}

# Capacitance coefficients that Magic extracts with its first style in its first variant
# (ngspice()): poly, li and metal 1 over the substrate, and a MiM's top-plate metal 4 over its
# bottom-plate metal 3, area in aF/um^2 and perimeter in aF/um
proc ::mulcas::kit::extraction {{path ""}} {
    variable cache
    if {$path eq ""} {
        set path [tech_file]
    }
    set key "extraction/$path"
    if {[dict exists $cache $key]} {
        return [dict get $cache $key]
    }
    if {![file readable $path]} {
        return -code error -errorcode {MULCAS KIT} "cannot read Magic technology file $path"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    # Lines that give each coefficient, by their words before the value
    set wanted {
        {defaultareacap *poly active}                    {poly area}
        {defaultperimeter *poly active}                  {poly perimeter}
        {defaultareacap allli locali}                    {li area}
        {defaultperimeter allli locali}                  {li perimeter}
        {defaultareacap allm1 metal1}                    {metal1 area}
        {defaultperimeter allm1 metal1}                  {metal1 perimeter}
        {defaultoverlap allm4 metal4 allm3 metal3}       {metal4_metal3 area}
        {defaultsideoverlap allm4 metal4 allm3 metal3}   {metal4_metal3 perimeter}
    }

    # Walk the extract section's first style, where the first variant is in force
    set found [dict create]
    set section ""
    set styles 0
    set active 1
    foreach line $lines {
        set words [regexp -all -inline {\S+} [regsub {#.*$} $line {}]]
        if {[llength $words] == 0} {
            continue
        }
        set head [lindex $words 0]
        if {$section eq ""} {
            if {$head eq "extract" && [llength $words] == 1} {
                set section extract
            }
            continue
        }
        if {$head eq "end"} {
            break
        }
        if {$head eq "style"} {
            if {[incr styles] > 1} {
                break
            }
            set style [lindex $words 1]
            set first ""
            set at [lsearch $words variants]
            if {$at >= 0} {
                set first [lindex [split [lindex $words [expr {$at + 1}]] ,] 0]
            }
            continue
        }
        if {$head eq "variants"} {
            set active [expr {[lindex $words 1] eq "*" || $first in [split [lindex $words 1] ,]}]
            continue
        }
        set leading [lrange $words 0 end-1]
        if {!$active || ![dict exists $wanted $leading] || [dict exists $found $leading]} {
            continue
        }
        set value [lindex $words end]
        if {![string is double -strict $value] || $value <= 0} {
            return -code error -errorcode {MULCAS KIT} "$path: [coefficient $leading of] is '$value', not a positive number"
        }
        dict set found $leading $value
    }
    if {$styles == 0} {
        return -code error -errorcode {MULCAS KIT} "$path has no extract style"
    }

    set result [dict create]
    dict for {leading place} $wanted {
        if {![dict exists $found $leading]} {
            return -code error -errorcode {MULCAS KIT} "$path: extract style $style$first has no [coefficient $leading for]"
        }
        dict set result {*}$place [dict get $found $leading]
    }
    dict set cache $key $result
    return $result
}

# Name of a tech file's coefficient from its line's words, such as defaultareacap for allm1
proc ::mulcas::kit::coefficient {leading joint} {
    set kind [lindex $leading 0]
    if {[llength $leading] == 5} {
        return "$kind $joint [lindex $leading 1] over [lindex $leading 3]"
    }
    return "$kind $joint [lindex $leading 1]"
}

# Capacitance in farads that Magic's extraction puts between a MiM's plates beside the
# device, from the top plate's metal 4 over the bottom plate's metal 3
proc ::mulcas::kit::mim_coupling {side} {
    set coefficients [dict get [extraction] metal4_metal3]
    set top [expr {$side - 2.0 * [fact mim_top_inset]}]
    return [expr {($top * $top * [dict get $coefficients area] + 4.0 * $top * [dict get $coefficients perimeter]) * 1e-18}]
}

# Substrate capacitance in farads of shapes given as layer, area and perimeter in um
proc ::mulcas::kit::wiring {shapes} {
    set coefficients [extraction]
    set total 0.0
    dict for {layer shape} $shapes {
        set total [expr {$total + [dict get $shape area] * [dict get $coefficients $layer area]
            + [dict get $shape perimeter] * [dict get $coefficients $layer perimeter]}]
    }
    return [expr {$total * 1e-18}]
}
