# Buffer-shaper floorplan rules shared by sizing and layout

namespace eval ::mulcas::buffer_shaper::floorplan {
    # Distances in um between the parts that the kit's generators draw
    # The kit's nfet reaches 0.29 um past its gate with each diffusion, and the pfet's
    # drain stripe centre lies 0.145 um inside its diffusion.
    variable rules {
        in_route_width    0.14
        nfet_reach        0.29
        stripe_inset      0.145
        reset_gap         1.2
        well_enclosure    0.4
        tap_gap           0.4
        tap_width         0.5
        tap_height        0.8
        unit_width        0.35
        strip_left        0.5
        rail_height       0.6
        rail_gap          1.0
        cut_inset         0.3
        row_left          3.0
        ring_width        0.6
        ring_gap          1.2
        device_gap        1.2
        msf_gap           1.0
        chp_left          4.1
        cap_gap           3.4
        cap_bottom        0.3
        track_lift        0.8
        track_pitch       1.0
        pad_reach         0.3
        pad_cover         0.03
        stack_pad         0.25
        via_lift          0.5
        plate_reach       0.8
        top_reach         1.0
        pin_length        0.4
    }
}

# One floorplan rule
proc ::mulcas::buffer_shaper::floorplan::rule {name} {
    variable rules
    if {![dict exists $rules $name]} {
        return -code error -errorcode {MULCAS LAYOUT} "no floorplan rule $name"
    }
    return [dict get $rules $name]
}

# Centre-line length of IN's metal 1 from MSF's gate contact across to MR's drain stripe, which
# lies level with it
proc ::mulcas::buffer_shaper::floorplan::in_route {msf_length mr_width} {
    return [expr {$msf_length / 2.0 + [rule nfet_reach] + [rule reset_gap] + [rule well_enclosure]
        + [rule stripe_inset]}]
}
