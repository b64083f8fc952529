# Column amplifier layout

namespace eval ::mulcas::column_amp::layout {
    # Wire half widths in um beyond the shared ones
    variable wires {
        bar           0.18
        stripe_pad_x  0.18
        stripe_pad_y  0.25
        jumper        0.3
        dummy         0.295
        tap           0.2
        tie           0.3
    }
}

# Read one floorplan rule
proc ::mulcas::column_amp::layout::rule {name} {
    return [::mulcas::column_amp::floorplan::rule $name]
}

# Draw the cell from the sizes of a build
proc ::mulcas::column_amp::layout::draw_cell {build} {
    variable wires
    wire_names $wires
    set path [file join $build sizes.tcl]
    set sizes [check_sizes [::mulcas::cli::load $path "size SPEC"] $path]
    start_cell $build
    set device [draw_input_device $sizes]
    set dnwell [draw_wells $device]
    set ring [draw_guard_ring $dnwell]
    set tracks [channel_tracks $ring]
    set array [draw_resistor_array $sizes $ring $tracks]
    set load [draw_capacitor $sizes $array]
    route_nets $device $dnwell $tracks $array $load
    label_ports $device $ring $tracks $array
    finish_cell $build [dict get $sizes cell_width]
}

# Check the sizes that the steps read
proc ::mulcas::column_amp::layout::check_sizes {sizes path} {
    # Every number present
    foreach {key name kind} {
        cell_width    "cell width"            double
        {m1 length}   "M1 gate length"        double
        {m1 finger}   "M1 finger width"       double
        {m1 fingers}  "M1 finger count"       integer
        {unit length} "resistor unit length"  double
        rows          "row count"             integer
        per_row       "RD units per row"      integer
        rd_units      "RD unit count"         integer
        rs_units      "RS unit count"         integer
    } {
        if {![dict exists $sizes {*}$key] || ![string is $kind -strict [dict get $sizes {*}$key]]} {
            error "$path gives no $name"
        }
    }
    if {[dict get $sizes cell_width] <= 0} {
        error "$path gives no cell width"
    }

    # Kit's least sizes
    # Check them here, because gencell_makecell draws a device without the kit's own check.
    foreach {key name fact} {
        {m1 length}   "M1 gate length"        nfet_length_min
        {m1 finger}   "M1 finger width"       nfet_width_min
        {unit length} "resistor unit length"  res_length_min
    } {
        set value [dict get $sizes {*}$key]
        set least [::mulcas::kit::fact $fact]
        if {$value < $least} {
            error "$name $value um is under the kit's $least um"
        }
    }
    if {[dict get $sizes m1 fingers] < 1} {
        error "M1 finger count [dict get $sizes m1 fingers] is under 1"
    }

    # MiM sides and unit count
    set side_min [::mulcas::kit::fact mim_side_min]
    set side_max [::mulcas::kit::fact mim_side_max]
    set cl {}
    if {[dict exists $sizes cl]} {
        set cl [dict get $sizes cl]
    }
    set garbled [expr {![dict exists $cl width] || ![dict exists $cl length] || ![dict exists $cl units]}]
    if {!$garbled} {
        foreach side [list [dict get $cl width] [dict get $cl length]] {
            if {![string is double -strict $side] || $side < $side_min || $side > $side_max} {
                set garbled 1
            }
        }
        set units [dict get $cl units]
        if {![string is integer -strict $units] || $units < 1} {
            set garbled 1
        }
    }
    if {$garbled} {
        error "cl {$cl} is not a width and length of $side_min to $side_max um and a count of units"
    }
    return $sizes
}

# Open an empty cell in the build folder
proc ::mulcas::column_amp::layout::start_cell {build} {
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
}

# Draw M1 above the guard ring with its own body ring, and strap its gate, sources and drains
proc ::mulcas::column_amp::layout::draw_input_device {sizes} {
    set m1 [dict get $sizes m1]
    set length [dict get $m1 length]
    set fingers [dict get $m1 fingers]
    set finger [dict get $m1 finger]
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__nfet_g5v0d10v5 \
        w $finger l $length nf $fingers guard 1 topc 0 botc 1 viagl 100 viagr 100]
    writeall force $cell
    set body [extent [cell_rects $cell mvpsubdiff]]
    lassign $body rx0 ry0 rx1 ry1
    set x [expr {[dict get $sizes cell_width] / 2.0}]
    set y [expr {[rule guard_width] + [rule guard_gap] + [rule dnwell_margin] - $ry0}]
    box values 0 0 0 0
    getcell $cell child 0 0 parent [ongrid $x]um [ongrid $y]um
    puts "layout: M1 $fingers x [format %.2f $finger] um / [format %.2f $length] um"

    set device [stripes $cell $x $y $body $finger $fingers]
    dict set device body [list [expr {$x + $rx0}] [expr {$y + $ry0}] [expr {$x + $rx1}] [expr {$y + $ry1}]]
    dict set device gate [gate_bar $cell $x $y $body [dict get $device bottom]]
    dict set device source_y [source_bar $device]
    dict set device drain_y [drain_bar $device]
    return $device
}

# Find M1's stripes, sources at both ends and drains between, and its body ring's sides
proc ::mulcas::column_amp::layout::stripes {cell x y body finger fingers} {
    lassign $body rx0 ry0 rx1 ry1
    set stripes {}
    set sides {}
    foreach rect [cell_rects $cell metal1] {
        lassign $rect a b c d
        if {$d - $b > 0.8 * $finger && $c - $a < 0.5} {
            set middle [expr {($a + $c) / 2.0 + $x}]
            if {$a < $rx0 + 0.4 || $c > $rx1 - 0.4} {
                lappend sides $middle
            } else {
                lappend stripes [list $middle [expr {$b + $y}] [expr {$d + $y}]]
            }
        }
    }
    set stripes [lsort -real -index 0 $stripes]
    set centres [cluster [lmap stripe $stripes {lindex $stripe 0}]]
    if {[llength $centres] != $fingers + 1} {
        error "expected [expr {$fingers + 1}] source and drain stripes, found [llength $centres]"
    }
    set sources {}
    set drains {}
    for {set k 0} {$k < [llength $centres]} {incr k} {
        if {$k % 2 == 0} {
            lappend sources [lindex $centres $k]
        } else {
            lappend drains [lindex $centres $k]
        }
    }
    return [dict create sources $sources drains $drains sides [cluster $sides] \
        bottom [expr {max([lindex $stripes 0 1], [lindex $stripes end 1])}] \
        top [expr {min([lindex $stripes 0 2], [lindex $stripes end 2])}]]
}

# Join the gate contacts under the fingers on metal 1; return the bar's centre
proc ::mulcas::column_amp::layout::gate_bar {cell x y body bottom} {
    lassign $body rx0 ry0 rx1 ry1
    set pads {}
    foreach rect [cell_rects $cell metal1] {
        lassign $rect a b c d
        if {$d + $y < $bottom && $a > $rx0 + 0.4 && $c < $rx1 - 0.4} {
            lappend pads $rect
        }
    }
    if {[llength $pads] == 0} {
        error "found no gate contacts under M1"
    }
    lassign [extent $pads] a b c d
    rect metal1 [expr {$a + $x}] [expr {$b + $y}] [expr {$c + $x}] [expr {$d + $y}]
    return [list [expr {($a + $c) / 2.0 + $x}] [expr {($b + $d) / 2.0 + $y}]]
}

# Strap the sources and the body ring across the middle of the stripes on metal 2; return its height
proc ::mulcas::column_amp::layout::source_bar {device} {
    set y [expr {([dict get $device bottom] + [dict get $device top]) / 2.0}]
    foreach x [dict get $device sources] {
        stripe_via $x $y
    }
    set sides [dict get $device sides]
    foreach x [list [lindex $sides 0] [lindex $sides end]] {
        via1 $x $y
    }
    hline metal2 $y [lindex $sides 0] [lindex $sides end] [half bar]
    return $y
}

# Strap the drains near the top of the stripes on metal 2; return its height
proc ::mulcas::column_amp::layout::drain_bar {device} {
    set y [expr {[dict get $device top] - [rule drain_drop]}]
    set drains [dict get $device drains]
    foreach x $drains {
        stripe_via $x $y
    }
    hline metal2 $y [lindex $drains 0] [lindex $drains end] [half bar]
    return $y
}

# Land a via 1 on a stripe, on a metal 1 pad wider than the stripe
proc ::mulcas::column_amp::layout::stripe_via {x y} {
    set pad_x [half stripe_pad_x]
    set pad_y [half stripe_pad_y]
    rect metal1 [expr {$x - $pad_x}] [expr {$y - $pad_y}] [expr {$x + $pad_x}] [expr {$y + $pad_y}]
    via1 $x $y
}

# Draw the deep n-well around M1 with its n-well ring; return its box
proc ::mulcas::column_amp::layout::draw_wells {device} {
    set margin [rule dnwell_margin]
    lassign [dict get $device body] x0 y0 x1 y1
    set dnwell [list [expr {$x0 - $margin}] [expr {$y0 - $margin}] [expr {$x1 + $margin}] [expr {$y1 + $margin}]]
    place {*}$dnwell
    sky130::mvdeep_nwell_draw
    return $dnwell
}

# Draw the VSS guard ring outside the deep n-well, contacted to metal 1; return its outer box
proc ::mulcas::column_amp::layout::draw_guard_ring {dnwell} {
    lassign $dnwell dn_x0 dn_y0 dn_x1 dn_y1
    set guard [rule guard_width]
    set x0 [expr {$dn_x0 - [rule guard_gap] - $guard}]
    set x1 [expr {$dn_x1 + [rule guard_gap] + $guard}]
    set y0 [expr {$dn_y0 - [rule guard_gap] - $guard}]
    set y1 [expr {$dn_y1 + [rule guard_gap] + $guard}]

    # Sides
    foreach {a b c d} [list \
            $x0 $y0 $x1 [expr {$y0 + $guard}] \
            $x0 [expr {$y1 - $guard}] $x1 $y1 \
            $x0 $y0 [expr {$x0 + $guard}] $y1 \
            [expr {$x1 - $guard}] $y0 $x1 $y1] {
        rect mvpsd $a $b $c $d
        rect li $a $b $c $d
        rect metal1 $a $b $c $d
    }

    # Contact rows
    set middle [expr {$guard / 2.0}]
    set inset [rule guard_cut_inset]
    set cut [half guard_cut]
    foreach {a b c d} [list \
            [expr {$x0 + $inset}] [expr {$y0 + $middle - $cut}] [expr {$x1 - $inset}] [expr {$y0 + $middle + $cut}] \
            [expr {$x0 + $inset}] [expr {$y1 - $middle - $cut}] [expr {$x1 - $inset}] [expr {$y1 - $middle + $cut}] \
            [expr {$x0 + $middle - $cut}] [expr {$y0 + $inset}] [expr {$x0 + $middle + $cut}] [expr {$y1 - $inset}] \
            [expr {$x1 - $middle - $cut}] [expr {$y0 + $inset}] [expr {$x1 - $middle + $cut}] [expr {$y1 - $inset}]] {
        rect mvpsc $a $b $c $d
        rect mcon $a $b $c $d
    }
    return [list $x0 $y0 $x1 $y1]
}

# Find the routing channel's tracks above the guard ring, one metal 3 track a net
# Keep OUT's track lowest and VDD's highest, and take S from the right source stripe and VDD
# from the ring's right end. The metal 2 risers into the array then lie on or left of the
# centre, and the risers from M1 that pass OUT's track lie right of it, whatever the widths.
proc ::mulcas::column_amp::layout::channel_tracks {ring} {
    set bottom [expr {[lindex $ring 3] + [rule channel_gap]}]
    set out [expr {$bottom + [rule track_lift]}]
    set s [expr {$out + [rule track_pitch]}]
    set vdd [expr {$s + [rule track_pitch]}]
    return [dict create bottom $bottom out $out s $s vdd $vdd pin [expr {$vdd + [rule track_pitch] / 2.0}]]
}

# Draw the resistor rows above the channel, their links and the VSS columns; return their places
proc ::mulcas::column_amp::layout::draw_resistor_array {sizes ring tracks} {
    set plan [::mulcas::column_amp::array::plan $sizes]
    set array [resistor_rows $sizes $plan [expr {[dict get $tracks bottom] + [rule route_gap]}]]
    report_matching $array
    draw_links $array
    draw_vss_columns $array $ring
    return $array
}

# Place one kit array a row, and find each unit's pads
proc ::mulcas::column_amp::layout::resistor_rows {sizes plan y0} {
    set x [expr {[dict get $sizes cell_width] / 2.0}]
    set pitch [rule column_pitch]
    set columns [dict get $plan columns]
    set rows [dict get $plan rows]
    set length [dict get $sizes unit length]
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p69 \
        l $length nx $columns guard 0]
    writeall force $cell
    lassign [extent [cell_rects $cell xpolycontact]] px0 py0 px1 py1
    set row_pitch [expr {$py1 - $py0 + [rule row_gap]}]

    # Merge each unit's metal 1 into a bottom and a top pad
    set pads [dict create]
    foreach rect [cell_rects $cell metal1] {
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

    # Rows
    set row_y {}
    for {set row 0} {$row < $rows} {incr row} {
        set y [expr {$y0 - $py0 + $row * $row_pitch}]
        lappend row_y $y
        box values 0 0 0 0
        getcell $cell child 0 0 parent [ongrid $x]um [ongrid $y]um
    }
    puts "layout: $rows row(s) of $columns units, [format %.2f $length] um long"
    set top [expr {[lindex $row_y end] + $py1 + [rule rail_gap]}]
    return [dict create plan $plan cell $cell x $x pitch $pitch columns $columns rows $rows \
        pads $pads row_y $row_y contact [list $py0 $py1] row_pitch $row_pitch y0 $y0 \
        top $top rail [expr {$top + [rule rail_height]}]]
}

# Find the centre of a column
proc ::mulcas::column_amp::layout::column_x {array column} {
    set columns [dict get $array columns]
    return [expr {[dict get $array x] + ($column - ($columns - 1) / 2.0) * [dict get $array pitch]}]
}

# Find a unit's pad in the cell
proc ::mulcas::column_amp::layout::pad {array row column side} {
    lassign [dict get $array pads $column $side] a b c d
    set x [dict get $array x]
    set y [lindex [dict get $array row_y] $row]
    return [list [expr {$a + $x}] [expr {$b + $y}] [expr {$c + $x}] [expr {$d + $y}]]
}

# Find the centre of a unit's pad
proc ::mulcas::column_amp::layout::pad_centre {array row column side} {
    lassign [pad $array $row $column $side] a b c d
    return [list [expr {($a + $c) / 2.0}] [expr {($b + $d) / 2.0}]]
}

# Take a via into the outer part of a pad, leaving the inner part to steps
proc ::mulcas::column_amp::layout::pad_via_y {array row column side} {
    lassign [pad_centre $array $row $column $side] x y
    return [expr {$side eq "top" ? $y + [rule pad_reach] : $y - [rule pad_reach]}]
}

# Find the gap between a column and its neighbour away from RS
proc ::mulcas::column_amp::layout::outer_gap {array column} {
    set outward [expr {$column < [dict get $array plan rs_column] ? -1 : 1}]
    return [expr {[column_x $array $column] + $outward * [dict get $array pitch] / 2.0}]
}

# Report the matching: one body size, centroids, dummies
proc ::mulcas::column_amp::layout::report_matching {array} {
    set bodies [lsort -unique [lmap rect [cell_rects [dict get $array cell] ppolyres] {
        lassign $rect a b c d
        format "%.3f x %.3f" [expr {$c - $a}] [expr {$d - $b}]
    }]]
    if {[llength $bodies] != 1} {
        error "resistor bodies of more than one size: [join $bodies {, }] um"
    }
    set plan [dict get $array plan]
    set match [::mulcas::column_amp::array::matching $plan]
    lassign [dict get $array contact] py0 py1
    set y_middle [expr {[lindex [dict get $array row_y] 0] + ($py0 + $py1) / 2.0}]
    foreach role {rs rd} {
        lassign [dict get $match $role] column row
        set centroid($role) [list [expr {[column_x $array 0] + $column * [dict get $array pitch]}] \
            [expr {$y_middle + $row * [dict get $array row_pitch]}]]
    }
    set rows [dict get $array rows]
    puts "layout: every unit's body [lindex $bodies 0] um, [expr {$rows * [dict get $array columns]}] units"
    puts [format "layout: RS centroid (%.2f, %.2f) um, RD centroid (%.2f, %.2f) um" \
        {*}$centroid(rs) {*}$centroid(rd)]
    puts "layout: a dummy at both ends of each of $rows row(s), [dict get $match dummies] in all"
}

# Draw the links inside the array
proc ::mulcas::column_amp::layout::draw_links {array} {
    foreach link [dict get $array plan links] {
        set row [dict get $link row]
        switch [dict get $link kind] {
            jumper {
                set side [dict get $link side]
                lassign [pad $array $row [dict get $link from] $side] a b c d
                lassign [pad $array $row [dict get $link to] $side] e f g h
                if {[dict get $link layer] eq "metal1"} {
                    set y [expr {($b + $d) / 2.0}]
                    rect metal1 [expr {min($a, $e)}] [expr {$y - [half jumper]}] [expr {max($c, $g)}] [expr {$y + [half jumper]}]
                } else {
                    # Step over the RS head on metal 2
                    set y [expr {$side eq "top" ? $b + [rule step_reach] : $d - [rule step_reach]}]
                    lassign [pad_centre $array $row [dict get $link from] $side] x1
                    lassign [pad_centre $array $row [dict get $link to] $side] x2
                    via1 $x1 $y
                    via1 $x2 $y
                    hline metal2 $y $x1 $x2 [half bar]
                }
            }
            stack {
                set column [dict get $link column]
                lassign [pad $array $row $column top] a b c d
                lassign [pad $array [expr {$row + 1}] $column bottom] e f g h
                rect metal1 [expr {max($a, $e)}] $b [expr {min($c, $g)}] $h
            }
            riser {
                # Climb beside the unit on metal 2, because a step over RS may end on its top pad
                set column [dict get $link column]
                set x [column_x $array $column]
                set gap_x [outer_gap $array $column]
                set y1 [pad_via_y $array $row $column bottom]
                set y2 [expr {[lindex [pad_centre $array [expr {$row + 1}] $column bottom] 1] + [rule pad_reach]}]
                via1 $x $y1
                via1 $x $y2
                hline metal2 $y1 $x $gap_x [half bar]
                vline metal2 $gap_x $y1 $y2 [half bar]
                hline metal2 $y2 $gap_x $x [half bar]
            }
        }
    }
}

# Tie the dummy columns and RS's VSS end to a rail over the array and to the guard ring
proc ::mulcas::column_amp::layout::draw_vss_columns {array ring} {
    lassign $ring g_x0 g_y0 g_x1 g_y1
    set guard [rule guard_width]
    set last [expr {[dict get $array columns] - 1}]
    set rail_top [dict get $array rail]

    # Dummy columns and rail
    foreach column [list 0 $last] {
        set x [column_x $array $column]
        rect metal1 [expr {$x - [half dummy]}] [expr {$g_y1 - $guard}] [expr {$x + [half dummy]}] $rail_top
    }
    rect metal1 [column_x $array 0] [dict get $array top] [column_x $array $last] $rail_top

    # Stretch the ring's top metal 1 under both dummy columns
    # They lie beyond the ring when the array is wider than the ring.
    rect metal1 [expr {min($g_x0, [column_x $array 0] - [half dummy])}] [expr {$g_y1 - $guard}] \
        [expr {max($g_x1, [column_x $array $last] + [half dummy])}] $g_y1

    # RS's VSS end up to the rail
    lassign [dict get $array plan ends VSS] row column side
    lassign [pad $array $row $column $side] a b c d
    rect metal1 $a $b $c $rail_top
}

# Draw the load above the array as one column of MiM units; return where its top plate is met
proc ::mulcas::column_amp::layout::draw_capacitor {sizes array} {
    set cl [dict get $sizes cl]
    set width [dict get $cl width]
    set length [dict get $cl length]
    set units [dict get $cl units]
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 \
        w $width l $length nx 1 ny $units]
    writeall force $cell
    lassign [extent [cell_rects $cell metal3]] ma mb mc md
    lassign [extent [cell_rects $cell mimcapcontact]] ta tb tc td
    set x [expr {[dict get $sizes cell_width] - [rule mim_margin] - $mc}]
    set y [expr {[dict get $array y0] + [rule mim_lift] - $mb}]
    box values 0 0 0 0
    getcell $cell child 0 0 parent [ongrid $x]um [ongrid $y]um
    puts "layout: CL $units x [format %.2f $width] um x [format %.2f $length] um"

    # Tie the bottom plate to the last dummy column on metal 3, across when the load lies to one side
    set vss_x [column_x $array [expr {[dict get $array columns] - 1}]]
    set vss_y [expr {$y + $mb - [rule tie_drop]}]
    set tie_x [expr {min(max($vss_x, $x + $ma + [half tie]), $x + $mc - [half tie])}]
    via1 $vss_x $vss_y
    via2 $vss_x $vss_y
    hline metal3 $vss_y $vss_x $tie_x [half tie]
    vline metal3 $tie_x $vss_y [expr {$y + $mb}] [half tie]
    return [dict create x [expr {$x + $ta + [rule top_plate_inset]}] y [expr {$y + $tb + [rule top_plate_inset]}]]
}

# Route IN, OUT, S and VDD
proc ::mulcas::column_amp::layout::route_nets {device dnwell tracks array load} {
    route_in $device
    route_out $device $tracks $array $load
    route_s $device $tracks $array
    route_vdd $dnwell $tracks $array
}

# Take IN from the gate bar down to the cell's bottom edge
proc ::mulcas::column_amp::layout::route_in {device} {
    lassign [dict get $device gate] x y
    via1 $x $y
    rect metal2 [expr {$x - [half metal2]}] 0 [expr {$x + [half metal2]}] $y
}

# Take OUT from the middle drain up to its track, over to the first RD unit and to the top plate
proc ::mulcas::column_amp::layout::route_out {device tracks array load} {
    set drains [dict get $device drains]
    set d_x [lindex $drains [expr {[llength $drains] / 2}]]
    set track [dict get $tracks out]
    lassign [dict get $array plan ends OUT] row column side
    set out_x [column_x $array $column]
    set out_via [pad_via_y $array $row $column $side]
    set top_x [dict get $load x]
    vline metal2 $d_x [dict get $device drain_y] $track
    via2 $d_x $track
    via2 $out_x $track
    via3 $top_x $track
    hline metal3 $track [expr {min($d_x, $out_x, $top_x)}] [expr {max($d_x, $out_x, $top_x)}]
    vline metal2 $out_x $track $out_via
    via1 $out_x $out_via
    vline metal4 $top_x $track [dict get $load y]
}

# Take S from the right source stripe up to its track and over to the RS unit
proc ::mulcas::column_amp::layout::route_s {device tracks array} {
    set s_x [lindex [dict get $device sources] end]
    set track [dict get $tracks s]
    lassign [dict get $array plan ends S] row column side
    set rs_x [column_x $array $column]
    set rs_via [pad_via_y $array $row $column $side]
    vline metal2 $s_x [dict get $device source_y] $track
    via2 $s_x $track
    via2 $rs_x $track
    hline metal3 $track $s_x $rs_x
    vline metal2 $rs_x $track $rs_via
    via1 $rs_x $rs_via
}

# Take VDD from the n-well ring up to its track, over to the first dummy column and up past the array
proc ::mulcas::column_amp::layout::route_vdd {dnwell tracks array} {
    set tap_x [expr {[lindex $dnwell 2] - [rule tap_inset]}]
    set tap_y [expr {[lindex $dnwell 3] + [::mulcas::kit::fact nwell_ring_offset]}]
    set track [dict get $tracks vdd]
    set rail_x [column_x $array 0]
    set rail_y [expr {[dict get $array top] + [rule vdd_rail_lift]}]
    mcon $tap_x $tap_y
    rect metal1 [expr {$tap_x - [half tap]}] [expr {$tap_y - [half tap]}] [expr {$tap_x + [half tap]}] [expr {$tap_y + [half tap]}]
    via1 $tap_x $tap_y
    vline metal2 $tap_x $tap_y $track
    via2 $tap_x $track
    via2 $rail_x $track
    hline metal3 $track $rail_x $tap_x
    vline metal2 $rail_x $track $rail_y

    # Last RD unit's VDD end
    # Come down between columns, because a metal 2 step over RS may end on the unit's other pad.
    lassign [dict get $array plan ends VDD] row column side
    set vdd_x [column_x $array $column]
    set vdd_via [pad_via_y $array $row $column $side]
    set gap_x [outer_gap $array $column]
    hline metal2 $rail_y $rail_x $gap_x
    vline metal2 $gap_x $vdd_via $rail_y
    hline metal2 $vdd_via $gap_x $vdd_x
    via1 $vdd_x $vdd_via
}

# Label the ports: IN at the bottom edge, OUT and VDD above the tracks, VSS on the guard ring
proc ::mulcas::column_amp::layout::label_ports {device ring tracks array} {
    set width [half pin]
    set length [rule pin_length]
    set pin_y [dict get $tracks pin]
    set in_x [lindex [dict get $device gate] 0]
    set out_x [column_x $array [lindex [dict get $array plan ends OUT] 1]]
    set vdd_x [column_x $array 0]
    pin IN metal2 [expr {$in_x - $width}] 0 [expr {$in_x + $width}] $length
    pin OUT metal2 [expr {$out_x - $width}] $pin_y [expr {$out_x + $width}] [expr {$pin_y + $length}]
    pin VDD metal2 [expr {$vdd_x - $width}] $pin_y [expr {$vdd_x + $width}] [expr {$pin_y + $length}]
    lassign $ring x0 y0 x1 y1
    set middle [expr {($y0 + $y1) / 2.0}]
    pin VSS metal1 [expr {$x1 - [rule guard_width]}] $middle $x1 [expr {$middle + $length}]
}

# Check the drawn width against the cell, then save the cell and its GDS
proc ::mulcas::column_amp::layout::finish_cell {build cell_width} {
    select top cell
    lassign [lmap value [box values] {expr {$value * [::mulcas::kit::fact grid]}}] x0 y0 x1 y1
    puts [format "layout: cell %.2f um x %.2f um in a %.2f um column" [expr {$x1 - $x0}] [expr {$y1 - $y0}] $cell_width]
    if {$x0 < -1e-6 || $x1 > $cell_width + 1e-6} {
        error [format "the drawing spans %.2f to %.2f um, outside the %.2f um cell" $x0 $x1 $cell_width]
    }
    writeall force column_amp
    gds write column_amp.gds
    puts "layout: wrote [file join $build column_amp.gds]"
}

# Draw the build that MULCAS_BUILD names, or the default build
# Leave Magic with an error status on any failure, because Magic itself exits 0
if {[catch {
    set root [file dirname [file dirname [file normalize [info script]]]]
    lappend auto_path [file join $root lib]
    package require mulcas
    source [file join $root lib mulcas draw.tcl]
    namespace eval ::mulcas::column_amp::layout {
        namespace import ::mulcas::draw::*
    }
    set build [file join $root build column_amp]
    if {[info exists ::env(MULCAS_BUILD)]} {
        set build [file normalize $::env(MULCAS_BUILD)]
    }
    ::mulcas::column_amp::layout::draw_cell $build
} message]} {
    puts stderr "layout: $message"
    exit 1
}
quit -noprompt
