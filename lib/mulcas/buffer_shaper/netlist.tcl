# Buffer-shaper netlists

namespace eval ::mulcas::buffer_shaper::netlist {
    variable nfet sky130_fd_pr__nfet_g5v0d10v5
    variable pfet sky130_fd_pr__pfet_g5v0d10v5
    variable resistor sky130_fd_pr__res_xhigh_po_0p35
    variable mim sky130_fd_pr__cap_mim_m3_1

    namespace import ::mulcas::netlist::um
}

# Size of one device from the sizes, or a stop naming it
proc ::mulcas::buffer_shaper::netlist::size {sizes name keys} {
    if {![dict exists $sizes devices $name]} {
        return -code error -errorcode {MULCAS NETLIST} "the sizes have no $name"
    }
    set device [dict get $sizes devices $name]
    foreach key $keys {
        if {![dict exists $device $key]} {
            return -code error -errorcode {MULCAS NETLIST} "the sizes give $name no $key"
        }
        set value [dict get $device $key]
        if {![string is double -strict $value] || $value <= 0} {
            return -code error -errorcode {MULCAS NETLIST} "$name $key is '$value', not a positive number"
        }
    }
    return $device
}

# One transistor line with its diffusion as the kit's generator draws it, and m where the sizes
# give copies. The devices whose count is a design number must give it, so a size without it
# cannot pass as one device.
proc ::mulcas::buffer_shaper::netlist::fet {sizes name kind drain gate source bulk} {
    variable nfet
    variable pfet
    set keys [expr {$name in {MD MP4 MQ4 MNB} ? {w l m} : {w l}}]
    set device [size $sizes $name $keys]
    set line "X$name $drain $gate $source $bulk [set $kind] w=[um [dict get $device w]] l=[um [dict get $device l]]"
    set diffusion [::mulcas::kit::diffusion $kind [dict get $device w]]
    foreach key {ad as pd ps} places {5 5 3 3} {
        append line " $key=[um [dict get $diffusion $key] $places]"
    }
    if {[dict exists $device m] && [dict get $device m] != 1} {
        append line " m=[dict get $device m]"
    }
    return $line
}

# Resistor units in series from one node to another, inner nodes named after the string
proc ::mulcas::buffer_shaper::netlist::string_of {sizes name from to} {
    variable resistor
    set device [size $sizes $name {l units}]
    set count [dict get $device units]
    if {![string is integer -strict $count]} {
        return -code error -errorcode {MULCAS NETLIST} "$name units is '$count', not a whole number"
    }
    set lines {}
    set near $from
    for {set index 1} {$index <= $count} {incr index} {
        set far [expr {$index == $count ? $to : "$name$index"}]
        lappend lines "X$name$index $near $far VSS $resistor l=[um [dict get $device l]]"
        set near $far
    }
    return $lines
}

# Square MIM capacitors, top plate first, one line a unit
proc ::mulcas::buffer_shaper::netlist::mims {sizes name top bottom} {
    variable mim
    set device [size $sizes $name {side m}]
    set side [um [dict get $device side]]
    set count [dict get $device m]
    if {$count == 1} {
        return [list "X$name $top $bottom $mim w=$side l=$side"]
    }
    set lines {}
    for {set index 1} {$index <= $count} {incr index} {
        lappend lines "X$name$index $top $bottom $mim w=$side l=$side"
    }
    return $lines
}

# Per-pixel block
proc ::mulcas::buffer_shaper::netlist::block {sizes spec_path} {
    set lines [list "* Written by mulcas netlist from $spec_path; do not edit" \
        ".subckt buffer_shaper VDD VSS IN OUT PR NB"]
    lappend lines "* Buffer follower and its sink" \
        [fet $sizes MSF nfet VDD IN BUF VSS] \
        [fet $sizes MK1 nfet BUF NB VSS VSS]
    lappend lines "* High-pass, top plate on HP" {*}[mims $sizes CHP HP BUF] {*}[string_of $sizes RHP HP VDD]
    lappend lines "* Low-pass follower, its sink and load" \
        [fet $sizes MLP nfet VDD HP OUT VSS] \
        [fet $sizes MK2 nfet OUT NB VSS VSS] \
        {*}[mims $sizes CLP OUT VSS]
    lappend lines "* Reset pfet, gate from the tracking bias" [fet $sizes MR pfet IN PR VDD VDD]
    lappend lines ".ends buffer_shaper"
    return "[join $lines \n]\n"
}

# Bias cell that an array shares
proc ::mulcas::buffer_shaper::netlist::bias {sizes spec_path} {
    set lines [list "* Written by mulcas netlist from $spec_path; do not edit" \
        ".subckt shaper_bias VDD VSS PR NB"]

    # Delta V_BE core
    set q1 [size $sizes Q1 {m}]
    set qn [size $sizes QN {m}]
    lappend lines "* Delta V_BE core, the pair's drains held level by MC1 and MC2" \
        "XQ1 VSS VSS E1 [dict get $q1 device]" \
        "XQN VSS VSS EN [dict get $qn device] m=[dict get $qn m]" \
        {*}[string_of $sizes RREF S2 EN] \
        [fet $sizes MN1 nfet NG NG E1 VSS] \
        [fet $sizes MN2 nfet B NG S2 VSS] \
        [fet $sizes MC1 nfet A A NG VSS] \
        [fet $sizes MC2 nfet PG A B VSS] \
        [fet $sizes MP1 pfet D1 PG VDD VDD] \
        [fet $sizes MQ1 pfet A PC D1 VDD] \
        [fet $sizes MP2 pfet D2 PG VDD VDD] \
        [fet $sizes MQ2 pfet PG PC D2 VDD]

    # Cascode gate
    lappend lines "* Cascode gate, a long pfet diode on a copy of I_ref" \
        [fet $sizes MB pfet PC PC VDD VDD] \
        [fet $sizes MN5 nfet PC NX VSS VSS]

    # Reset gate
    lappend lines "* Reset gate, I_ref into K copies of MR as a diode" \
        [fet $sizes MP3 pfet D3 PG VDD VDD] \
        [fet $sizes MQ3 pfet NT PC D3 VDD] \
        [fet $sizes MT3 nfet NT NT NX VSS] \
        [fet $sizes MN3 nfet NX NX VSS VSS] \
        [fet $sizes MN4 nfet NY NX VSS VSS] \
        [fet $sizes MC4 nfet PR NT NY VSS] \
        [fet $sizes MD pfet PR PR VDD VDD]

    # Sink gate
    lappend lines "* Sink gate and its filter" \
        [fet $sizes MP4 pfet D4 PG VDD VDD] \
        [fet $sizes MQ4 pfet NBD PC D4 VDD] \
        [fet $sizes MNB nfet NBD NBD VSS VSS] \
        {*}[string_of $sizes RF NBD NB] \
        {*}[mims $sizes CF NB VSS]

    # Start-up: MS3 senses a copy of the core current and holds J low once the core runs
    lappend lines "* Start-up, MS4 and MS5 pull PG and PC down until MS3 senses the core current" \
        [fet $sizes MS1 pfet J1 NB VDD VDD] \
        [fet $sizes MS2 pfet J NB J1 VDD] \
        [fet $sizes MS3 nfet J NX VSS VSS] \
        [fet $sizes MS4 nfet PG J VSS VSS] \
        [fet $sizes MS5 nfet PC J VSS VSS]
    lappend lines ".ends shaper_bias"
    return "[join $lines \n]\n"
}

# Bench parameters: the specification's own sensing-node text and the reference resistor
proc ::mulcas::buffer_shaper::netlist::parameters {sizes spec spec_path} {
    set text [dict get $spec text]
    set reference [size $sizes RREF {l units}]
    set predicted [dict get $sizes predicted]
    set lines [list "* Written by mulcas netlist from $spec_path; do not edit"]
    lappend lines ".param c_sensor=[dict get $text c_sensor] c_par_in=[dict get $text c_par_in]"
    lappend lines ".param rref_units=[dict get $reference units] rref_l=[um [dict get $reference l]]"
    lappend lines [format "* MULCAS at tt, 27 C: f_hp %.4g kHz, f_lp %.4g kHz, %.4g uA, C_in %.4g fF, I_ref %.4g nA, R_r %.4g GOhm" \
        [expr {[dict get $predicted f_hp_hz] / 1e3}] [expr {[dict get $predicted f_lp_hz] / 1e3}] \
        [expr {[dict get $predicted current_a] * 1e6}] [expr {[dict get $predicted c_in_f] * 1e15}] \
        [expr {[dict get $predicted i_ref_a] * 1e9}] [expr {[dict get $predicted r_r_ohm] / 1e9}]]
    return "[join $lines \n]\n"
}

# Views that signoff/buffer_shaper.toml judges in a build, as its [vars]
proc ::mulcas::buffer_shaper::netlist::settings {name spec_path} {
    ::mulcas::netlist::check_names $name $spec_path
    set build [file join build $name]
    if {$name eq "buffer_shaper"} {
        set views [dict create block cells/buffer_shaper.spice bias cells/shaper_bias.spice \
            lef lef/buffer_shaper.lef benches benches/buffer_shaper]
    } else {
        set views [dict create block $build/buffer_shaper.spice bias $build/shaper_bias.spice \
            lef $build/buffer_shaper.lef benches $build/benches]
    }
    set lines [list "# Written by mulcas netlist from $spec_path; do not edit" {[vars]} "spec = \"$spec_path\""]
    dict for {key path} $views {
        lappend lines "$key = \"$path\""
    }
    return "[join $lines \n]\n"
}
