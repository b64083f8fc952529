# Column amplifier layout

# Leave Magic with an error status on any failure, because Magic itself exits 0
if {[catch {
    # Sizes and the shared plan
    set root [file dirname [file dirname [file normalize [info script]]]]
    lappend auto_path [file join $root lib]
    package require mulcas
    source [file join $root lib mulcas column_amp draw.tcl]
    namespace import ::mulcas::column_amp::draw::*
    proc fp {name} { return [::mulcas::column_amp::floorplan::rule $name] }
    set build [file join $root build column_amp]
    if {[info exists ::env(MULCAS_BUILD)]} {
        set build [file normalize $::env(MULCAS_BUILD)]
    }
    set sizes [::mulcas::cli::load [file join $build sizes.tcl] "size SPEC"]

    # Cell width
    if {![dict exists $sizes cell_width] || ![string is double -strict [dict get $sizes cell_width]]
            || [dict get $sizes cell_width] <= 0} {
        error "[file join $build sizes.tcl] gives no cell width"
    }
    set cell_width [dict get $sizes cell_width]

    # Load as equal MIM units within the kit's sides
    set side_min [::mulcas::kit::fact mim_side_min]
    set side_max [::mulcas::kit::fact mim_side_max]
    set cl [dict get $sizes cl]
    set garbled [catch {
        set mim_width [dict get $cl width]
        set mim_length [dict get $cl length]
        set mim_units [dict get $cl units]
    }]
    if {!$garbled} {
        foreach side [list $mim_width $mim_length] {
            if {![string is double -strict $side] || $side < $side_min || $side > $side_max} {
                set garbled 1
            }
        }
        if {![string is integer -strict $mim_units] || $mim_units < 1} {
            set garbled 1
        }
    }
    if {$garbled} {
        error "cl {$cl} is not a width and length of $side_min to $side_max um and a count of units"
    }
    set plan [::mulcas::column_amp::array::plan $sizes]

    # Start from an empty cell
    file mkdir $build
    cd $build
    foreach old [glob -nocomplain column_amp.mag column_amp.gds sky130_fd_pr__*.mag] {
        file delete $old
    }
    drc off
    units internal
    snap internal
    load column_amp -silent
    box values 0 0 0 0

    set m1 [dict get $sizes m1]
    set unit [dict get $sizes unit]
    set xc [expr {$cell_width / 2.0}]
    set pitch [fp column_pitch]
    set columns [dict get $plan columns]
    set rows [dict get $plan rows]
    set last_column [expr {$columns - 1}]
    proc column_x {column} {
        global xc pitch columns
        return [expr {$xc + ($column - ($columns - 1) / 2.0) * $pitch}]
    }

    # Input device: fingers, its own body ring, gate contacts below
    set length [dict get $m1 length]
    set fingers [dict get $m1 fingers]
    set finger [dict get $m1 finger]
    set m1cell [magic::gencell_makecell sky130::sky130_fd_pr__nfet_g5v0d10v5 \
        w $finger l $length nf $fingers guard 1 topc 0 botc 1 viagl 100 viagr 100]
    writeall force $m1cell
    lassign [extent [cell_rects $m1cell mvpsubdiff]] rx0 ry0 rx1 ry1
    set guard [fp guard_width]
    set dn_margin [fp dnwell_margin]
    set ring_bottom [expr {$guard + [fp guard_gap] + $dn_margin}]
    set y_m1 [expr {$ring_bottom - $ry0}]
    box values 0 0 0 0
    getcell $m1cell child 0 0 parent [ongrid $xc]um [ongrid $y_m1]um
    puts "layout: M1 $fingers x [format %.2f $finger] um / [format %.2f $length] um"

    # Stripes of M1: drains inside, sources at both ends
    set stripes {}
    set ring_sides {}
    foreach rect [cell_rects $m1cell metal1] {
        lassign $rect a b c d
        if {$d - $b > 0.8 * $finger && $c - $a < 0.5} {
            set x [expr {($a + $c) / 2.0 + $xc}]
            if {$a < $rx0 + 0.4 || $c > $rx1 - 0.4} {
                lappend ring_sides $x
            } else {
                lappend stripes [list $x [expr {$b + $y_m1}] [expr {$d + $y_m1}]]
            }
        }
    }
    set stripes [lsort -real -index 0 $stripes]
    set stripe_x [cluster [lmap stripe $stripes {lindex $stripe 0}]]
    if {[llength $stripe_x] != $fingers + 1} {
        error "expected [expr {$fingers + 1}] source and drain stripes, found [llength $stripe_x]"
    }
    set stripe_bottom [expr {max([lindex $stripes 0 1], [lindex $stripes end 1])}]
    set stripe_top [expr {min([lindex $stripes 0 2], [lindex $stripes end 2])}]
    set sources {}
    set drains {}
    for {set k 0} {$k < [llength $stripe_x]} {incr k} {
        if {$k % 2 == 0} {
            lappend sources [lindex $stripe_x $k]
        } else {
            lappend drains [lindex $stripe_x $k]
        }
    }

    # Deep n-well with its n-well ring on VDD
    set dn_x0 [expr {$xc + $rx0 - $dn_margin}]
    set dn_x1 [expr {$xc + $rx1 + $dn_margin}]
    set dn_y0 [expr {$y_m1 + $ry0 - $dn_margin}]
    set dn_y1 [expr {$y_m1 + $ry1 + $dn_margin}]
    place $dn_x0 $dn_y0 $dn_x1 $dn_y1
    sky130::mvdeep_nwell_draw

    # VSS guard ring outside the deep n-well, contacted to metal 1
    set g_x0 [expr {$dn_x0 - [fp guard_gap] - $guard}]
    set g_x1 [expr {$dn_x1 + [fp guard_gap] + $guard}]
    set g_y0 [expr {$dn_y0 - [fp guard_gap] - $guard}]
    set g_y1 [expr {$dn_y1 + [fp guard_gap] + $guard}]
    foreach {x0 y0 x1 y1} [list \
            $g_x0 $g_y0 $g_x1 [expr {$g_y0 + $guard}] \
            $g_x0 [expr {$g_y1 - $guard}] $g_x1 $g_y1 \
            $g_x0 $g_y0 [expr {$g_x0 + $guard}] $g_y1 \
            [expr {$g_x1 - $guard}] $g_y0 $g_x1 $g_y1] {
        rect mvpsd $x0 $y0 $x1 $y1
        rect li $x0 $y0 $x1 $y1
        rect metal1 $x0 $y0 $x1 $y1
    }
    set middle [expr {$guard / 2.0}]
    set inset [fp guard_cut_inset]
    set cut [half guard_cut]
    foreach {x0 y0 x1 y1} [list \
            [expr {$g_x0 + $inset}] [expr {$g_y0 + $middle - $cut}] [expr {$g_x1 - $inset}] [expr {$g_y0 + $middle + $cut}] \
            [expr {$g_x0 + $inset}] [expr {$g_y1 - $middle - $cut}] [expr {$g_x1 - $inset}] [expr {$g_y1 - $middle + $cut}] \
            [expr {$g_x0 + $middle - $cut}] [expr {$g_y0 + $inset}] [expr {$g_x0 + $middle + $cut}] [expr {$g_y1 - $inset}] \
            [expr {$g_x1 - $middle - $cut}] [expr {$g_y0 + $inset}] [expr {$g_x1 - $middle + $cut}] [expr {$g_y1 - $inset}]] {
        rect mvpsc $x0 $y0 $x1 $y1
        rect mcon $x0 $y0 $x1 $y1
    }

    # Gate bar under the fingers, then IN down to the cell edge
    set gate_pads {}
    foreach rect [cell_rects $m1cell metal1] {
        lassign $rect a b c d
        if {$d + $y_m1 < $stripe_bottom && $a > $rx0 + 0.4 && $c < $rx1 - 0.4} {
            lappend gate_pads $rect
        }
    }
    if {[llength $gate_pads] == 0} {
        error "found no gate contacts under M1"
    }
    lassign [extent $gate_pads] ga gb gc gd
    set gate_y [expr {($gb + $gd) / 2.0 + $y_m1}]
    rect metal1 [expr {$ga + $xc}] [expr {$gb + $y_m1}] [expr {$gc + $xc}] [expr {$gd + $y_m1}]
    set in_x [expr {($ga + $gc) / 2.0 + $xc}]
    via1 $in_x $gate_y
    rect metal2 [expr {$in_x - [half metal2]}] 0 [expr {$in_x + [half metal2]}] $gate_y
    pin IN metal2 [expr {$in_x - [half pin]}] 0 [expr {$in_x + [half pin]}] [fp pin_length]

    # Source bar across the source stripes and the body ring
    set pad_x [half stripe_pad_x]
    set pad_y [half stripe_pad_y]
    set s_bar [expr {($stripe_bottom + $stripe_top) / 2.0}]
    foreach x $sources {
        rect metal1 [expr {$x - $pad_x}] [expr {$s_bar - $pad_y}] [expr {$x + $pad_x}] [expr {$s_bar + $pad_y}]
        via1 $x $s_bar
    }
    set ring_sides [cluster $ring_sides]
    foreach x [list [lindex $ring_sides 0] [lindex $ring_sides end]] {
        via1 $x $s_bar
    }
    hline metal2 $s_bar [lindex $ring_sides 0] [lindex $ring_sides end] [half bar]

    # Drain bar near the top of the stripes
    set d_bar [expr {$stripe_top - [fp drain_drop]}]
    foreach x $drains {
        rect metal1 [expr {$x - $pad_x}] [expr {$d_bar - $pad_y}] [expr {$x + $pad_x}] [expr {$d_bar + $pad_y}]
        via1 $x $d_bar
    }
    hline metal2 $d_bar [lindex $drains 0] [lindex $drains end] [half bar]

    # Routing channel above the guard ring, one metal 3 track a net, then the array
    # Keep OUT's track lowest and VDD's highest, and take S from the right source stripe and VDD
    # from the ring's right end. The metal 2 risers into the array then lie on or left of the
    # centre, and the risers from M1 that pass OUT's track lie right of it, whatever the widths.
    set channel [expr {$g_y1 + [fp channel_gap]}]
    set track_out [expr {$channel + [fp track_lift]}]
    set track_s [expr {$track_out + [fp track_pitch]}]
    set track_vdd [expr {$track_s + [fp track_pitch]}]
    set pin_y [expr {$track_vdd + [fp track_pitch] / 2.0}]
    set array_y0 [expr {$channel + [fp route_gap]}]

    # Resistor rows, one kit array each
    set unit_length [dict get $unit length]
    set row_cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p69 \
        l $unit_length nx $columns guard 0]
    writeall force $row_cell
    lassign [extent [cell_rects $row_cell xpolycontact]] px0 py0 px1 py1
    set row_pitch [expr {$py1 - $py0 + [fp row_gap]}]
    set pads [dict create]
    foreach rect [cell_rects $row_cell metal1] {
        lassign $rect a b c d
        set column [expr {int(round((($a + $c) / 2.0) / $pitch + ($columns - 1) / 2.0))}]
        set side [expr {$b > 0 ? "top" : "bottom"}]
        if {[dict exists $pads $column $side]} {
            lassign [dict get $pads $column $side] a0 b0 c0 d0
            dict set pads $column $side [list [expr {min($a, $a0)}] [expr {min($b, $b0)}] [expr {max($c, $c0)}] [expr {max($d, $d0)}]]
        } else {
            dict set pads $column $side $rect
        }
    }
    set row_y {}
    for {set row 0} {$row < $rows} {incr row} {
        set y [expr {$array_y0 - $py0 + $row * $row_pitch}]
        lappend row_y $y
        box values 0 0 0 0
        getcell $row_cell child 0 0 parent [ongrid $xc]um [ongrid $y]um
    }
    proc pad {row column side} {
        global pads row_y xc
        lassign [dict get $pads $column $side] a b c d
        set y [lindex $row_y $row]
        return [list [expr {$a + $xc}] [expr {$b + $y}] [expr {$c + $xc}] [expr {$d + $y}]]
    }
    proc pad_centre {row column side} {
        lassign [pad $row $column $side] a b c d
        return [list [expr {($a + $c) / 2.0}] [expr {($b + $d) / 2.0}]]
    }

    # Take a via into the outer part of a pad, leaving the inner part to steps
    proc pad_via_y {row column side} {
        lassign [pad_centre $row $column $side] x y
        return [expr {$side eq "top" ? $y + [fp pad_reach] : $y - [fp pad_reach]}]
    }

    # Find the gap between a column and its neighbour away from RS
    proc outer_gap {column} {
        global plan pitch
        set outward [expr {$column < [dict get $plan rs_column] ? -1 : 1}]
        return [expr {[column_x $column] + $outward * $pitch / 2.0}]
    }
    puts "layout: $rows row(s) of $columns units, [format %.2f $unit_length] um long"

    # Matching: one body size, centroids, dummies
    set bodies [lsort -unique [lmap rect [cell_rects $row_cell ppolyres] {
        lassign $rect a b c d
        format "%.3f x %.3f" [expr {$c - $a}] [expr {$d - $b}]
    }]]
    if {[llength $bodies] != 1} {
        error "resistor bodies of more than one size: [join $bodies {, }] um"
    }
    set match [::mulcas::column_amp::array::matching $plan]
    set y_middle [expr {[lindex $row_y 0] + ($py0 + $py1) / 2.0}]
    foreach role {rs rd} {
        lassign [dict get $match $role] column row
        set centroid($role) [list [expr {[column_x 0] + $column * $pitch}] [expr {$y_middle + $row * $row_pitch}]]
    }
    puts "layout: every unit's body [lindex $bodies 0] um, [expr {$rows * $columns}] units"
    puts [format "layout: RS centroid (%.2f, %.2f) um, RD centroid (%.2f, %.2f) um" \
        {*}$centroid(rs) {*}$centroid(rd)]
    puts "layout: a dummy at both ends of each of $rows row(s), [dict get $match dummies] in all"

    # Links inside the array
    foreach link [dict get $plan links] {
        set row [dict get $link row]
        switch [dict get $link kind] {
            jumper {
                set side [dict get $link side]
                lassign [pad $row [dict get $link from] $side] a b c d
                lassign [pad $row [dict get $link to] $side] e f g h
                if {[dict get $link layer] eq "metal1"} {
                    set y [expr {($b + $d) / 2.0}]
                    rect metal1 [expr {min($a, $e)}] [expr {$y - [half jumper]}] [expr {max($c, $g)}] [expr {$y + [half jumper]}]
                } else {
                    # Step over the RS head on metal 2
                    set y [expr {$side eq "top" ? $b + [fp step_reach] : $d - [fp step_reach]}]
                    lassign [pad_centre $row [dict get $link from] $side] x1
                    lassign [pad_centre $row [dict get $link to] $side] x2
                    via1 $x1 $y
                    via1 $x2 $y
                    hline metal2 $y $x1 $x2 [half bar]
                }
            }
            stack {
                set column [dict get $link column]
                lassign [pad $row $column top] a b c d
                lassign [pad [expr {$row + 1}] $column bottom] e f g h
                rect metal1 [expr {max($a, $e)}] $b [expr {min($c, $g)}] $h
            }
            riser {
                # Climb beside the unit on metal 2, because a step over RS may end on its top pad
                set column [dict get $link column]
                set x [column_x $column]
                set gap_x [outer_gap $column]
                set y1 [pad_via_y $row $column bottom]
                set y2 [expr {[lindex [pad_centre [expr {$row + 1}] $column bottom] 1] + [fp pad_reach]}]
                via1 $x $y1
                via1 $x $y2
                hline metal2 $y1 $x $gap_x [half bar]
                vline metal2 $gap_x $y1 $y2 [half bar]
                hline metal2 $y2 $gap_x $x [half bar]
            }
        }
    }

    # Dummy columns tied to VSS from the guard ring to the top rail
    set top_y [expr {[lindex $row_y end] + $py1 + [fp rail_gap]}]
    set rail_top [expr {$top_y + [fp rail_height]}]
    foreach column [list 0 $last_column] {
        set x [column_x $column]
        rect metal1 [expr {$x - [half dummy]}] [expr {$g_y1 - $guard}] [expr {$x + [half dummy]}] $rail_top
    }
    rect metal1 [column_x 0] $top_y [column_x $last_column] $rail_top

    # Stretch the ring's top metal 1 under both dummy columns, which lie beyond the ring when the array is wider
    rect metal1 [expr {min($g_x0, [column_x 0] - [half dummy])}] [expr {$g_y1 - $guard}] \
        [expr {max($g_x1, [column_x $last_column] + [half dummy])}] $g_y1

    # RS: VSS end up to the rail
    lassign [dict get $plan ends VSS] row column side
    lassign [pad $row $column $side] a b c d
    rect metal1 $a $b $c $rail_top

    # Load above the array, one column of units
    set mim_cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 \
        w $mim_width l $mim_length nx 1 ny $mim_units]
    writeall force $mim_cell
    lassign [extent [cell_rects $mim_cell metal3]] ma mb mc md
    lassign [extent [cell_rects $mim_cell mimcapcontact]] ta tb tc td
    set mim_x [expr {$cell_width - [fp mim_margin] - $mc}]
    set mim_y [expr {$array_y0 + [fp mim_lift] - $mb}]
    box values 0 0 0 0
    getcell $mim_cell child 0 0 parent [ongrid $mim_x]um [ongrid $mim_y]um
    puts "layout: CL $mim_units x [format %.2f $mim_width] um x [format %.2f $mim_length] um"

    # Bottom plate: last dummy column up on metal 3, across when the load lies to one side
    set vss_x [column_x $last_column]
    set vss_y [expr {$mim_y + $mb - [fp tie_drop]}]
    set tie_x [expr {min(max($vss_x, $mim_x + $ma + [half tie]), $mim_x + $mc - [half tie])}]
    via1 $vss_x $vss_y
    via2 $vss_x $vss_y
    hline metal3 $vss_y $vss_x $tie_x [half tie]
    vline metal3 $tie_x $vss_y [expr {$mim_y + $mb}] [half tie]

    # OUT: middle drain up to its track, over to the first RD unit and to the top plate
    set d_x [lindex $drains [expr {[llength $drains] / 2}]]
    lassign [dict get $plan ends OUT] row column side
    set out_x [column_x $column]
    set out_via [pad_via_y $row $column $side]
    set top_x [expr {$mim_x + $ta + [fp top_plate_inset]}]
    vline metal2 $d_x $d_bar $track_out
    via2 $d_x $track_out
    via2 $out_x $track_out
    via3 $top_x $track_out
    hline metal3 $track_out [expr {min($d_x, $out_x, $top_x)}] [expr {max($d_x, $out_x, $top_x)}]
    vline metal2 $out_x $track_out $out_via
    via1 $out_x $out_via
    vline metal4 $top_x $track_out [expr {$mim_y + $tb + [fp top_plate_inset]}]
    pin OUT metal2 [expr {$out_x - [half pin]}] $pin_y [expr {$out_x + [half pin]}] [expr {$pin_y + [fp pin_length]}]

    # S: right source stripe up to its track, over to the RS unit
    set s_x [lindex $sources end]
    lassign [dict get $plan ends S] row column side
    set rs_x [column_x $column]
    set rs_via [pad_via_y $row $column $side]
    vline metal2 $s_x $s_bar $track_s
    via2 $s_x $track_s
    via2 $rs_x $track_s
    hline metal3 $track_s $s_x $rs_x
    vline metal2 $rs_x $track_s $rs_via
    via1 $rs_x $rs_via

    # VDD: n-well ring up to its track, over to the first dummy column and up past the array
    set tap_x [expr {$dn_x1 - [fp tap_inset]}]
    set tap_y [expr {$dn_y1 + [::mulcas::kit::fact nwell_ring_offset]}]
    set rail_x [column_x 0]
    set rail_y [expr {$top_y + [fp vdd_rail_lift]}]
    mcon $tap_x $tap_y
    rect metal1 [expr {$tap_x - [half tap]}] [expr {$tap_y - [half tap]}] [expr {$tap_x + [half tap]}] [expr {$tap_y + [half tap]}]
    via1 $tap_x $tap_y
    vline metal2 $tap_x $tap_y $track_vdd
    via2 $tap_x $track_vdd
    via2 $rail_x $track_vdd
    hline metal3 $track_vdd $rail_x $tap_x
    vline metal2 $rail_x $track_vdd $rail_y
    pin VDD metal2 [expr {$rail_x - [half pin]}] $pin_y [expr {$rail_x + [half pin]}] [expr {$pin_y + [fp pin_length]}]

    # VDD end: along the rail, down the gap on the last RD unit's outer side, in to its pad
    # Come down between columns, because a metal 2 step over RS may end on the unit's other pad.
    lassign [dict get $plan ends VDD] row column side
    set vdd_x [column_x $column]
    set vdd_via [pad_via_y $row $column $side]
    set gap_x [outer_gap $column]
    hline metal2 $rail_y $rail_x $gap_x
    vline metal2 $gap_x $vdd_via $rail_y
    hline metal2 $vdd_via $gap_x $vdd_x
    via1 $vdd_x $vdd_via

    # VSS pin on the guard ring
    set pin_middle [expr {($g_y0 + $g_y1) / 2.0}]
    pin VSS metal1 [expr {$g_x1 - $guard}] $pin_middle $g_x1 [expr {$pin_middle + [fp pin_length]}]

    # Check the drawn width against the cell
    select top cell
    lassign [lmap value [box values] {expr {$value * [::mulcas::kit::fact grid]}}] x0 y0 x1 y1
    puts [format "layout: cell %.2f um x %.2f um in a %.2f um column" [expr {$x1 - $x0}] [expr {$y1 - $y0}] $cell_width]
    if {$x0 < -1e-6 || $x1 > $cell_width + 1e-6} {
        error [format "the drawing spans %.2f to %.2f um, outside the %.2f um cell" $x0 $x1 $cell_width]
    }

    # Save the cell and its GDS
    writeall force column_amp
    gds write column_amp.gds
    puts "layout: wrote [file join $build column_amp.gds]"
} message]} {
    puts stderr "layout: $message"
    exit 1
}
quit -noprompt
