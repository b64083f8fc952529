# Buffer-shaper block

namespace eval ::mulcas::buffer_shaper {
    variable home [file dirname [file normalize [info script]]]

    # Specification keys: unit, suffix rule, lowest and highest value, meaning.
    # Every key but the supply takes a suffix, because a bare number would be a unit slip
    # (c_lp 1 is one farad).
    variable keys {
        vdd            {V   free   1.8     5.0     "supply voltage"}
        current_budget {A   needed 100e-9  100e-6  "supply current of the two followers"}
        c_hp           {F   needed 20e-15  5e-12   "high-pass capacitance"}
        c_lp           {F   needed 50e-15  20e-12  "low-pass capacitance"}
        f_hp           {Hz  needed 1e3     10e6    "high-pass corner"}
        f_lp           {Hz  needed 10e3    100e6   "low-pass corner"}
        c_sensor       {F   needed 0.0     1e-12   "sensing device capacitance"}
        c_par_in       {F   needed 0.0     1e-12   "parasitic capacitance of IN"}
        r_reset        {Ohm needed 1e6     1e12    "reset resistance"}
        buffer_length  {m   needed 0.5e-6  10e-6   "buffer follower length"}
    }

    # Keys that the device tables depend on, so builds that agree in them can share the tables
    variable fit_keys {vdd buffer_length}
}

# Load the block's steps
foreach part {model floorplan size netlist measure cli} {
    source [file join $::mulcas::buffer_shaper::home $part.tcl]
}
