# Buffer-shaper layout

namespace eval ::mulcas::buffer_shaper::layout {
    # Wire half widths in um beyond the shared ones
    variable wires {
        riser      0.115
        stub       0.125
    }
}

# Read one floorplan rule
proc ::mulcas::buffer_shaper::layout::rule {name} {
    return [::mulcas::buffer_shaper::floorplan::rule $name]
}

# Draw the per-pixel cell from the sizes of a build
proc ::mulcas::buffer_shaper::layout::draw_cell {build} {
    variable wires
    variable made [dict create]
    wire_names [dict merge $wires [list in_route [expr {[rule in_route_width] / 2.0}]]]
    set path [file join $build sizes.tcl]
    set sizes [check_sizes [::mulcas::cli::load $path "size SPEC"] $path]
    set devices [dict get $sizes devices]
    start_cell $build buffer_shaper
    set strip [draw_strip [dict get $devices RHP]]
    set rails [draw_rails $strip]
    set caps [draw_capacitors $devices]
    set row [draw_row $devices $rails $caps]
    set reset [draw_reset [dict get $devices MR] $row]
    set row [draw_ring $row $reset $rails]
    set tracks [draw_tracks $row $reset $strip]
    route_strip $strip $rails $tracks $row $caps
    set tracks [route_row $row $rails $tracks $caps]
    route_reset $row $reset $tracks
    label_ports $rails $tracks $row
    finish_cell $build buffer_shaper
}

# Check the sizes that the steps read
proc ::mulcas::buffer_shaper::layout::check_sizes {sizes path} {
    if {![dict exists $sizes devices]} {
        error "$path gives no devices"
    }
    set devices [dict get $sizes devices]

    # Every number present
    foreach {name keys} {
        MSF {w l} MK1 {w l} MLP {w l} MK2 {w l} MR {w l} CHP {side m} CLP {side m} RHP {w l units}
    } {
        foreach key $keys {
            if {![dict exists $devices $name $key] || ![string is double -strict [dict get $devices $name $key]]} {
                error "$path gives no $name $key"
            }
        }
    }

    # Kit's least sizes
    # Check them here, because gencell_makecell draws a device without the kit's own check.
    foreach {name kind} {MSF nfet MK1 nfet MLP nfet MK2 nfet MR pfet} {
        foreach {key quantity} {l length w width} {
            set value [dict get $devices $name $key]
            set least [::mulcas::kit::fact ${kind}_${quantity}_min]
            if {$value < $least} {
                error "$name $quantity $value um is under the kit's $least um"
            }
        }
    }
    set rhp [dict get $devices RHP]
    if {abs([dict get $rhp w] - [rule unit_width]) > 1e-9} {
        error "RHP width [dict get $rhp w] um is not the [rule unit_width] um of res_xhigh_po_0p35"
    }
    set least [::mulcas::kit::fact xhigh_length_min]
    if {[dict get $rhp l] < $least} {
        error "RHP unit length [dict get $rhp l] um is under the kit's $least um"
    }
    if {![string is integer -strict [dict get $rhp units]] || [dict get $rhp units] < 1} {
        error "RHP unit count [dict get $rhp units] is not a whole number of at least 1"
    }

    # MiM sides and counts
    set side_min [::mulcas::kit::fact mim_side_min]
    set side_max [::mulcas::kit::fact mim_side_max]
    foreach name {CHP CLP} {
        set side [dict get $devices $name side]
        if {$side < $side_min || $side > $side_max} {
            error "$name side $side um is outside the kit's $side_min to $side_max um"
        }
        if {[dict get $devices $name m] != 1} {
            error "$name count [dict get $devices $name m] is not 1, the one MiM that the cell draws"
        }
    }
    return $sizes
}

# Open an empty cell in the build folder
proc ::mulcas::buffer_shaper::layout::start_cell {build name} {
    file mkdir $build
    cd $build
    foreach old [glob -nocomplain $name.mag $name.gds sky130_fd_pr__*.mag] {
        file delete $old
    }
    drc off
    units internal
    snap internal
    load $name -silent
    box values 0 0 0 0
}

# Make one device with the kit's generator and save it beside the cell
proc ::mulcas::buffer_shaper::layout::make {generator args} {
    variable made
    set key [list $generator {*}$args]
    if {![dict exists $made $key]} {
        set cell [magic::gencell_makecell sky130::$generator {*}$args]
        writeall force $cell
        dict set made $key $cell
    }
    return [dict get $made $key]
}

# Place a saved device with its centre at a point, turned when asked
proc ::mulcas::buffer_shaper::layout::put {cell x y {turn 0}} {
    box values 0 0 0 0
    if {$turn} {
        getcell $cell 90 child 0 0 parent [ongrid $x]um [ongrid $y]um
    } else {
        getcell $cell child 0 0 parent [ongrid $x]um [ongrid $y]um
    }
}

# Move rectangles of a device to its place, turned a quarter clockwise when asked
proc ::mulcas::buffer_shaper::layout::moved {rects x y {turn 0}} {
    set x [ongrid $x]
    set y [ongrid $y]
    lmap rect $rects {
        lassign $rect a b c d
        if {$turn} {
            list [expr {$b + $x}] [expr {-$c + $y}] [expr {$d + $x}] [expr {-$a + $y}]
        } else {
            list [expr {$a + $x}] [expr {$b + $y}] [expr {$c + $x}] [expr {$d + $y}]
        }
    }
}

# Centre of a rectangle
proc ::mulcas::buffer_shaper::layout::centre {rect} {
    lassign $rect a b c d
    return [list [expr {($a + $c) / 2.0}] [expr {($b + $d) / 2.0}]]
}

# Group rectangles by their centre along one axis; return each group's extent, in order
proc ::mulcas::buffer_shaper::layout::groups {rects axis} {
    set index [expr {$axis eq "x" ? 0 : 1}]
    set centres [cluster [lmap rect $rects {lindex [centre $rect] $index}]]
    set found {}
    foreach middle $centres {
        set members [lmap rect $rects {
            expr {abs([lindex [centre $rect] $index] - $middle) < 0.4 ? $rect : [continue]}
        }]
        lappend found [extent $members]
    }
    return $found
}

# Draw the high-pass resistor's units and a dummy each side as bars along the cell
proc ::mulcas::buffer_shaper::layout::draw_strip {rhp} {
    set units [dict get $rhp units]
    set cell [make sky130_fd_pr__res_xhigh_po_0p35 w [dict get $rhp w] l [dict get $rhp l] \
        nx [expr {$units + 2}] guard 0]
    lassign [extent [cell_rects $cell xpolycontact]] px0 py0 px1 py1
    set x [expr {[rule strip_left] - $py0}]
    set y [expr {[rule rail_height] + [rule rail_gap] + $px1}]
    put $cell $x $y 1

    # Bars from the bottom, each with its left and right head
    set heads [moved [cell_rects $cell xpolycontact] $x $y 1]
    set bars {}
    foreach row [groups $heads y] {
        set pair [lmap head $heads {
            expr {abs([lindex [centre $head] 1] - ([lindex [centre $row] 1])) < 0.2 ? $head : [continue]}
        }]
        set pair [lsort -real -index 0 $pair]
        lappend bars [dict create left [lindex $pair 0] right [lindex $pair end]]
    }
    if {[llength $bars] != $units + 2} {
        error "expected [expr {$units + 2}] resistor bars, found [llength $bars]"
    }
    set bodies [lsort -unique [lmap rect [cell_rects $cell xpolyres] {
        lassign $rect a b c d
        format "%.3f x %.3f" [expr {$c - $a}] [expr {$d - $b}]
    }]]
    lassign [moved [list [list $px0 $py0 $px1 $py1]] $x $y 1] box
    puts "layout: RHP $units units and 2 dummies, every body [join $bodies {, }] um"
    return [dict create bars $bars units $units box $box \
        bottom [lindex $box 1] top [lindex $box 3] right [expr {[lindex $box 2] + [rule rail_gap] + [rule rail_height]}]]
}

# Draw the VSS rail under the strip and the row's tap rail over it, both along the cell
proc ::mulcas::buffer_shaper::layout::draw_rails {strip} {
    set right [dict get $strip right]
    set height [rule rail_height]
    set low [list 0 0 $right $height]
    set y [expr {[dict get $strip top] + [rule rail_gap]}]
    set high [list 0 $y $right [expr {$y + $height}]]
    foreach rail [list $low $high] {
        tap_strip {*}$rail 1
    }

    # Join the rails past the strip's right end
    rect metal1 [expr {$right - $height}] 0 $right [lindex $high 3]
    return [dict create low $low high $high]
}

# Paint a tap strip, p+ unless named, with its li and contacts, and metal 1 when asked
proc ::mulcas::buffer_shaper::layout::tap_strip {x0 y0 x1 y1 metal {diffusion mvpsd} {contact mvpsc}} {
    rect $diffusion $x0 $y0 $x1 $y1
    rect li $x0 $y0 $x1 $y1
    set inset [rule cut_inset]
    set cut [half guard_cut]
    if {$x1 - $x0 > $y1 - $y0} {
        set middle [expr {($y0 + $y1) / 2.0}]
        set cuts [list [expr {$x0 + $inset}] [expr {$middle - $cut}] [expr {$x1 - $inset}] [expr {$middle + $cut}]]
    } else {
        set middle [expr {($x0 + $x1) / 2.0}]
        set cuts [list [expr {$middle - $cut}] [expr {$y0 + $inset}] [expr {$middle + $cut}] [expr {$y1 - $inset}]]
    }
    rect $contact {*}$cuts
    if {$metal} {
        rect metal1 $x0 $y0 $x1 $y1
        rect mcon {*}$cuts
    }
}

# Draw MLP, MK2, MK1 and MSF in one row inside a p+ tap ring on the high rail
proc ::mulcas::buffer_shaper::layout::draw_row {devices rails caps} {
    set floor [lindex [dict get $rails high] 3]
    set x [expr {[rule row_left] + [rule ring_width] + [rule ring_gap]}]
    set row [dict create]
    set top 0
    foreach name {MLP MK2 MK1 MSF} {
        set device [dict get $devices $name]
        set cell [make sky130_fd_pr__nfet_g5v0d10v5 w [dict get $device w] l [dict get $device l] \
            nf 1 guard 0 topc 0 botc 1]
        lassign [extent [cell_rects $cell mvndiff]] dx0 dy0 dx1 dy1
        lassign [extent [cell_rects $cell poly]] gx0 gy0 gx1 gy1
        if {$name eq "MSF"} {
            # Start MSF past CLP's plate, so that IN lies under no plate
            set x [expr {max($x, [lindex [dict get $caps CLP plate] 2] + [rule msf_gap])}]
        }
        set centre_x [expr {$x - $dx0}]
        set centre_y [expr {$floor + [rule ring_gap] - $gy0}]
        put $cell $centre_x $centre_y
        set stripes [groups [moved [cell_rects $cell mvndiffc] $centre_x $centre_y] x]
        set pad [extent [moved [cell_rects $cell polycont] $centre_x $centre_y]]
        dict set row $name [dict create left [lindex $stripes 0] right [lindex $stripes end] gate $pad \
            length [dict get $device l] \
            box [lindex [moved [list [list $dx0 $gy0 $dx1 $dy1]] $centre_x $centre_y] 0]]
        set top [expr {max($top, $centre_y + $dy1)}]
        puts [format "layout: %s 1 x %.2f um / %.2f um" $name [dict get $device w] [dict get $device l]]
        set x [expr {$centre_x + $dx1 + [rule device_gap]}]
    }

    dict set row top $top
    return $row
}

# Close a p+ tap ring round the row and MR's n-well, the high rail its lower side
proc ::mulcas::buffer_shaper::layout::draw_ring {row reset rails} {
    set floor [lindex [dict get $rails high] 3]
    set width [rule ring_width]
    set x0 [rule row_left]
    set well [dict get $reset well]
    set x1 [expr {max([lindex [dict get $row MSF box] 2], [lindex $well 2]) + [rule ring_gap] + $width}]
    set y1 [expr {max([dict get $row top], [lindex $well 3]) + [rule ring_gap] + $width}]
    tap_strip $x0 $floor [expr {$x0 + $width}] $y1 0
    tap_strip [expr {$x1 - $width}] $floor $x1 $y1 0
    tap_strip $x0 [expr {$y1 - $width}] $x1 $y1 0
    dict set row ring [list $x0 [lindex [dict get $rails high] 1] $x1 $y1]
    return $row
}

# Draw MR beside MSF inside the row's ring, its drain stripe level with MSF's gate contact, in an
# n-well that an n+ tap beyond its source ties
proc ::mulcas::buffer_shaper::layout::draw_reset {mr row} {
    set cell [make sky130_fd_pr__pfet_g5v0d10v5 w [dict get $mr w] l [dict get $mr l] \
        nf 1 guard 0 topc 1 botc 0]
    lassign [extent [cell_rects $cell mvpdiff]] dx0 dy0 dx1 dy1
    set contacts [groups [cell_rects $cell mvpdiffc] x]
    set stripe_y [lindex [centre [lindex $contacts 0]] 1]
    set gate_y [lindex [centre [dict get $row MSF gate]] 1]
    set well_x0 [expr {[lindex [dict get $row MSF box] 2] + [rule reset_gap]}]
    set enclosure [rule well_enclosure]
    set x [expr {$well_x0 + $enclosure - $dx0}]
    set y [expr {$gate_y - $stripe_y}]
    put $cell $x $y
    set stripes [moved $contacts $x $y]
    set gate [extent [moved [cell_rects $cell polycont] $x $y]]

    # Tap beyond the source, and the n-well round both
    set tap_x0 [expr {$x + $dx1 + [rule tap_gap]}]
    set tap_x1 [expr {$tap_x0 + [rule tap_width]}]
    set half [expr {[rule tap_height] / 2.0}]
    set middle [expr {$y + $stripe_y}]
    tap_strip $tap_x0 [expr {$middle - $half}] $tap_x1 [expr {$middle + $half}] 0 mvnsd mvnsc
    set tap_middle [expr {($tap_x0 + $tap_x1) / 2.0}]
    set well [list $well_x0 [expr {min($y + $dy0, $middle - $half) - $enclosure}] \
        [expr {$tap_x1 + $enclosure}] [expr {max($y + $dy1, $middle + $half) + $enclosure}]]
    rect nwell {*}$well
    puts [format "layout: MR 1 x %.2f um / %.2f um in its n-well" [dict get $mr w] [dict get $mr l]]
    return [dict create drain [lindex $stripes 0] source [lindex $stripes end] width [dict get $mr w] \
        gate $gate tap [list $tap_middle $middle] well $well]
}

# Draw CHP and CLP over the strip and the row; return their plates
proc ::mulcas::buffer_shaper::layout::draw_capacitors {devices} {
    set caps [dict create]
    set x [rule chp_left]
    foreach name {CHP CLP} {
        set side [dict get $devices $name side]
        set cell [make sky130_fd_pr__cap_mim_m3_1 w $side l $side nx 1 ny 1]
        lassign [extent [cell_rects $cell metal3]] mx0 my0 mx1 my1
        set centre_x [expr {$x - $mx0}]
        set centre_y [expr {[rule cap_bottom] - $my0}]
        if {$name eq "CHP"} {
            # Align CHP's top with CLP's, so that its plate reaches down to the tracks
            set centre_y [expr {[rule cap_bottom] + [dict get $devices CLP side] - [dict get $devices CHP side] - $my0}]
        }
        put $cell $centre_x $centre_y
        set plate [lindex [moved [list [list $mx0 $my0 $mx1 $my1]] $centre_x $centre_y] 0]
        set top [extent [moved [cell_rects $cell mimcapcontact] $centre_x $centre_y]]
        dict set caps $name [dict create plate $plate top $top]
        puts [format "layout: %s 1 x %.2f um x %.2f um" $name $side $side]
        set x [expr {[lindex $plate 2] + [rule cap_gap]}]
    }
    return $caps
}

# Lay the metal 2 tracks over the row, lowest first, and the VDD rail above them
proc ::mulcas::buffer_shaper::layout::draw_tracks {row reset strip} {
    set y [expr {max([lindex [dict get $row ring] 3], [lindex [dict get $reset well] 3]) + [rule track_lift]}]
    set tracks [dict create]
    foreach net {VSS NB BUF OUT PR VDD} {
        dict set tracks $net $y
        set y [expr {$y + [rule track_pitch]}]
    }
    dict set tracks right [dict get $strip right]

    # Keep the tracks' square ends inside the cell
    dict set tracks left_end [half metal2]
    dict set tracks right_end [expr {[dict get $strip right] - [half metal2]}]
    return $tracks
}

# Paint a riser of metal 1 from a point up to a track, with a via 1 onto it
proc ::mulcas::buffer_shaper::layout::riser {x y0 y1} {
    vline metal1 $x $y0 $y1 [half riser]
    via1 $x $y1
}

# Join the strip's units in series, tie the dummies and take HP and VDD out
proc ::mulcas::buffer_shaper::layout::route_strip {strip rails tracks row caps} {
    set bars [dict get $strip bars]
    set units [dict get $strip units]
    set stub [half stub]

    # Dummies down to the low rail and up to the high one
    foreach side {left right} {
        lassign [centre [dict get [lindex $bars 0] $side]] x y
        vline metal1 $x [lindex [dict get $rails low] 3] $y $stub
        lassign [centre [dict get [lindex $bars end] $side]] x y
        vline metal1 $x $y [lindex [dict get $rails high] 1] $stub
    }

    # Units in series, the links alternating between the ends
    for {set unit 1} {$unit < $units} {incr unit} {
        set side [expr {$unit % 2 ? "right" : "left"}]
        lassign [dict get [lindex $bars $unit] $side] a b c d
        lassign [dict get [lindex $bars [expr {$unit + 1}]] $side] e f g h
        rect metal1 [expr {max($a, $e)}] [expr {min($b, $f)}] [expr {min($c, $g)}] [expr {max($d, $h)}]
    }
    puts "layout: RHP in series from HP at the left to VDD at the [expr {$units % 2 ? "right" : "left"}]"

    # HP from the first unit up past the row to CHP's top plate, and across to MLP's gate
    lassign [dict get [lindex $bars 1] left] a b c d
    set x [hp_x $strip]
    set y [expr {($b + $d) / 2.0}]
    via1 $x $y
    lassign [dict get $caps CHP top] ta tb tc td
    set stack_y [expr {$tb + [rule plate_reach]}]
    lassign [dict get $row MLP gate] ga gb gc gd
    set gate_y [expr {($gb + $gd) / 2.0}]
    vline metal2 $x $y [expr {max($stack_y, $gate_y)}]
    via1 $x $gate_y
    rect metal1 $x [expr {$gb - [rule pad_cover]}] [expr {($ga + $gc) / 2.0}] [expr {$gd + [rule pad_cover]}]
    stack $x $stack_y
    hline metal4 $stack_y $x [expr {$ta + [rule top_reach]}]

    # VDD end of the last unit
    if {$units % 2} {
        lassign [centre [dict get [lindex $bars $units] right]] x y
        set lift [expr {[lindex [dict get $rails high] 3] + [rule via_lift]}]
        via1 $x $y
        vline metal2 $x $y $lift
        via1 $x $lift
        riser $x $lift [dict get $tracks VDD]
    } else {
        lassign [dict get [lindex $bars $units] left] a b c d
        set x [expr {$a + [rule pad_reach]}]
        set y [expr {($b + $d) / 2.0}]
        via1 $x $y
        vline metal2 $x $y [dict get $tracks VDD]
    }
}

# Climb from metal 2 to metal 4 on a metal 3 pad large enough for its least area
proc ::mulcas::buffer_shaper::layout::stack {x y} {
    set half [rule stack_pad]
    via2 $x $y
    rect metal3 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    via3 $x $y
}

# Centre line of HP's metal 2, over the inner part of the first unit's left head
proc ::mulcas::buffer_shaper::layout::hp_x {strip} {
    lassign [dict get [lindex [dict get $strip bars] 1] left] a b c d
    return [expr {$c - [rule pad_reach]}]
}

# Take each stripe of the row up to its track, join the sink gates and tie the row to its rail;
# return the tracks with OUT's end
proc ::mulcas::buffer_shaper::layout::route_row {row rails tracks caps} {
    set x_of [dict create]
    foreach {name side net} {
        MLP left VDD   MLP right OUT
        MK2 left OUT   MK2 right VSS
        MK1 left VSS   MK1 right BUF
        MSF left BUF   MSF right VDD
    } {
        lassign [centre [dict get $row $name $side]] x y
        riser $x $y [dict get $tracks $net]
        dict lappend x_of $net $x
    }

    # NB from both sink gates up between the sinks
    set left [dict get $row MK2 gate]
    set right [dict get $row MK1 gate]
    set reach [rule pad_cover]
    rect metal1 [lindex $left 0] [expr {[lindex $left 1] - $reach}] [lindex $right 2] [expr {[lindex $left 3] + $reach}]
    set nb_x [expr {([lindex [centre [dict get $row MK2 right]] 0] + [lindex [centre [dict get $row MK1 left]] 0]) / 2.0}]
    riser $nb_x [lindex [centre $left] 1] [dict get $tracks NB]

    # Row's tap rail up to VSS between MK1 and MSF
    set vss_x [expr {([lindex [dict get $row MK1 box] 2] + [lindex [dict get $row MSF box] 0]) / 2.0}]
    riser $vss_x [lindex [centre [dict get $rails high]] 1] [dict get $tracks VSS]

    # Tracks, each from its first riser to its last, NB and VDD on to the cell's edge
    set right_edge [dict get $tracks right_end]
    dict lappend x_of NB $nb_x $right_edge
    dict lappend x_of VSS $vss_x
    dict lappend x_of VDD [dict get $tracks left_end] $right_edge

    # BUF and VSS reach into CHP's and CLP's bottom plates
    set chp [dict get $caps CHP plate]
    set clp [dict get $caps CLP plate]
    set buf_x [expr {[lindex $chp 2] - [rule plate_reach]}]
    via2 $buf_x [dict get $tracks BUF]
    dict lappend x_of BUF $buf_x
    set vss_plate_x [expr {[lindex $clp 2] - [rule plate_reach]}]
    via2 $vss_plate_x [dict get $tracks VSS]
    dict lappend x_of VSS $vss_plate_x

    # OUT's stack between the plates up to CLP's top plate
    set gap_x [expr {([lindex $chp 2] + [lindex $clp 0]) / 2.0}]
    set out_y [dict get $tracks OUT]
    stack $gap_x $out_y
    hline metal4 $out_y $gap_x [expr {[lindex [dict get $caps CLP top] 0] + [rule top_reach]}]
    dict lappend x_of OUT $gap_x
    dict set tracks out_pin $gap_x

    foreach net {VSS NB BUF OUT VDD} {
        set xs [dict get $x_of $net]
        hline metal2 [dict get $tracks $net] [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
    }
    return $tracks
}

# Join IN from MSF's gate to MR's drain, take MR's gate to PR and its source and well's tap to VDD
proc ::mulcas::buffer_shaper::layout::route_reset {row reset tracks} {
    set pad [dict get $row MSF gate]
    lassign [centre $pad] gate_x gate_y
    lassign [centre [dict get $reset drain]] drain_x drain_y
    set half [half in_route]
    hline metal1 $gate_y $gate_x $drain_x $half
    vline metal1 $drain_x $gate_y $drain_y $half
    set length [expr {abs($drain_x - $gate_x) + abs($drain_y - $gate_y)}]
    puts [format "layout: IN route %.2f um of metal 1, %.2f um wide" $length [expr {2.0 * $half}]]
    set planned [::mulcas::buffer_shaper::floorplan::in_route [dict get $row MSF length] [dict get $reset width]]
    if {abs($length - $planned) > 0.01} {
        error [format "the IN route is drawn %.3f um long where the floorplan gives %.3f um" $length $planned]
    }

    # PR up from the gate
    lassign [centre [dict get $reset gate]] x y
    riser $x $y [dict get $tracks PR]
    hline metal2 [dict get $tracks PR] $x [dict get $tracks right_end]

    # Source to the well's tap, and up to VDD
    lassign [centre [dict get $reset source]] x y
    lassign [dict get $reset tap] tap_x tap_y
    hline metal1 $y $x $tap_x [half riser]
    mcon $tap_x $tap_y
    riser $tap_x $tap_y [dict get $tracks VDD]
}

# Label the ports on metal in the top cell
proc ::mulcas::buffer_shaper::layout::label_ports {rails tracks row} {
    set width [half pin]
    set length [rule pin_length]
    set right [dict get $tracks right]
    foreach net {NB PR VDD} {
        set y [dict get $tracks $net]
        pin $net metal2 [expr {$right - $length}] [expr {$y - $width}] $right [expr {$y + $width}]
    }

    # OUT on its track beside the stack to CLP, so the track stays short
    set x [expr {[dict get $tracks out_pin] - [rule stack_pad] - $length}]
    set y [dict get $tracks OUT]
    pin OUT metal2 $x [expr {$y - $width}] [expr {$x + $length}] [expr {$y + $width}]
    lassign [dict get $rails low] x0 y0 x1 y1
    pin VSS metal1 $x0 $y0 [expr {$x0 + $length}] $y1
    lassign [centre [dict get $row MSF gate]] x y
    set half [half in_route]
    pin IN metal1 $x [expr {$y - $half}] [expr {$x + $length}] [expr {$y + $half}]
}

# Report the drawn size, then save the cell and its GDS
proc ::mulcas::buffer_shaper::layout::finish_cell {build name} {
    select top cell
    lassign [lmap value [box values] {expr {$value * [::mulcas::kit::fact grid]}}] x0 y0 x1 y1
    puts [format "layout: cell %.2f um x %.2f um, %.0f um2" [expr {$x1 - $x0}] [expr {$y1 - $y0}] \
        [expr {($x1 - $x0) * ($y1 - $y0)}]]
    writeall force $name
    gds write $name.gds
    puts "layout: wrote [file join $build $name.gds]"
}

# Draw the build that MULCAS_BUILD names, or the default build
# Leave Magic with an error status on any failure, because Magic itself exits 0
if {[catch {
    set root [file dirname [file dirname [file normalize [info script]]]]
    lappend auto_path [file join $root lib]
    package require mulcas
    source [file join $root lib mulcas draw.tcl]
    namespace eval ::mulcas::buffer_shaper::layout {
        namespace import ::mulcas::draw::*
    }
    set build [file join $root build buffer_shaper]
    if {[info exists ::env(MULCAS_BUILD)]} {
        set build [file normalize $::env(MULCAS_BUILD)]
    }
    ::mulcas::buffer_shaper::layout::draw_cell $build
} message]} {
    puts stderr "layout: $message"
    exit 1
}
quit -noprompt
