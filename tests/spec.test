# Specification reader tests

source [file join [file dirname [file normalize [info script]]] common.tcl]

# Read a variant of a base file
proc read_variant {key replacement {base column_amp.spec}} {
    set path [scratch variant.spec [variant $key $replacement $base]]
    return [::mulcas::spec::read $path]
}

test spec-1.1 {the base file reads with every key} -body {
    set spec [::mulcas::spec::read [file join $cases column_amp.spec]]
    list [expr {[dict get $spec vdd] == 3.3}] [expr {[dict get $spec cload] == 1e-12}] \
        [expr {[dict get $spec tcds] == 4e-6}] [expr {[dict get $spec gain] == 8}] [dict get $spec text cload]
} -result {1 1 1 1 1p}

test spec-1.2 {cload 1000f reads as 1e-12} -body {
    set spec [read_variant cload "cload 1000f"]
    expr {abs([dict get $spec cload] - 1e-12) < 1e-24}
} -result 1

test spec-1.3 {SPICE suffixes, meg is mega and m is milli} -body {
    lmap {text value} {2meg 2e6 2M 2e-3 1.5e-3u 1.5e-9 .5p 5e-13} {
        expr {abs([lindex [::mulcas::spec::number $text] 0] - $value) <= 1e-12 * $value}
    }
} -result {1 1 1 1}

test spec-2.1 {cload 1 fails for want of a suffix, naming key and line} -body {
    failure {read_variant cload "cload 1"}
} -match regexp -result {variant.spec:5: cload: '1' has no unit suffix}

test spec-2.2 {cload 1 pF fails as two words} -body {
    failure {read_variant cload "cload 1 pF"}
} -match regexp -result {variant.spec:5: cload: expected one value, found '1 pF'}

test spec-2.3 {cload 1pF fails, letters after the suffix} -body {
    failure {read_variant cload "cload 1pF"}
} -match regexp -result {variant.spec:5: cload: not a number}

test spec-2.4 {a missing key fails with its name} -body {
    failure {read_variant tcds -}
} -match regexp -result {missing key 'tcds'}

test spec-2.5 {an unknown key fails with its name and line} -body {
    failure {read_variant colour "colour blue"}
} -match regexp -result {variant.spec:\d+: unknown key 'colour'}

test spec-2.6 {a duplicated key fails and names both lines} -body {
    failure {read_variant nokey "gain 9"}
} -match regexp -result {variant.spec:\d+: gain: given again \(first on line 8\)}

test spec-2.7 {a garbled value fails} -body {
    failure {read_variant tcds "tcds 4u2"}
} -match regexp -result {variant.spec:6: tcds: not a number}

test spec-2.8 {a ratio with a suffix fails} -body {
    failure {read_variant gain "gain 8k"}
} -match regexp -result {variant.spec:8: gain: '8k' is a ratio}

test spec-2.9 {a key with no value fails} -body {
    failure {read_variant vdd "vdd"}
} -match regexp -result {variant.spec:3: vdd: expected one value, found ''}

test spec-2.10 {a control character fails as garbled} -body {
    failure {read_variant vdd "vdd 3.3\x01"}
} -match regexp -result {variant.spec:3: garbled line}

test spec-2.11 {a missing file fails} -body {
    failure {::mulcas::spec::read [file join $cases no_such.spec]}
} -match regexp -result {cannot read the specification}

test spec-3.1 {the first key names the block} -body {
    dict get [::mulcas::spec::read [file join $cases column_amp.spec]] block
} -result column_amp

test spec-3.2 {a file whose first key is not block fails with the file and line} -body {
    failure {read_variant block -}
} -match regexp -result {variant.spec:2: the first key must be 'block' \(one of buffer_shaper, column_amp\), found 'vdd'}

test spec-3.3 {an unknown block fails with the file and line} -body {
    failure {read_variant block "block pixel_adc"}
} -match regexp -result {variant.spec:2: block: unknown block 'pixel_adc' \(known: buffer_shaper, column_amp\)}

test spec-3.4 {a block key given again fails and names both lines} -body {
    failure {read_variant nokey "block column_amp"}
} -match regexp -result {variant.spec:\d+: block: given again \(first on line 2\)}

test spec-3.5 {a block key with two values fails} -body {
    failure {read_variant block "block column_amp buffer_shaper"}
} -match regexp -result {variant.spec:2: block: expected one value, found 'column_amp buffer_shaper'}

test spec-3.6 {a file of comments only fails naming its last line} -body {
    failure {::mulcas::spec::read [scratch comments.spec "# nothing here\n\n# nor here\n"]}
} -match regexp -result {comments.spec:4: no 'block' key before the end of the file}

test spec-3.7 {the block key after another key fails} -body {
    failure {::mulcas::spec::read [scratch moved.spec "# moved\nvdd 3.3\nblock column_amp\n"]}
} -match regexp -result {moved.spec:2: the first key must be 'block'}

test spec-3.8 {the key table of an unknown block fails} -body {
    failure {::mulcas::spec::table pixel_adc}
} -match regexp -result {unknown block 'pixel_adc'}

# Just inside and just past each bound of every key of a block, numbered FAMILY.N
proc bound_cases {block base family label} {
    set number 0
    foreach row [::mulcas::spec::table $block] {
        lassign $row key unit rule low high about
        set suffix [expr {$rule eq "needed" ? "u" : ""}]
        set scale [expr {$rule eq "needed" ? 1e6 : 1.0}]
        set below [expr {$low == 0 ? "-1f" : "[format %.6g [expr {$low * 0.999 * $scale}]]$suffix"}]
        foreach {text outcome} [list [format %.6g [expr {$low * $scale}]]$suffix pass $below fail \
                [format %.6g [expr {$high * $scale}]]$suffix pass [format %.6g [expr {$high * 1.001 * $scale}]]$suffix fail] {
            incr number
            test spec-$family.$number "$label$key $text ($outcome)" -body {
                set message [failure {read_variant $key "$key $text" $base}]
                if {$outcome eq "pass"} {
                    set message
                } else {
                    expr {[string first "$key: $text is out of range" $message] >= 0}
                }
            } -result [expr {$outcome eq "pass" ? "no error" : 1}]
        }
    }
}

bound_cases column_amp column_amp.spec 3 ""

test spec-4.1 {reading never changes the file} -body {
    set path [file join $cases column_amp.spec]
    set before [file mtime $path]
    set channel [open $path rb]
    set text [read $channel]
    close $channel
    ::mulcas::spec::read $path
    set channel [open $path rb]
    set after [read $channel]
    close $channel
    list [string equal $text $after] [expr {[file mtime $path] == $before}]
} -result {1 1}

# Buffer-shaper specification
test spec-5.1 {the buffer-shaper file reads with every key} -body {
    set spec [::mulcas::spec::read [file join $cases buffer_shaper.spec]]
    list [dict get $spec block] [expr {[dict get $spec c_lp] == 1e-12}] [expr {[dict get $spec f_lp] == 1.6e6}] \
        [expr {[dict get $spec r_reset] == 1e9}] [dict get $spec text f_lp]
} -result {buffer_shaper 1 1 1 1.6meg}

test spec-5.2 {a buffer-shaper key of the column amplifier fails} -body {
    failure {read_variant cload "cload 1p" buffer_shaper.spec}
} -match regexp -result {variant.spec:\d+: unknown key 'cload'}

test spec-5.3 {a missing buffer-shaper key fails with its name} -body {
    failure {read_variant r_reset - buffer_shaper.spec}
} -match regexp -result {missing key 'r_reset'}

test spec-5.4 {a repeated buffer-shaper key fails and names both lines} -body {
    failure {read_variant nokey "c_hp 300f" buffer_shaper.spec}
} -match regexp -result {variant.spec:\d+: c_hp: given again \(first on line \d+\)}

test spec-5.5 {c_lp 1 fails for want of a suffix} -body {
    failure {read_variant c_lp "c_lp 1" buffer_shaper.spec}
} -match regexp -result {variant.spec:\d+: c_lp: '1' has no unit suffix}

test spec-5.6 {a garbled buffer-shaper value fails} -body {
    failure {read_variant f_hp "f_hp 160kHz" buffer_shaper.spec}
} -match regexp -result {variant.spec:\d+: f_hp: not a number}

test spec-5.7 {a buffer-shaper file without its block key fails with file and line} -body {
    failure {read_variant block - buffer_shaper.spec}
} -match regexp -result {variant.spec:\d+: the first key must be 'block'}

test spec-5.8 {a buffer-shaper file naming an unknown block fails with file and line} -body {
    failure {read_variant block "block buffer_shapers" buffer_shaper.spec}
} -match regexp -result {variant.spec:2: block: unknown block 'buffer_shapers'}

bound_cases buffer_shaper buffer_shaper.spec 6 "buffer-shaper "

cleanupTests
