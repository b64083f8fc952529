# Floorplan rules shared by sizing and layout

namespace eval ::mulcas::column_amp::floorplan {
    # Distances in um between the parts that the kit's generators draw
    variable rules {
        dnwell_margin     1.5
        guard_gap         1.25
        guard_width       0.6
        column_pitch      1.17
        column_space      0.48
        array_margin      1.0
        row_gap           1.6
        route_gap         4.0
        mim_margin        0.25
        rail_gap          0.8
        channel_gap       0.6
        track_lift        0.5
        track_pitch       1.0
        tap_inset         0.6
        drain_drop        0.4
        pad_reach         0.5
        step_reach        0.35
        rail_height       0.5
        vdd_rail_lift     1.2
        guard_cut_inset   0.8
        mim_lift          1.0
        tie_drop          0.6
        top_plate_inset   1.0
        pin_length        0.4
    }
}

# One floorplan rule
proc ::mulcas::column_amp::floorplan::rule {name} {
    variable rules
    return [dict get $rules $name]
}

# Width that M1 with its rings takes, for a gate length and finger count
proc ::mulcas::column_amp::floorplan::m1_width {length fingers} {
    set stripes [expr {$fingers * ($length + [::mulcas::kit::fact nfet_stripe_width])}]
    set side [expr {[::mulcas::kit::fact nfet_ring_reach] + [rule dnwell_margin] + [rule guard_gap] + [rule guard_width]}]
    return [expr {$stripes + 2.0 * $side}]
}

# Most fingers, an even count, that fit a cell width at a gate length
proc ::mulcas::column_amp::floorplan::fingers {length cell_width} {
    set fingers 0
    while {[m1_width $length [expr {$fingers + 2}]] <= $cell_width} {
        incr fingers 2
    }
    return $fingers
}

# Resistor columns that fit a cell width
proc ::mulcas::column_amp::floorplan::columns {cell_width} {
    return [expr {int(floor(($cell_width - 2.0 * [rule array_margin] + [rule column_space])
        / [rule column_pitch]))}]
}
