# Column amplifier layout

# Leave Magic with an error status on any failure, because Magic itself exits 0
if {[catch {
    # Find the sizes and the shared plan
    set root [file dirname [file dirname [file normalize [info script]]]]
    lappend auto_path [file join $root lib]
    package require mulcas
    set build [file join $root build column_amp]
    if {[info exists ::env(MULCAS_BUILD)]} {
        set build [file normalize $::env(MULCAS_BUILD)]
    }
    set sizes [::mulcas::cli::load [file join $build sizes.tcl] "size specs/column_amp.spec"]
    set plan [::mulcas::array::plan $sizes]
    set spec [::mulcas::spec::read [file join $root specs column_amp.spec]]
    set cell_width [expr {[dict get $spec cell_width] * 1e6}]
    proc fp {name} { return [::mulcas::floorplan::rule $name] }

    # Grid and drawing helpers, all in um
    proc ongrid {value} { return [expr {round($value / 0.005) * 0.005}] }
    proc at {x0 y0 x1 y1} {
        box values {*}[lmap value [list $x0 $y0 $x1 $y1] {expr {int(round($value / 0.005))}}]
    }
    proc rect {layer x0 y0 x1 y1} {
        at [expr {min($x0, $x1)}] [expr {min($y0, $y1)}] [expr {max($x0, $x1)}] [expr {max($y0, $y1)}]
        paint $layer
    }
    proc square {x y side} {
        set x [ongrid $x]
        set y [ongrid $y]
        set half [expr {$side / 2.0}]
        at [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
    proc via1 {x y} { square $x $y 0.26; sky130::via1_draw }
    proc via2 {x y} { square $x $y 0.28; sky130::via2_draw }
    proc via3 {x y} { square $x $y 0.32; sky130::via3_draw }
    proc mcon {x y} { square $x $y 0.17; sky130::mcon_draw }
    proc pin {name layer x0 y0 x1 y1} {
        rect $layer $x0 $y0 $x1 $y1
        at $x0 $y0 $x1 $y1
        label $name FreeSans 0.3um 0 0 0 c $layer
        port make
    }

    # Rectangles of one layer in a saved cell, in um
    proc cell_rects {cell layer} {
        set channel [open $cell.mag r]
        set text [read $channel]
        close $channel
        # Read coordinates as 0.005 um steps, which magscale 1 2 means
        if {![regexp -line {^magscale 1 2$} $text]} {
            error "$cell.mag is not at magscale 1 2"
        }
        set rects {}
        set current ""
        foreach line [split $text \n] {
            if {[regexp {^<< (\S+) >>$} $line -> current]} {
                continue
            }
            if {$current eq $layer && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x0 y0 x1 y1]} {
                lappend rects [list [expr {$x0 * 0.005}] [expr {$y0 * 0.005}] [expr {$x1 * 0.005}] [expr {$y1 * 0.005}]]
            }
        }
        return $rects
    }
    proc extent {rects} {
        set x0 1e9; set y0 1e9; set x1 -1e9; set y1 -1e9
        foreach rect $rects {
            lassign $rect a b c d
            set x0 [expr {min($x0, $a)}]; set y0 [expr {min($y0, $b)}]
            set x1 [expr {max($x1, $c)}]; set y1 [expr {max($y1, $d)}]
        }
        return [list $x0 $y0 $x1 $y1]
    }

    # Merge the slivers that the generator draws around each contact row
    proc cluster {values} {
        set groups {}
        foreach value [lsort -real $values] {
            if {[llength $groups] > 0 && $value - [lindex $groups end end] < 0.4} {
                lset groups end [linsert [lindex $groups end] end $value]
            } else {
                lappend groups [list $value]
            }
        }
        set centres {}
        foreach group $groups {
            lappend centres [expr {([lindex $group 0] + [lindex $group end]) / 2.0}]
        }
        return $centres
    }

    # Start from an empty cell
    file mkdir $build
    cd $build
    foreach old [glob -nocomplain column_amp.mag sky130_fd_pr__*.mag] {
        file delete $old
    }
    drc off
    units internal
    snap internal
    load column_amp -silent
    box values 0 0 0 0

    set m1 [dict get $sizes m1]
    set unit [dict get $sizes unit]
    set cl [dict get $sizes cl]
    set xc [expr {$cell_width / 2.0}]
    set pitch [fp column_pitch]
    set columns [dict get $plan columns]
    set rows [dict get $plan rows]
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
    set xs {}
    foreach stripe $stripes {
        lappend xs [lindex $stripe 0]
    }
    set stripe_x [cluster $xs]
    if {[llength $stripe_x] != $fingers + 1} {
        error "expected [expr {$fingers + 1}] source and drain stripes, found [llength $stripe_x]"
    }
    set stripe_bottom [expr {max([lindex $stripes 0 1], [lindex $stripes end 1])}]
    set stripe_top [expr {min([lindex $stripes 0 2], [lindex $stripes end 2])}]

    # Deep n-well with its n-well ring on VDD
    set dn_x0 [expr {$xc + $rx0 - $dn_margin}]
    set dn_x1 [expr {$xc + $rx1 + $dn_margin}]
    set dn_y0 [expr {$y_m1 + $ry0 - $dn_margin}]
    set dn_y1 [expr {$y_m1 + $ry1 + $dn_margin}]
    at $dn_x0 $dn_y0 $dn_x1 $dn_y1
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
    set half [expr {$guard / 2.0}]
    set inset 0.8
    foreach {x0 y0 x1 y1} [list \
            [expr {$g_x0 + $inset}] [expr {$g_y0 + $half - 0.13}] [expr {$g_x1 - $inset}] [expr {$g_y0 + $half + 0.13}] \
            [expr {$g_x0 + $inset}] [expr {$g_y1 - $half - 0.13}] [expr {$g_x1 - $inset}] [expr {$g_y1 - $half + 0.13}] \
            [expr {$g_x0 + $half - 0.13}] [expr {$g_y0 + $inset}] [expr {$g_x0 + $half + 0.13}] [expr {$g_y1 - $inset}] \
            [expr {$g_x1 - $half - 0.13}] [expr {$g_y0 + $inset}] [expr {$g_x1 - $half + 0.13}] [expr {$g_y1 - $inset}]] {
        rect mvpsc $x0 $y0 $x1 $y1
        rect mcon $x0 $y0 $x1 $y1
    }

    # Gate bar under the fingers, then IN down to the cell edge
    set gate_pads {}
    foreach rect [cell_rects $m1cell metal1] {
        lassign $rect a b c d
        if {$d < 0 && $b + $y_m1 < $stripe_bottom && $c - $a > 0.5} {
            lappend gate_pads $rect
        }
    }
    lassign [extent $gate_pads] ga gb gc gd
    set gate_y0 [expr {$gb + $y_m1}]
    set gate_y1 [expr {$gd + $y_m1}]
    rect metal1 [expr {$ga + $xc}] $gate_y0 [expr {$gc + $xc}] $gate_y1
    set in_x [expr {($ga + $gc) / 2.0 + $xc}]
    via1 $in_x [expr {($gate_y0 + $gate_y1) / 2.0}]
    rect metal2 [expr {$in_x - 0.2}] 0 [expr {$in_x + 0.2}] [expr {($gate_y0 + $gate_y1) / 2.0}]
    pin IN metal2 [expr {$in_x - 0.2}] 0 [expr {$in_x + 0.2}] 0.4

    # Source bar across the source stripes and the body ring
    set sources {}
    set drains {}
    for {set k 0} {$k < [llength $stripe_x]} {incr k} {
        if {$k % 2 == 0} {
            lappend sources [lindex $stripe_x $k]
        } else {
            lappend drains [lindex $stripe_x $k]
        }
    }
    set s_bar [expr {($stripe_bottom + $stripe_top) / 2.0}]
    foreach x $sources {
        rect metal1 [expr {$x - 0.18}] [expr {$s_bar - 0.25}] [expr {$x + 0.18}] [expr {$s_bar + 0.25}]
        via1 $x $s_bar
    }
    set ring_sides [cluster $ring_sides]
    set body_left [lindex $ring_sides 0]
    set body_right [lindex $ring_sides end]
    foreach x [list $body_left $body_right] {
        via1 $x $s_bar
    }
    rect metal2 $body_left [expr {$s_bar - 0.18}] $body_right [expr {$s_bar + 0.18}]

    # Drain bar near the top of the stripes
    set d_bar [expr {$stripe_top - 0.4}]
    foreach x $drains {
        rect metal1 [expr {$x - 0.18}] [expr {$d_bar - 0.25}] [expr {$x + 0.18}] [expr {$d_bar + 0.25}]
        via1 $x $d_bar
    }
    rect metal2 [expr {[lindex $drains 0] - 0.18}] [expr {$d_bar - 0.18}] [expr {[lindex $drains end] + 0.18}] [expr {$d_bar + 0.18}]

    # Routing channel above the guard ring, then the array
    set channel [expr {$g_y1 + 0.6}]
    set array_y0 [expr {$channel + [fp route_gap]}]
    set d_x [lindex $drains [expr {[llength $drains] / 2}]]
    set s_x [lindex $sources 0]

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
    puts "layout: $rows row(s) of $columns units, [format %.2f $unit_length] um long"

    # Links inside the array
    foreach link [dict get $plan links] {
        set row [dict get $link row]
        switch [dict get $link kind] {
            jumper {
                set side [dict get $link side]
                lassign [pad $row [dict get $link from] $side] a b c d
                lassign [pad $row [dict get $link to] $side] e f g h
                set left [expr {min($a, $e)}]
                set right [expr {max($c, $g)}]
                if {[dict get $link layer] eq "metal1"} {
                    rect metal1 $left [expr {($b + $d) / 2.0 - 0.3}] $right [expr {($b + $d) / 2.0 + 0.3}]
                } else {
                    # Step over the RS head on metal 2
                    set y [expr {$side eq "top" ? $b + 0.35 : $d - 0.35}]
                    lassign [pad_centre $row [dict get $link from] $side] x1
                    lassign [pad_centre $row [dict get $link to] $side] x2
                    via1 $x1 $y
                    via1 $x2 $y
                    rect metal2 [expr {min($x1, $x2) - 0.13}] [expr {$y - 0.18}] [expr {max($x1, $x2) + 0.13}] [expr {$y + 0.18}]
                }
            }
            stack {
                set column [dict get $link column]
                lassign [pad $row $column top] a b c d
                lassign [pad [expr {$row + 1}] $column bottom] e f g h
                rect metal1 [expr {max($a, $e)}] $b [expr {min($c, $g)}] $h
            }
            riser {
                # Climb over the unit itself on metal 2
                set column [dict get $link column]
                lassign [pad_centre $row $column bottom] x y1
                lassign [pad_centre [expr {$row + 1}] $column bottom] x2 y2
                set y1 [expr {$y1 - 0.5}]
                set y2 [expr {$y2 + 0.5}]
                via1 $x $y1
                via1 $x $y2
                rect metal2 [expr {$x - 0.18}] $y1 [expr {$x + 0.18}] $y2
            }
        }
    }

    # Dummy columns tied to VSS from the guard ring to the top rail
    set top_y [expr {[lindex $row_y end] + $py1 + [fp rail_gap]}]
    foreach column [list 0 [expr {$columns - 1}]] {
        set x [column_x $column]
        rect metal1 [expr {$x - 0.295}] [expr {$g_y1 - $guard}] [expr {$x + 0.295}] [expr {$top_y + 0.5}]
    }
    rect metal1 [column_x 0] $top_y [column_x [expr {$columns - 1}]] [expr {$top_y + 0.5}]

    # RS: source end over the body connection, VSS end up to the rail
    lassign [dict get $plan ends S] row column side
    lassign [pad_centre $row $column $side] rs_x rs_y
    lassign [dict get $plan ends VSS] row column side
    lassign [pad $row $column $side] a b c d
    rect metal1 $a $b $c [expr {$top_y + 0.5}]

    # OUT: drain up, across on metal 3, then up to the first RD unit
    lassign [dict get $plan ends OUT] row column side
    lassign [pad_centre $row $column $side] out_x out_y
    set out_y [expr {$out_y - 0.5}]
    set jog_d [expr {$channel + 0.5}]
    set jog_s [expr {$channel + 2.2}]
    rect metal2 [expr {$d_x - 0.2}] $d_bar [expr {$d_x + 0.2}] $jog_d
    via2 $d_x $jog_d
    via2 $out_x $jog_d
    rect metal3 [expr {min($d_x, $out_x) - 0.2}] [expr {$jog_d - 0.2}] [expr {max($d_x, $out_x) + 0.2}] [expr {$jog_d + 0.2}]
    rect metal2 [expr {$out_x - 0.2}] $jog_d [expr {$out_x + 0.2}] $out_y
    via1 $out_x $out_y
    pin OUT metal2 [expr {$out_x - 0.2}] [expr {$jog_d + 0.4}] [expr {$out_x + 0.2}] [expr {$jog_d + 0.8}]

    # S: left source stripe up, across on metal 2, up to RS
    set rs_pad_y [expr {$rs_y - 0.5}]
    rect metal2 [expr {$s_x - 0.2}] $s_bar [expr {$s_x + 0.2}] $jog_s
    rect metal2 [expr {min($s_x, $rs_x) - 0.2}] [expr {$jog_s - 0.2}] [expr {max($s_x, $rs_x) + 0.2}] [expr {$jog_s + 0.2}]
    rect metal2 [expr {$rs_x - 0.2}] $jog_s [expr {$rs_x + 0.2}] $rs_pad_y
    via1 $rs_x $rs_pad_y

    # VDD: n-well ring up the left dummy column, along a rail above the array, down to the last RD unit
    lassign [dict get $plan ends VDD] row column side
    lassign [pad_centre $row $column $side] vdd_x vdd_y
    set vdd_y [expr {$side eq "top" ? $vdd_y + 0.5 : $vdd_y - 0.5}]
    set rail_x [column_x 0]
    set rail_y [expr {$top_y + 1.2}]
    set ring_y [expr {$dn_y1 + 0.03}]
    set ring_x [expr {$dn_x0 + 0.6}]
    mcon $ring_x $ring_y
    rect metal1 [expr {$ring_x - 0.2}] [expr {$ring_y - 0.2}] [expr {$ring_x + 0.2}] [expr {$ring_y + 0.2}]
    via1 $ring_x $ring_y
    rect metal2 [expr {min($ring_x, $rail_x) - 0.2}] [expr {$ring_y - 0.2}] [expr {max($ring_x, $rail_x) + 0.2}] [expr {$ring_y + 0.2}]
    rect metal2 [expr {$rail_x - 0.2}] [expr {$ring_y - 0.2}] [expr {$rail_x + 0.2}] [expr {$rail_y + 0.2}]
    rect metal2 [expr {min($rail_x, $vdd_x) - 0.2}] [expr {$rail_y - 0.2}] [expr {max($rail_x, $vdd_x) + 0.2}] [expr {$rail_y + 0.2}]
    rect metal2 [expr {$vdd_x - 0.2}] $vdd_y [expr {$vdd_x + 0.2}] $rail_y
    via1 $vdd_x $vdd_y
    pin VDD metal2 [expr {$rail_x - 0.2}] [expr {$channel + 1.0}] [expr {$rail_x + 0.2}] [expr {$channel + 1.4}]

    # Load above the array, bottom plate on VSS, top plate on OUT
    set mim_cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 \
        w [dict get $cl width] l [dict get $cl length]]
    writeall force $mim_cell
    lassign [extent [cell_rects $mim_cell metal3]] ma mb mc md
    lassign [extent [cell_rects $mim_cell mimcapcontact]] ta tb tc td
    set mim_x [expr {$cell_width - [fp mim_margin] - $mc}]
    set mim_y [expr {$array_y0 + 1.0 - $mb}]
    box values 0 0 0 0
    getcell $mim_cell child 0 0 parent [ongrid $mim_x]um [ongrid $mim_y]um
    set vss_x [column_x [expr {$columns - 1}]]
    set vss_y [expr {$mim_y + $mb - 0.6}]
    rect metal3 [expr {$vss_x - 0.3}] [expr {$vss_y - 0.3}] [expr {$vss_x + 0.3}] [expr {$mim_y + $mb + 0.1}]
    via1 $vss_x $vss_y
    via2 $vss_x $vss_y
    set top_x [expr {$mim_x + $ta + 1.0}]
    via3 $top_x $jog_d
    rect metal3 [expr {min($d_x, $top_x) - 0.2}] [expr {$jog_d - 0.2}] [expr {max($d_x, $top_x) + 0.2}] [expr {$jog_d + 0.2}]
    rect metal4 [expr {$top_x - 0.3}] $jog_d [expr {$top_x + 0.3}] [expr {$mim_y + $tb + 1.0}]

    # VSS pin on the guard ring
    pin VSS metal1 [expr {$g_x1 - $guard}] [expr {$g_y0 + 1.0}] $g_x1 [expr {$g_y0 + 1.4}]

    # Save the cell and its GDS
    select top cell
    set bbox [box values]
    puts [format "layout: cell %.2f um x %.2f um" \
        [expr {([lindex $bbox 2] - [lindex $bbox 0]) * 0.005}] [expr {([lindex $bbox 3] - [lindex $bbox 1]) * 0.005}]]
    writeall force column_amp
    gds write column_amp.gds
    puts "layout: wrote [file join $build column_amp.gds]"
} message]} {
    puts stderr "layout: $message"
    exit 1
}
quit -noprompt
