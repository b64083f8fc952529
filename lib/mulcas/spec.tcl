# Specification reader

namespace eval ::mulcas::spec {
    namespace export read number

    # Key table: unit, suffix rule, lowest and highest value, meaning.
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

    variable suffixes {
        t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15
    }
}

# Parse one number with an optional SPICE suffix
proc ::mulcas::spec::number {text} {
    variable suffixes
    set pattern {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)(meg|[tgkmunpf])?$}
    if {![regexp -nocase $pattern $text -> mantissa suffix]} {
        return -code error "not a number with a SPICE suffix: '$text'"
    }
    set scale 1.0
    if {$suffix ne ""} {
        set scale [dict get $suffixes [string tolower $suffix]]
    }
    return [list [expr {double($mantissa) * $scale}] [string tolower $suffix]]
}

# Read a specification file into a dict
proc ::mulcas::spec::read {path} {
    variable keys
    if {![file readable $path]} {
        return -code error -errorcode {MULCAS SPEC} "$path: cannot read the specification"
    }
    set channel [open $path r]
    set lines [split [::read $channel] \n]
    close $channel

    set values [dict create]
    set seen [dict create]
    set texts [dict create]
    set number 0
    foreach line $lines {
        incr number
        set where "$path:$number"

        # Drop comments and blank lines
        set body [string trim [regsub {#.*$} $line {}]]
        if {$body eq ""} {
            continue
        }

        # Split into key and value
        if {[regexp {[^[:print:]\t]} $body]} {
            return -code error -errorcode {MULCAS SPEC} "$where: garbled line"
        }
        set words [regexp -all -inline {\S+} $body]
        set key [lindex $words 0]
        if {![dict exists $keys $key]} {
            return -code error -errorcode {MULCAS SPEC} "$where: unknown key '$key'"
        }
        if {[dict exists $seen $key]} {
            return -code error -errorcode {MULCAS SPEC} \
                "$where: $key: given again (first on line [dict get $seen $key])"
        }
        if {[llength $words] != 2} {
            return -code error -errorcode {MULCAS SPEC} \
                "$where: $key: expected one value, found '[join [lrange $words 1 end]]'"
        }
        set text [lindex $words 1]
        lassign [dict get $keys $key] unit rule low high about

        # Read the value and its suffix
        if {[catch {number $text} parsed]} {
            return -code error -errorcode {MULCAS SPEC} "$where: $key: $parsed"
        }
        lassign $parsed value suffix
        if {$rule eq "needed" && $suffix eq ""} {
            return -code error -errorcode {MULCAS SPEC} \
                "$where: $key: '$text' has no unit suffix (write it as 1p, 8u, 20u)"
        }
        if {$rule eq "none" && $suffix ne ""} {
            return -code error -errorcode {MULCAS SPEC} \
                "$where: $key: '$text' is a ratio and takes no suffix"
        }

        # Check the range, forgiving the last bit of the suffix scaling
        if {$value < $low * (1.0 - 1e-9) || $value > $high * (1.0 + 1e-9)} {
            return -code error -errorcode {MULCAS SPEC} \
                "$where: $key: $text is out of range ($low to $high $unit)"
        }
        dict set values $key $value
        dict set texts $key $text
        dict set seen $key $number
    }

    # Every key must be present
    foreach key [dict keys $keys] {
        if {![dict exists $values $key]} {
            return -code error -errorcode {MULCAS SPEC} "$path: missing key '$key'"
        }
    }
    dict set values text $texts
    dict set values file $path
    return $values
}

# Describe the keys for the user guide and error messages
proc ::mulcas::spec::table {} {
    variable keys
    set rows {}
    dict for {key row} $keys {
        lappend rows [list $key {*}$row]
    }
    return $rows
}
