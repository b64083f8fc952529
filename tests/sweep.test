# Sizing sweep over specification files

source [file join [file dirname [file normalize [info script]]] common.tcl]

set sweep [file join $cases sweep]
set limits [file join $top signoff column_amp.limits.toml]
set row_limits [dict get [::mulcas::column_amp::size::targets $limits [::mulcas::corners::rows $limits]] row_limits]

# Outcome of each file: sizes, or the words that its stop must hold
set expected {
    column_amp_budget_3ua            {stop {current_budget 3u (3e-06 A) is below the}}
    column_amp_budget_5ua            sizes
    column_amp_gain_6p6              {stop {row gain: predicted} {row gain: the smallest target gain}}
    column_amp_gain_7                sizes
    column_amp_gain_9p4              {stop {RD units per row = 13} {the largest target gain whose RD units fit}}
    column_amp_load_0p5pf            {stop {row noise: predicted} {row noise: the smallest load}}
    column_amp_load_1p5pf_range_90mv {stop {row inl: predicted} {row inl: the largest input range}}
    column_amp_load_2pf              sizes
    column_amp_load_4pf              {stop {row current: predicted} {row input_capacitance: predicted} {is below the}}
    column_amp_load_4pf_8us          {stop {tcds 8u and n_tau 4.6 size for}}
    column_amp_range_120mv           {stop {row inl: predicted} {row inl: the largest input range}}
    column_amp_range_30mv            sizes
    column_amp_tcds_2us              {stop {row current: predicted} {INL cannot reach}}
    column_amp_tcds_8us              sizes
}

# Size every file at once, each with the device fits of the default build
proc size_all {names} {
    global top sweep
    set jobs {}
    foreach name $names {
        ::mulcas::cli::borrow_fits [file join $sweep $name.spec]
        lappend jobs $name
    }

    # Run them in parallel, as many as there are cores
    set limit [::mulcas::ngspice::cores]
    set running [dict create]
    set results [dict create]
    while {[llength $jobs] > 0 || [dict size $running] > 0} {
        while {[llength $jobs] > 0 && [dict size $running] < $limit} {
            set jobs [lassign $jobs name]
            set command [list [info nameofexecutable] [file join $top bin mulcas] size [file join tests cases sweep $name.spec]]
            set pipe [open "|$command 2>@1" r]
            dict set running $pipe $name
            dict set results $name ""
        }
        set pipe [lindex [dict keys $running] 0]
        set name [dict get $running $pipe]
        set output [read $pipe]
        set status [catch {close $pipe}]
        dict unset running $pipe
        dict set results $name [list $status $output]
        puts "  sized $name: [expr {$status ? "stopped" : "wrote sizes"}]"
    }
    return $results
}

set outcomes [size_all [dict keys $expected]]

test sweep-1.1 {the sweep covers loads, gains, CDS intervals, ranges and budgets, with both outcomes} -body {
    set loads {}
    set sized 0
    foreach name [dict keys $expected] {
        set spec [::mulcas::spec::read [file join $sweep $name.spec]]
        lappend loads [dict get $spec cload]
        if {[dict get $expected $name] eq "sizes"} {
            incr sized
        }
    }
    list [expr {[dict size $expected] >= 12}] [expr {$sized >= 3}] [expr {[dict size $expected] - $sized >= 3}] \
         [lindex [lsort -real $loads] 0] [lindex [lsort -real $loads] end] \
         [lsort [glob -tails -directory $sweep *.spec]] [lsort [lmap name [dict keys $expected] {format %s.spec $name}]]
} -result [list 1 1 1 5e-13 4e-12 [lsort [lmap name [dict keys $expected] {format %s.spec $name}]] [lsort [lmap name [dict keys $expected] {format %s.spec $name}]]]

foreach {name outcome} $expected {
    test sweep-2.$name "$name: [expr {$outcome eq "sizes" ? "sizes with every predicted row held at all 15 points" : "stops naming what it misses"}]" -body {
        lassign [dict get $outcomes $name] status output
        set sizes [file join $top build $name sizes.tcl]
        if {$outcome eq "sizes"} {
            set table [dict get [::mulcas::cli::load $sizes "size $name"] points]
            set misses [::mulcas::column_amp::size::misses $table $row_limits]
            puts "  $name: [dict size $table] points, [llength $misses] rows missed"
            list $status [dict size $table] [lmap miss $misses {::mulcas::column_amp::size::describe $miss}]
        } else {
            puts "  $name:\n    [join [lrange [split $output \n] end-5 end] "\n    "]"
            set found [lmap words [lrange $outcome 1 end] {expr {[string first $words $output] >= 0}}]
            list $status [file exists $sizes] {*}$found
        }
    } -result [expr {$outcome eq "sizes" ? [list 0 15 {}] : [list 1 0 {*}[lrepeat [expr {[llength $outcome] - 1}] 1]]}]
}

test sweep-3.1 {the worst figures of a row come out the same whichever point comes first} -body {
    set forward [dict create gain [dict create unit V/V points {tt_27 8.0 ss_85 7.6 ff_m40 8.4}] \
        noise [dict create unit uV points {tt_27 31.9 ss_85 37.6}]]
    set backward [dict create gain [dict create unit V/V points {ff_m40 8.4 ss_85 7.6 tt_27 8.0}] \
        noise [dict create unit uV points {ss_85 37.6 tt_27 31.9}]]
    list [::mulcas::column_amp::sweep::worst $forward gain both] [::mulcas::column_amp::sweep::worst $backward gain both] \
         [::mulcas::column_amp::sweep::worst $forward noise max] [::mulcas::column_amp::sweep::worst $backward noise max] \
         [failure {::mulcas::column_amp::sweep::worst $forward inl max}]
} -result {{7.6 to 8.4} {7.6 to 8.4} 37.6 37.6 {values.csv has no row inl}}

test sweep-3.2 {the table gives a stopped file its cause and a sized one its figures and checks} -body {
    set values [dict create]
    foreach {row figures} {gain {7.6 8.4} noise {37.6} current {4.17} settling {3.46} inl {1.80} input_capacitance {0.923}} {
        set points [dict create]
        set index 0
        foreach figure $figures {
            dict set points p[incr index] $figure
        }
        dict set values $row [dict create unit - points $points]
    }
    set outcomes [list [dict create name a outcome stopped cause "row noise: predicted 57 uV | more"] \
        [dict create name b outcome sized checks {drc pass lvs pass pex pass spec fail} values $values]]
    lrange [split [::mulcas::column_amp::sweep::table $outcomes] \n] 2 end
} -result {{| `a` | stopped: row noise: predicted 57 uV / more | | | | | | | | | | |} {| `b` | sized | 7.6 to 8.4 | 37.6 | 4.17 | 3.46 | 1.8 | 0.923 | pass | pass | pass | fail |}}

test sweep-3.3 {a folder without specification files fails} -body {
    failure {::mulcas::column_amp::sweep::run [makeDirectory empty_sweep] $limits [file join [temporaryDirectory] sweep.md]}
} -match glob -result {no specification files in *empty_sweep}

cleanupTests
