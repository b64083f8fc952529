# Specification reader

namespace eval ::mulcas::spec {
    namespace export read number engineering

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

# Number with an SI prefix, the reverse of number
proc ::mulcas::spec::engineering {value unit} {
    set prefixes {9 G 6 M 3 k 0 "" -3 m -6 u -9 n -12 p -15 f}
    set power 0
    if {$value != 0} {
        set power [expr {max(-15, min(9, 3 * int(floor(log10(abs($value)) / 3.0))))}]
    }
    set mantissa [format %.4g [expr {$value / pow(10, $power)}]]
    return [string map [list - \u2212] "$mantissa [dict get $prefixes $power]$unit"]
}

# Key table of a block, or an error naming the line of its block key
proc ::mulcas::spec::keys {block {where ""}} {
    if {$block ni $::mulcas::blocks} {
        set known [join $::mulcas::blocks {, }]
        return -code error -errorcode {MULCAS SPEC} \
            "[expr {$where eq "" ? "" : "$where: "}]block: unknown block '$block' (known: $known)"
    }
    return [set ::mulcas::${block}::keys]
}

# Value of one key, checked against its unit rule and range
proc ::mulcas::spec::value {where key text row} {
    lassign $row unit rule low high about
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
    return $value
}

# Block named by the first key
proc ::mulcas::spec::first {where words} {
    if {[lindex $words 0] ne "block"} {
        return -code error -errorcode {MULCAS SPEC} \
            "$where: the first key must be 'block' (one of [join $::mulcas::blocks {, }]), found '[lindex $words 0]'"
    }
    if {[llength $words] != 2} {
        return -code error -errorcode {MULCAS SPEC} \
            "$where: block: expected one value, found '[join [lrange $words 1 end]]'"
    }
    return [lindex $words 1]
}

# Read a specification file into a dict
proc ::mulcas::spec::read {path} {
    if {![file readable $path]} {
        return -code error -errorcode {MULCAS SPEC} "$path: cannot read the specification"
    }
    set channel [open $path r]
    set lines [split [::read $channel] \n]
    close $channel

    set keys ""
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

        # Take the key table of the block that the first key names
        if {$keys eq ""} {
            set block [first $where $words]
            set keys [keys $block $where]
            dict set values block $block
            dict set seen block $number
            continue
        }
        if {$key eq "block"} {
            return -code error -errorcode {MULCAS SPEC} \
                "$where: block: given again (first on line [dict get $seen block])"
        }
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
        set value [value $where $key $text [dict get $keys $key]]
        dict set values $key $value
        dict set texts $key $text
        dict set seen $key $number
    }

    # Every key must be present, the block first
    if {$keys eq ""} {
        return -code error -errorcode {MULCAS SPEC} \
            "$path:$number: no 'block' key before the end of the file (one of [join $::mulcas::blocks {, }])"
    }
    foreach key [dict keys $keys] {
        if {![dict exists $values $key]} {
            return -code error -errorcode {MULCAS SPEC} "$path: missing key '$key'"
        }
    }
    dict set values text $texts
    dict set values file $path
    return $values
}

# Describe a block's keys for the user guide and error messages
proc ::mulcas::spec::table {block} {
    set rows {}
    dict for {key row} [keys $block] {
        lappend rows [list $key {*}$row]
    }
    return $rows
}
