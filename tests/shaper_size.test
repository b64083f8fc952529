# Buffer-shaper sizing tests

source [file join [file dirname [file normalize [info script]]] common.tcl]

set default [file join build buffer_shaper]

# Sizes of the default build that make leaves
proc built_sizes {} {
    global default
    return [::mulcas::cli::load [file join $default sizes.tcl] "size specs/buffer_shaper.spec"]
}

# A variant of the buffer-shaper specification, sized with the default build's tables
proc size_variant {name key replacement} {
    global run_root
    set path [file join $run_root $name.spec]
    set channel [open $path w]
    puts -nonewline $channel [variant $key $replacement buffer_shaper.spec]
    close $channel
    set ::mulcas::buffer_shaper::size::quiet 1
    set outcome [catch {
        ::mulcas::cli::borrow_fits $path
        ::mulcas::buffer_shaper::cli::size $path [dict create limits "" check 0]
        ::mulcas::cli::load [file join build $name sizes.tcl] "size $path"
    } result]
    set ::mulcas::buffer_shaper::size::quiet 0
    file delete -force [file join build $name]
    puts "shaper: $key $replacement: [expr {$outcome ? "stopped: [lindex [split $result \n] 0]" : "sized"}]"
    if {$outcome} {
        return -code error $result
    }
    return $result
}

# Default design
test shaper-1.1 {the default sizes hold every row at the typical point and the current row at every point} -body {
    set sizes [built_sizes]
    set predicted [dict get $sizes predicted]
    set holds [list [expr {[dict get $predicted f_hp_hz] >= 128e3 && [dict get $predicted f_hp_hz] <= 192e3}] \
        [expr {[dict get $predicted f_lp_hz] >= 1280e3 && [dict get $predicted f_lp_hz] <= 1920e3}] \
        [expr {[dict get $predicted current_a] <= 2e-6}]]
    set points 0
    dict for {point figures} [dict get $sizes points] {
        if {[dict get $figures current_ua] <= 2.0 && [dict get $figures current_drifted_ua] <= 2.0} {
            incr points
        }
    }
    puts "shaper: f_hp [format %.4g [dict get $predicted f_hp_hz]] Hz, f_lp [format %.4g [dict get $predicted f_lp_hz]] Hz, [format %.4g [expr {[dict get $predicted current_a] * 1e6}]] uA"
    lappend holds $points
} -result {1 1 1 9}

test shaper-1.2 {the sizes name every device, K, N, both resistors, the currents and every prediction} -body {
    set sizes [built_sizes]
    set missing {}
    foreach device {MSF MK1 MLP MK2 MR MD CHP CLP RHP RREF} {
        if {![dict exists $sizes devices $device]} {
            lappend missing $device
        }
    }
    foreach key {n k reference_ohms rhp_ohms branch_a i_ref_a mirror} {
        if {![dict exists $sizes $key]} {
            lappend missing $key
        }
    }
    foreach key {f_hp_hz f_lp_hz f_par_hz c_in_f a_sf r_r_ohm i_ref_a current_a conversion_v_e} {
        if {![dict exists $sizes predicted $key]} {
            lappend missing $key
        }
    }
    foreach term {sf hp lp r r_approx total without_hp} {
        if {![dict exists $sizes predicted enc_e $term]} {
            lappend missing enc/$term
        }
    }
    set missing
} -result {}

test shaper-1.3 {the built sizes equal the committed ones} -body {
    set status [catch {exec tclsh bin/mulcas size specs/buffer_shaper.spec --check 2>@1} output]
    puts $output
    set status
} -result 0

test shaper-1.4 {the budget holds at the hottest point by less than one step of the branch current} -body {
    set sizes [built_sizes]
    set branch [dict get $sizes branch_a]
    set hottest [dict get $sizes hottest]
    set drifted [dict get $sizes points $hottest current_drifted_ua]
    set simulated [dict get $sizes points $hottest current_ua]
    set largest [expr {max($drifted, $simulated)}]
    set past [expr {$largest * ($branch + 1e-9) / $branch}]
    puts "shaper: at $hottest [format %.4f $largest] uA, and [format %.4f $past] uA one nA of branch current later"
    list [expr {$largest <= 2.0}] [expr {$past > 2.0}] [string match *_85 $hottest]
} -result {1 1 1}

# Limits of the specification, before any simulation
test shaper-2.1 {f_hp just under the high-pass row stops naming the row} -body {
    size_variant shaper_fhp_low f_hp "f_hp 127k"
} -returnCodes error -match glob -result {row highpass: f_hp 127k lies outside*f_hp 160k would hold it}

test shaper-2.2 {f_hp just inside the high-pass row sizes} -body {
    set predicted [dict get [size_variant shaper_fhp_inside f_hp "f_hp 129k"] predicted f_hp_hz]
    expr {$predicted >= 128e3 && $predicted <= 130e3}
} -result 1

test shaper-2.3 {f_hp just over the high-pass row stops naming the row} -body {
    size_variant shaper_fhp_high f_hp "f_hp 193k"
} -returnCodes error -match glob -result {row highpass: f_hp 193k lies outside*}

test shaper-2.4 {f_lp just under the low-pass row stops naming the row} -body {
    size_variant shaper_flp_low f_lp "f_lp 1.27meg"
} -returnCodes error -match glob -result {row lowpass: f_lp 1.27meg lies outside*}

test shaper-2.5 {f_lp just inside the low-pass row sizes} -body {
    set predicted [dict get [size_variant shaper_flp_inside f_lp "f_lp 1.3meg"] predicted f_lp_hz]
    expr {$predicted >= 1280e3 && $predicted <= 1320e3}
} -result 1

test shaper-2.6 {f_lp 20meg stops with the row and its cause} -body {
    size_variant shaper_flp_20meg f_lp "f_lp 20meg"
} -returnCodes error -match glob -result {row lowpass: f_lp 20meg lies outside the row's 1.28 MHz to 1.92 MHz*so no design from it can hold the row*}

test shaper-2.7 {a budget just over the current row stops naming the row} -body {
    size_variant shaper_budget_high current_budget "current_budget 2.01u"
} -returnCodes error -match glob -result {row current: current_budget 2.01u is over the row's maximum of 2 uA*}

test shaper-2.8 {a budget just inside the current row sizes a smaller branch} -body {
    set sizes [size_variant shaper_budget_inside current_budget "current_budget 1.9u"]
    expr {[dict get $sizes branch_a] < [dict get [built_sizes] branch_a]}
} -result 1

# Conductance of the low-pass follower
test shaper-3.1 {c_lp 3p stops naming the conductance needed and the largest reachable} -body {
    size_variant shaper_clp_3p c_lp "c_lp 3p"
} -returnCodes error -match regexp \
    -result {row lowpass: c_lp 3p at f_lp 1.6meg needs 3\d.\d+ uS of output conductance at \d+ nA a branch, and the low-pass follower reaches at most 1\d.\d+ uS \(W 50 um, L 0.5 um\); c_lp [0-9.]+p would hold it}

test shaper-3.2 {the c_lp that the stop names sizes, and 3% more stops} -body {
    catch {size_variant shaper_clp_3p c_lp "c_lp 3p"} message
    regexp {c_lp ([0-9.]+)p would hold it} $message -> named
    set inside [catch {size_variant shaper_clp_named c_lp "c_lp ${named}p"}]
    set past [catch {size_variant shaper_clp_past c_lp "c_lp [format %.3g [expr {$named * 1.03}]]p"} stop]
    list $inside $past [string match {row lowpass: *reaches at most*} $stop]
} -result {0 1 1}

test shaper-3.3 {a c_lp too small for the narrowest and longest follower stops naming one that holds} -body {
    catch {size_variant shaper_clp_small c_lp "c_lp 50f"} message
    regexp {c_lp ([0-9.]+)p would hold it} $message -> named
    list [string match {row lowpass: f_lp 1.6meg on c_lp 50f needs * less than the low-pass follower gives at its narrowest and longest*} $message] \
        [catch {size_variant shaper_clp_least c_lp "c_lp ${named}p"}]
} -result {1 0}

# Choices of width, units and hottest point
test shaper-4.1 {the buffer width keeps to the kit's least width and the widest table} -body {
    lmap optimum {0.236 0.4149 0.4199 0.4251 0.43 49.9 60} {::mulcas::buffer_shaper::size::buffer_choice $optimum}
} -result {0.42 0.42 0.42 0.425 0.43 49.9 50}

test shaper-4.2 {the hottest point is the largest of simulated and drifted, in either order, ties to the first} -body {
    set one {tt_85 {simulated 1.19 hand 1.38} ss_85 {simulated 1.20 hand 1.37}}
    set other {ss_85 {simulated 1.20 hand 1.37} tt_85 {simulated 1.19 hand 1.38}}
    set tie {ff_85 {simulated 1.3 hand 1.2} tt_85 {simulated 1.2 hand 1.3}}
    list [::mulcas::buffer_shaper::size::hottest $one] [::mulcas::buffer_shaper::size::hottest $other] \
        [::mulcas::buffer_shaper::size::hottest $tie] [failure {::mulcas::buffer_shaper::size::hottest {}}]
} -result {tt_85 tt_85 ff_85 {no points to compare}}

test shaper-4.3 {a resistance just under one longest unit takes one unit, just over it two} -body {
    set context [::mulcas::kit::context tt nom]
    set longest [dict get [::mulcas::kit::xhigh_resistor $context 0.35 150 27.0] total]
    set one [::mulcas::buffer_shaper::size::units $context [expr {$longest * 0.999}] 27.0]
    set two [::mulcas::buffer_shaper::size::units $context [expr {$longest * 1.001}] 27.0]
    list [dict get $one count] [expr {[dict get $one length] < 150}] [dict get $two count] \
        [near [dict get $two total] [expr {$longest * 1.001}] 1e-4]
} -result {1 1 2 1}

test shaper-4.4 {a resistance beyond the unit bound or under one least unit fails} -body {
    set context [::mulcas::kit::context tt nom]
    list [failure {::mulcas::buffer_shaper::size::units $context 1e12 27.0}] \
        [failure {::mulcas::buffer_shaper::size::units $context 100.0 27.0}]
} -match glob -result {{*more than 64} {*less than one unit of the least length 0.5* um}}

test shaper-4.5 {a capacitance just under the largest MIM takes one, just over it two} -body {
    set context [::mulcas::kit::context tt nom]
    set largest [::mulcas::kit::mim $context 30.0 30.0]
    set one [::mulcas::buffer_shaper::size::mim $context [expr {$largest * 0.999}]]
    set two [::mulcas::buffer_shaper::size::mim $context [expr {$largest * 1.001}]]
    list [dict get $one count] [dict get $two count] [near [dict get $two total] [expr {$largest * 1.001}] 1e-3] \
        [failure {::mulcas::buffer_shaper::size::mim $context 1e-16}]
} -match glob -result {1 2 1 {*less than a MIM of the least side 2.0 um}}

test shaper-4.6 {the resistor string's capacitance seen from its far end against hand values} -body {
    # One unit: half its capacitance at the far end. Two: C/2 + C/4. Many: a third of the string's
    list [near [::mulcas::buffer_shaper::size::ladder 1 4e-15] 2e-15 1e-9] \
        [near [::mulcas::buffer_shaper::size::ladder 2 4e-15] 3e-15 1e-9] \
        [near [::mulcas::buffer_shaper::size::ladder 200 1e-15] [expr {200e-15 / 3.0}] 0.01]
} -result {1 1 1}

test shaper-4.7 {the follower's noise factor is n/2 in weak inversion and nears 2n/3 in strong} -body {
    set thermal [::mulcas::device::thermal_voltage 27.0]
    # gm n UT / I = 1 in weak inversion, with gmb/gm = 0.2 so n = 1.2
    set weak [dict create gm [expr {1e-6 / (1.2 * $thermal)}] gmb [expr {0.2e-6 / (1.2 * $thermal)}]]
    set strong [dict create gm [expr {0.01 * 1e-6 / (1.2 * $thermal)}] gmb [expr {0.002 * 1e-6 / (1.2 * $thermal)}]]
    list [near [::mulcas::buffer_shaper::size::gamma $weak 1e-6 27.0] 0.6 1e-6] \
        [near [::mulcas::buffer_shaper::size::gamma $strong 1e-6 27.0] 0.8 0.001]
} -result {1 1}

test shaper-4.8 {the current row's worst miss is named whichever point comes first} -body {
    set points {{point tt_27 temp 27} {point tt_85 temp 85}}
    set predictions [dict create f_hp 160e3 f_lp 1.6e6 current 1.4e-6]
    set rows [::mulcas::corners::rows signoff/buffer_shaper.limits.toml]
    set own [::mulcas::corners::rows signoff/buffer_shaper.rows.toml]
    set found {}
    foreach factors [list {tt_27 {simulated 1.0 hand 1.0} tt_85 {simulated 1.45 hand 1.50}} \
                          {tt_85 {simulated 1.45 hand 1.50} tt_27 {simulated 1.0 hand 1.0}}] {
        set setup [dict create points $points typical tt_27]
        set ::mulcas::buffer_shaper::size::quiet 1
        set misses [::mulcas::buffer_shaper::size::check $setup $predictions [dict create factors $factors] 0.7e-6 \
            signoff/buffer_shaper.limits.toml $rows signoff/buffer_shaper.rows.toml $own]
        set ::mulcas::buffer_shaper::size::quiet 0
        lappend found [lindex $misses 0]
    }
    set found
} -result {{row current_corners: predicted 2.1 uA (hand) at tt_85 is over its maximum of 2 uA (2 of 4 figures outside)} {row current_corners: predicted 2.1 uA (hand) at tt_85 is over its maximum of 2 uA (2 of 4 figures outside)}}

test shaper-4.9 {a current just under its rows holds and one just over misses both} -body {
    set points {{point tt_27 temp 27}}
    set rows [::mulcas::corners::rows signoff/buffer_shaper.limits.toml]
    set own [::mulcas::corners::rows signoff/buffer_shaper.rows.toml]
    set setup [dict create points $points typical tt_27]
    set found {}
    foreach current {1.999e-6 2.001e-6} {
        set predictions [dict create f_hp 160e3 f_lp 1.6e6 current $current]
        set ::mulcas::buffer_shaper::size::quiet 1
        lappend found [llength [::mulcas::buffer_shaper::size::check $setup $predictions \
            [dict create factors {tt_27 {simulated 1.0 hand 1.0}}] [expr {$current / 2.0}] \
            signoff/buffer_shaper.limits.toml $rows signoff/buffer_shaper.rows.toml $own]]
        set ::mulcas::buffer_shaper::size::quiet 0
    }
    set found
} -result {0 2}

test shaper-4.10 {the filter corners just inside and just past each edge of their rows} -body {
    set points {{point tt_27 temp 27}}
    set rows [::mulcas::corners::rows signoff/buffer_shaper.limits.toml]
    set own [::mulcas::corners::rows signoff/buffer_shaper.rows.toml]
    set setup [dict create points $points typical tt_27]
    set found {}
    foreach {f_hp f_lp} {128.01e3 1.6e6 127.99e3 1.6e6 191.99e3 1.6e6 192.01e3 1.6e6
                         160e3 1280.1e3 160e3 1279.9e3 160e3 1919.9e3 160e3 1920.1e3} {
        set predictions [dict create f_hp $f_hp f_lp $f_lp current 1.4e-6]
        set ::mulcas::buffer_shaper::size::quiet 1
        set misses [::mulcas::buffer_shaper::size::check $setup $predictions \
            [dict create factors {tt_27 {simulated 1.0 hand 1.0}}] 0.7e-6 \
            signoff/buffer_shaper.limits.toml $rows signoff/buffer_shaper.rows.toml $own]
        set ::mulcas::buffer_shaper::size::quiet 0
        lappend found [lmap miss $misses {lindex $miss 1}]
    }
    set found
} -result {{} highpass: {} highpass: {} lowpass: {} lowpass:}

# Sink mirror and NB filter
test shaper-6.1 {the sink mirror takes the count of NB diodes that comes nearest, in either order, never above} -body {
    set ::mulcas::buffer_shaper::size::quiet 1
    set out {}
    # At 25.3 one, two and three diodes tie at 25 and the fewest win; at 25.47 three (76/3) lie
    # nearer than four (101/4); at 24.76 four (99/4) lie nearer than three (74/3)
    foreach target {25.3 25.47 24.76} {
        set mirror [::mulcas::buffer_shaper::size::sink_mirror [expr {$target * 28e-9}] 28e-9 1.0]
        lappend out [dict get $mirror copies] [dict get $mirror diodes] [expr {[dict get $mirror branch] <= $target * 28e-9}]
    }
    set ::mulcas::buffer_shaper::size::quiet 0
    set out
} -result {25 1 1 76 3 1 99 4 1}

test shaper-6.2 {a sink current just under the largest mirror sizes and one just past it stops} -body {
    set ::mulcas::buffer_shaper::size::quiet 1
    set copies [::mulcas::buffer_shaper::size::rule nb_copies_max]
    set inside [::mulcas::buffer_shaper::size::sink_mirror [expr {($copies + 0.99) * 1e-9}] 1e-9 1.0]
    set past [failure {::mulcas::buffer_shaper::size::sink_mirror [expr {($copies + 1.0) * 1e-9}] 1e-9 1.0}]
    set ::mulcas::buffer_shaper::size::quiet 0
    list [dict get $inside copies] [dict get $inside diodes] $past
} -result {100 1 {I_ref of 1 nA needs 101 times itself in the NB diode, more than 100 pfet copies into 1 to 4 diodes give}}

test shaper-6.4 {a reset resistance whose I_ref no mirror can lift to the sinks stops naming r_reset, and the value it names sizes} -body {
    set stop [failure {size_variant shaper_r10g r_reset "r_reset 10g"}]
    regexp {r_reset ([0-9.]+g) would hold it} $stop -> fits
    set sizes [size_variant shaper_rfits r_reset "r_reset $fits"]
    list [string match "r_reset 10g: I_ref of * needs * times itself in the NB diode*" $stop] [expr {[dict get $sizes devices MP4 m] <= 100}]
} -result {1 1}

test shaper-6.3 {the NB filter's RC lies within a unit's step of its corner, by hand} -body {
    set sizes [built_sizes]
    set devices [dict get $sizes devices]
    set context [::mulcas::kit::context tt nom]
    set side [dict get $devices CF side]
    set unit [dict get [::mulcas::kit::xhigh_resistor $context 0.35 [dict get $devices RF l] 27.0 -1.3] total]
    set corner [expr {1.0 / (2.0 * acos(-1.0) * [dict get $devices RF units] * $unit * [::mulcas::kit::mim $context $side $side])}]
    puts "shaper: NB filter [format %.4g $corner] Hz by hand, [format %.4g [dict get $sizes nb_filter_hz]] Hz from the sizing"
    list [near $corner [dict get $sizes nb_filter_hz] 0.002] [expr {abs($corner / 16e3 - 1.0) < 1.0 / [dict get $devices RF units]}]
} -result {1 1}

# The command line
test shaper-5.1 {mulcas size on a buffer-shaper file without its block key fails with the file and line} -body {
    set path [scratch noblock.spec [variant block - buffer_shaper.spec]]
    catch {exec tclsh bin/mulcas size $path 2>@1} output
    set output
} -match regexp -result {noblock.spec:\d+: the first key must be 'block'}

test shaper-5.2 {mulcas size on a file naming an unknown block fails with the file and line} -body {
    set path [scratch unknown.spec [variant block "block buffer_shapers" buffer_shaper.spec]]
    catch {exec tclsh bin/mulcas size $path 2>@1} output
    set output
} -match regexp -result {unknown.spec:2: block: unknown block 'buffer_shapers'}

test shaper-5.3 {the sizing prints every step, the current at 85 C both ways and equation 6.11 beside the integral} -body {
    set started [clock milliseconds]
    set output [exec tclsh bin/mulcas size specs/buffer_shaper.spec 2>@1]
    puts "shaper: one sizing took [format %.1f [expr {([clock milliseconds] - $started) / 1000.0}]] s"
    set found {}
    foreach pattern {{step 3, branch current} {step 4, low-pass follower} {step 5, high-pass resistor}
            {step 6, buffer width} {step 7, tracking bias} {step 8, predictions} {C_in parts: sensor * route *fF}
            {at *_85 * as simulated} {at *_85 * with the resistor drift} {ENC without the reset} {equation 6.11 gives}
            {row current_corners at 9 points*hold}} {
        if {![string match "*$pattern*" $output]} {
            lappend found $pattern
        }
    }
    set found
} -result {}

cleanupTests
