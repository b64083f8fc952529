# Buffer-shaper input capacitance tests

source [file join [file dirname [file normalize [info script]]] common.tcl]

set magicrc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
source [file join $top lib mulcas draw.tcl]
set context [::mulcas::kit::context tt nom]

# Parts of C_in at a sensing node of 1 and 2.9 fF, an MSF gate of 0.1 and 0.5 fF and a gain of 0.8
proc parts {length} {
    global context
    set spec [dict create c_sensor 1e-15 c_par_in 2.9e-15]
    set gate [dict create gd 0.1e-15 gs 0.5e-15]
    return [::mulcas::buffer_shaper::size::input_parts $context $spec $gate 0.8 $length]
}

# Draw fets with the kit's generators in Magic and return the rectangles of each, in um by layer
proc drawn {name devices} {
    global magicrc run_root
    set folder [file join $run_root $name]
    file delete -force $folder
    file mkdir $folder
    set script [list cd $folder]
    append script {
        if {[catch {
            foreach {index kind w l} $devices {
                load top$index -silent
                set cell [magic::gencell_makecell sky130::sky130_fd_pr__${kind}_g5v0d10v5 \
                    w $w l $l nf 1 guard 0 topc 1 botc 0]
                writeall force $cell
                file rename -force $cell.mag device$index.mag
                puts "magic: drew $kind W $w um, L $l um"
            }
        } message]} {
            puts "magic: $message"
            exit 1
        }
        quit -noprompt
    }
    set channel [open [file join $folder draw.tcl] w]
    puts $channel [list set devices $devices]
    puts $channel $script
    close $channel
    set output [exec magic -dnull -noconsole -rcfile $magicrc [file join $folder draw.tcl] < /dev/null 2>@1]
    puts [join [lsearch -all -inline [split $output \n] {magic: *}] \n]

    # Read each cell's rectangles of the layers the tests measure
    set cells [dict create]
    foreach {index kind w l} $devices {
        set rects [dict create]
        foreach layer {mvnmos mvpmos poly polycont locali viali metal1 mvpdiffc} {
            set found [::mulcas::draw::cell_rects [file join $folder device$index] $layer]
            if {[llength $found] > 0} {
                dict set rects $layer $found
            }
        }
        dict set cells $index $rects
    }
    return $cells
}

# Rectangles of some layers of a cell
proc layers {rects names} {
    set out {}
    foreach name $names {
        if {[dict exists $rects $name]} {
            lappend out {*}[dict get $rects $name]
        }
    }
    return $out
}

# Area and perimeter in um of a union of rectangles less some holes, whose edges are no edges
proc outline {rects {holes {}}} {
    set xs {}
    set ys {}
    foreach rect [concat $rects $holes] {
        lassign $rect x0 y0 x1 y1
        lappend xs $x0 $x1
        lappend ys $y0 $y1
    }
    set xs [lsort -real -unique $xs]
    set ys [lsort -real -unique $ys]

    # Mark each cell of the grid: 1 inside, 2 in a hole, 0 outside
    set state [dict create]
    for {set i 0} {$i < [llength $xs] - 1} {incr i} {
        for {set j 0} {$j < [llength $ys] - 1} {incr j} {
            set x [expr {([lindex $xs $i] + [lindex $xs $i+1]) / 2.0}]
            set y [expr {([lindex $ys $j] + [lindex $ys $j+1]) / 2.0}]
            set mark 0
            foreach {list value} [list $holes 2 $rects 1] {
                foreach rect $list {
                    lassign $rect x0 y0 x1 y1
                    if {$x > $x0 && $x < $x1 && $y > $y0 && $y < $y1} {
                        set mark $value
                        break
                    }
                }
                if {$mark} {
                    break
                }
            }
            dict set state $i,$j $mark
        }
    }

    # Add each inside cell's area and its sides that face the outside
    set area 0.0
    set perimeter 0.0
    dict for {key mark} $state {
        if {$mark != 1} {
            continue
        }
        lassign [split $key ,] i j
        set dx [expr {[lindex $xs $i+1] - [lindex $xs $i]}]
        set dy [expr {[lindex $ys $j+1] - [lindex $ys $j]}]
        set area [expr {$area + $dx * $dy}]
        foreach {di dj side} [list -1 0 $dy 1 0 $dy 0 -1 $dx 0 1 $dx] {
            set neighbour [expr {$i + $di}],[expr {$j + $dj}]
            if {![dict exists $state $neighbour] || [dict get $state $neighbour] == 0} {
                set perimeter [expr {$perimeter + $side}]
            }
        }
    }
    return [dict create area $area perimeter $perimeter]
}

# Rectangles whose centre lies past a line
proc beyond {rects axis edge} {
    lmap rect $rects {
        lassign $rect x0 y0 x1 y1
        set centre [expr {$axis eq "x" ? ($x0 + $x1) / 2.0 : ($y0 + $y1) / 2.0}]
        if {$centre <= $edge} {
            continue
        }
        set rect
    }
}

# Whether two shapes agree in area and perimeter within 1%
proc agree {shape drawn} {
    expr {[near [dict get $shape area] [dict get $drawn area] 0.01]
        && [near [dict get $shape perimeter] [dict get $drawn perimeter] 0.01]}
}

test shaper_input-1.1 {the coefficients are those of the tech file's first style in its nominal variant} -body {
    ::mulcas::kit::extraction
} -result {poly {area 106.13 perimeter 55.27} li {area 36.99 perimeter 40.70} metal1 {area 25.78 perimeter 40.57} metal4_metal3 {area 84.03 perimeter 70.52}}

test shaper_input-1.2 {a tech file without the nominal allm1 area line, or with a garbled number, stops naming it} -body {
    lmap name {tech_no_metal1.tech tech_garbled.tech} {
        failure {::mulcas::kit::extraction [file join $cases $name]}
    }
} -match glob -result {{*tech_no_metal1.tech: extract style ngspice() has no defaultareacap for allm1} {*tech_garbled.tech: defaultperimeter of allli is '4O.70', not a positive number}}

test shaper_input-1.3 {a tech file without the metal 4 over metal 3 lines stops naming them} -body {
    failure {::mulcas::kit::extraction [file join $cases tech_no_mim_overlap.tech]}
} -match glob -result {*tech_no_mim_overlap.tech: extract style ngspice() has no defaultoverlap for allm4 over allm3}

# A 9.85 um MiM has a top plate of 9.46 um: 9.46^2 x 84.03 + 4 x 9.46 x 70.52 aF = 7520 + 2668 aF.
# Magic's extraction of the committed layout put 9.34 fF between HP and BUF.
test shaper_input-1.4 {the plate coupling of a MiM against a hand calculation} -body {
    format %.3f [expr {[::mulcas::kit::mim_coupling 9.85] * 1e15}]
} -result 10.188

test shaper_input-2.1 {each part of C_in against a hand calculation} -body {
    set parts [parts 1.0]
    set route [::mulcas::buffer_shaper::floorplan::in_route 1.0 0.42]
    set width [::mulcas::buffer_shaper::floorplan::rule in_route_width]
    puts "  route of IN [format %.3f $route] um at [format %.3f $width] um"

    # MSF gate: 0.1 + 0.5 (1 - 0.8) = 0.2 fF
    # MR overlap: cgdo 1.94171e-10 F/m by 0.42 um = 81.55 aF
    # MR drain junction, ad 0.29 by 0.42 = 0.1218 um^2 and pd 2 (0.29 + 0.42) = 1.42 um:
    #   cj 7.408e-4 F/m^2 by 0.1218 um^2 = 90.23 aF
    #   cjsw 9.960545e-11 * 1.0037668 = 9.998e-11 F/m by 1.42 - 0.42 = 1 um = 99.98 aF
    #   cjswg 1.47314e-10 * 1.0037668 = 1.4787e-10 F/m by 0.42 um = 62.11 aF, in all 252.32 aF
    # MR drain metal: li 0.17 by 0.46, 0.0782 um^2 at 36.99 and 1.26 um at 40.70 = 54.17 aF,
    #   metal 1 0.23 by 0.42, 0.0966 um^2 at 25.78 and 1.30 um at 40.57 = 55.23 aF, in all 109.40 aF
    # MSF gate head at L 1 um: poly 1 by 0.44 + 0.13, 0.57 um^2 at 106.13 and 3.14 um at 55.27
    #   = 234.04 aF, li 1 by 0.17, 0.17 um^2 at 36.99 and 2.34 um at 40.70 = 101.53 aF,
    #   metal 1 0.96 by 0.23, 0.2208 um^2 at 25.78 and 2.38 um at 40.57 = 102.25 aF, in all 437.82 aF
    # Route: L by W um^2 at 25.78 and 2 L um at 40.57
    set hand [dict create sensor 1e-15 outside 2.9e-15 msf_gate 0.2e-15 mr_overlap 81.55e-18 \
        mr_junction 252.32e-18 mr_metal 109.40e-18 msf_head 437.82e-18 \
        route [expr {$route * ($width * 25.78 + 2.0 * 40.57) * 1e-18}]]
    dict for {name value} $hand {
        puts [format "  %-11s %.4f fF, by hand %.4f fF" $name [expr {[dict get $parts $name] * 1e15}] [expr {$value * 1e15}]]
    }
    lmap name [dict keys $hand] {list $name [near [dict get $parts $name] [dict get $hand $name] 0.003]}
} -result {{sensor 1} {outside 1} {msf_gate 1} {mr_overlap 1} {mr_junction 1} {mr_metal 1} {msf_head 1} {route 1}}

test shaper_input-2.2 {a longer MSF gate moves its head and the route the floorplan gives, and nothing else} -body {
    set short [parts 1.0]
    set long [parts 2.0]
    set moved [lmap name [dict keys $short] {expr {[dict get $short $name] == [dict get $long $name] ? [continue] : $name}}]
    set ratio [expr {[::mulcas::buffer_shaper::floorplan::in_route 2.0 0.42] / [::mulcas::buffer_shaper::floorplan::in_route 1.0 0.42]}]
    list [lsearch -all -inline -not $moved route] [near [dict get $long route] [expr {[dict get $short route] * $ratio}] 1e-9]
} -result {msf_head 1}

test shaper_input-2.3 {MR's drain junction equals ngspice's capbd on the line that the netlist writes} -body {
    set sizes [::mulcas::cli::load cells/buffer_shaper.sizes.tcl "size specs/buffer_shaper.spec"]
    set line [lsearch -inline [split [::mulcas::buffer_shaper::netlist::block $sizes x.spec] \n] XMR*]
    set corner [dict create process tt rc nom]
    set deck "* MR drain junction\n[::mulcas::ngspice::header $corner 27]\n"
    append deck "$line\n"
    append deck "Vdd VDD 0 3.3\nVin IN 0 3.3\nVpr PR 0 2.7\n"
    append deck ".control\nop\nlet capbd = @m.xmr.msky130_fd_pr__pfet_g5v0d10v5\[capbd\]\n"
    append deck "echo \"capbd = \$&capbd\"\necho MULCAS_END\n.endc\n.end\n"
    set figures [::mulcas::ngspice::run [list junction [file join $run_root junction] $deck] junction]
    set capbd [dict get $figures junction capbd]
    set predicted [dict get [parts 1.0] mr_junction]
    puts "  $line"
    puts [format "  capbd %.4f fF, predicted %.4f fF" [expr {$capbd * 1e15}] [expr {$predicted * 1e15}]]
    near $predicted $capbd 0.01
} -result 1

test shaper_input-3.1 {the gate head and drain stripe are those that the kit's generators draw, in area and perimeter} -body {
    set cells [drawn generated {1 nfet 0.42 1 2 nfet 0.42 4 3 pfet 0.42 2 4 pfet 2 8}]
    set out {}
    foreach {index kind w l} {1 nfet 0.42 1 2 nfet 0.42 4} {
        set rects [dict get $cells $index]
        lassign [lindex [dict get $rects mvnmos] 0] x0 y0 x1 y1
        set head [::mulcas::kit::gate_head $l]
        set found [dict create \
            poly [outline [layers $rects {poly polycont}] [dict get $rects mvnmos]] \
            li [outline [beyond [layers $rects {locali viali polycont}] y $y1]] \
            metal1 [outline [beyond [layers $rects {metal1 viali}] y $y1]]]
        dict for {layer shape} $found {
            puts [format "  %s L %s: gate head %s %.4f um^2, %.3f um" $kind $l $layer [dict get $shape area] [dict get $shape perimeter]]
            lappend out [agree [dict get $head $layer] $shape]
        }
    }
    foreach {index kind w l} {3 pfet 0.42 2 4 pfet 2 8} {
        set rects [dict get $cells $index]
        lassign [lindex [dict get $rects mvpmos] 0] x0 y0 x1 y1
        set stripe [::mulcas::kit::drain_stripe $w]
        set found [dict create \
            li [outline [beyond [layers $rects {locali viali mvpdiffc}] x $x1]] \
            metal1 [outline [beyond [layers $rects {metal1 viali}] x $x1]]]
        dict for {layer shape} $found {
            puts [format "  %s W %s: drain stripe %s %.4f um^2, %.3f um" $kind $w $layer [dict get $shape area] [dict get $shape perimeter]]
            lappend out [agree [dict get $stripe $layer] $shape]
        }
    }
    set out
} -result {1 1 1 1 1 1 1 1 1 1}

test shaper_input-4.1 {the sizes record every part of C_in, and the parts add up to the predicted C_in} -body {
    set sizes [::mulcas::cli::load build/buffer_shaper/sizes.tcl "size specs/buffer_shaper.spec"]
    set parts [dict get $sizes predicted c_in_parts_f]
    set total 0.0
    foreach value [dict values $parts] {
        set total [expr {$total + $value}]
    }
    puts "  [::mulcas::buffer_shaper::size::parts_text $parts]"
    list [dict keys $parts] [near $total [dict get $sizes predicted c_in_f] 1e-9]
} -result {{sensor outside msf_gate mr_overlap mr_junction mr_metal msf_head route} 1}

test shaper_input-4.2 {mulcas measure compares the schematic's parts of C_in, and prints every part and the drawn block's C_in} -body {
    set channel [open build/buffer_shaper/measure.txt r]
    set text [read $channel]
    close $channel
    set sizes [::mulcas::cli::load build/buffer_shaper/sizes.tcl "size specs/buffer_shaper.spec"]
    set predicted [dict get $sizes predicted]
    set parts [dict get $predicted c_in_parts_f]
    set schematic [expr {[dict get $predicted c_in_f] - [dict get $parts mr_metal] - [dict get $parts msf_head]
        - [dict get $parts route]}]
    set row [regexp -inline {measure: input capacitance[^\n]*\n[^\n]*\n\s*tt_27\s+(\S+)\s+(\S+)} $text]
    puts "  [lindex [split [lindex $row 0] \n] end]"
    set drawn [regexp -inline {measure: drawn block, [^\n]*C_in (\S+) fF} $text]
    list [string match "*measure: C_in parts: sensor 1.000, IN outside 2.900, MSF gate *, route *fF*" $text] \
        [near [lindex $row 1] [expr {$schematic * 1e15}] 1e-3] \
        [near [lindex $drawn 1] [expr {[dict get $predicted c_in_f] * 1e15}] 1e-3]
} -result {1 1 1}

cleanupTests
