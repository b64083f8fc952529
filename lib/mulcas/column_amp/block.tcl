# Column amplifier block

namespace eval ::mulcas::column_amp {
    variable home [file dirname [file normalize [info script]]]

    # Specification keys: unit, suffix rule, lowest and highest value, meaning.
    # A suffix is "needed" where a bare number would be a unit slip
    # (cload 1 is one farad), "free" for volts and "none" for ratios.
    variable keys {
        vdd            {V   free   1.8     5.0     "supply voltage"}
        current_budget {A   needed 100e-9  1e-3    "largest supply current"}
        cload          {F   needed 100e-15 20e-12  "load capacitance"}
        tcds           {s   needed 100e-9  1e-3    "CDS sampling interval"}
        n_tau          {{}  none   1       20      "time constants to settle"}
        gain           {V/V none   1.5     50      "target gain"}
        input_range    {V   free   1e-3    1.0     "input signal range"}
        cell_width     {m   needed 5e-6    200e-6  "column pitch"}
        sf_width       {m   needed 0.42e-6 100e-6  "pixel follower width"}
        sf_length      {m   needed 0.5e-6  20e-6   "pixel follower length"}
        sf_current     {A   needed 10e-9   100e-6  "pixel column bias current"}
    }

    # Keys that the device fits depend on, so builds that agree in them can share the fits
    variable fit_keys {vdd sf_width sf_length sf_current}
}

# Load the block's steps, leaving draw.tcl to the layout generator inside Magic
foreach part {floorplan model size array netlist measure vamodel wiring sweep datasheet cli} {
    source [file join $::mulcas::column_amp::home $part.tcl]
}
