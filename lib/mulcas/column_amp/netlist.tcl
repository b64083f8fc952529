# Column amplifier netlists

namespace eval ::mulcas::column_amp::netlist {
    variable resistor sky130_fd_pr__res_high_po_0p69
    namespace import ::mulcas::netlist::um
}

# Schematic of the column amplifier, every unit as drawn
proc ::mulcas::column_amp::netlist::schematic {sizes spec_path} {
    variable resistor
    set m1 [dict get $sizes m1]
    set unit [dict get $sizes unit]
    set cl [dict get $sizes cl]
    set lines [list "* Written by mulcas netlist from $spec_path; do not edit"]
    lappend lines ".subckt column_amp VDD VSS IN OUT"

    # Input device, bulk on its source in the isolated p-well
    lappend lines "XM1 OUT IN S S sky130_fd_pr__nfet_g5v0d10v5 l=[um [dict get $m1 length]] w=[um [dict get $m1 width]] nf=[dict get $m1 fingers]"

    # Resistor array, row by row
    set plan [::mulcas::column_amp::array::plan $sizes]
    set length [um [dict get $unit length]]
    foreach role {rs rd dummy} {
        foreach item [dict get $plan units] {
            if {[dict get $item role] ne $role} {
                continue
            }
            lappend lines "[dict get $item name] [dict get $item bottom] [dict get $item top] VSS $resistor l=$length"
        }
    }

    # Load, top plate on OUT, in equal units when one side would pass the kit's limit
    set units [dict get $cl units]
    set size "w=[um [dict get $cl width]] l=[um [dict get $cl length]]"
    if {$units == 1} {
        lappend lines "XCL OUT VSS sky130_fd_pr__cap_mim_m3_1 $size"
    } else {
        for {set index 1} {$index <= $units} {incr index} {
            lappend lines "XCL$index OUT VSS sky130_fd_pr__cap_mim_m3_1 $size"
        }
    }
    lappend lines ".ends column_amp"
    return "[join $lines \n]\n"
}

# Bench parameters: the spec's own load text and the pixel follower
proc ::mulcas::column_amp::netlist::parameters {sizes spec spec_path} {
    set text [dict get $spec text]
    set typical [dict get $sizes typical]
    set lines [list "* Written by mulcas netlist from $spec_path; do not edit"]
    lappend lines ".param cload_spec=[dict get $text cload]"
    lappend lines ".param input_range=[dict get $text input_range]"
    lappend lines ".param tcds=[dict get $text tcds]"
    lappend lines ".param sf_w=[um [expr {[dict get $spec sf_width] * 1e6}]] sf_l=[um [expr {[dict get $spec sf_length] * 1e6}]]"
    lappend lines ".param sf_current=[dict get $text sf_current]"
    lappend lines [format "* MULCAS reset point at tt, 27 C: I = %.3f uA, IN = %.3f V, OUT = %.3f V, V_sf = %.3f V" \
        [expr {[dict get $typical current] * 1e6}] [dict get $typical vin] [dict get $typical vout] [dict get $typical vsf]]
    return "[join $lines \n]\n"
}

# Views that signoff/column_amp.toml judges in a build, as its [vars]. Only build/column_amp is judged on the
# committed views, because every bench includes benches/column_amp.param. Any other build is judged on its own.
proc ::mulcas::column_amp::netlist::settings {name spec_path} {
    ::mulcas::netlist::check_names $name $spec_path
    set build [file join build $name]
    if {$name eq "column_amp"} {
        set views [dict create schematic cells/$name.spice lef lef/$name.lef benches benches]
    } else {
        set views [dict create schematic $build/$name.spice lef $build/column_amp.lef benches $build/benches]
    }
    set lines [list "# Written by mulcas netlist from $spec_path; do not edit" {[vars]} "spec = \"$spec_path\""]
    dict for {key path} $views {
        lappend lines "$key = \"$path\""
    }
    return "[join $lines \n]\n"
}
