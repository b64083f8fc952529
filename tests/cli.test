# Command-line tests

source [file join [file dirname [file normalize [info script]]] common.tcl]

test cli-1.1 {a saved result reads back} -body {
    set path [file join [temporaryDirectory] saved.tcl]
    ::mulcas::cli::save $path [dict create a 1 b {2 3}] "cli.test"
    ::mulcas::cli::load $path test
} -result {a 1 b {2 3}}

test cli-1.2 {a missing or garbled result fails} -body {
    set garbled [scratch garbled.tcl "# Written by hand\na b c\n"]
    list [failure {::mulcas::cli::load [file join $cases none.tcl] "size x"}] \
         [failure {::mulcas::cli::load $garbled "size x"}]
} -match glob -result {{*none.tcl is missing: run 'mulcas size x' first} {*is not a saved result}}

test cli-1.3 {unknown commands and missing arguments return 2} -body {
    list [::mulcas::cli::main {}] [::mulcas::cli::main {frobnicate specs/column_amp.spec}] \
         [::mulcas::cli::main {size}]
} -result {2 2 2}

test cli-1.4 {a bad specification stops the command with status 1} -body {
    set bad [scratch bad.spec [variant cload "cload 1"]]
    ::mulcas::cli::main [list size $bad]
} -result 1

test cli-1.5 {the build folder follows the specification's name, the limits default to the locked ones} -body {
    list [dict get [::mulcas::cli::paths column_amp tests/cases/column_amp_2pf.spec] build] \
         [dict get [::mulcas::cli::paths column_amp tests/cases/column_amp_2pf.spec] limits] \
         [dict get [::mulcas::cli::paths column_amp specs/column_amp.spec other.toml] limits]
} -result {build/column_amp_2pf signoff/column_amp.limits.toml other.toml}

test cli-1.6 {--limits without a file, or --update on another step, returns 2} -body {
    list [::mulcas::cli::main {size specs/column_amp.spec --limits}] \
         [::mulcas::cli::main {size specs/column_amp.spec --update}]
} -result {2 2}

test cli-1.8 {--check on another step, or with --update, returns 2} -body {
    list [::mulcas::cli::main {model specs/column_amp.spec --check}] \
         [::mulcas::cli::main {size specs/column_amp.spec --check --update}] \
         [::mulcas::cli::main {views specs/column_amp.spec --check --update}] \
         [::mulcas::cli::main {measure specs/column_amp.spec --update}]
} -result {2 2 2 2}

test cli-3.1 {the committed model, library and datasheet match the sign-off run} -body {
    set status [catch {exec [file join $top bin mulcas] views specs/column_amp.spec --check 2>@1} output]
    puts $output
    list $status [llength [lsearch -all [split $output \n] {*matches the sign-off run}]]
} -result {0 3}

test cli-1.7 {--limits names the file whose corners are read, and a garbled one stops} -body {
    list [::mulcas::cli::main [list characterise specs/column_amp.spec --limits [file join $cases limits_garbled_temp.toml]]] \
         [::mulcas::cli::main [list size specs/column_amp.spec --limits [file join $cases no_such.toml]]]
} -result {1 1}

test cli-2.1 {a specification the budget cannot size stops naming current_budget and the smallest budget} -body {
    # Take the device fits of the base build, since the follower and the corners are the same
    set spec [file join $cases column_amp_3us.spec]
    ::mulcas::cli::borrow_fits $spec
    set status [catch {exec [info nameofexecutable] [file join $top bin mulcas] size $spec 2>@1} output]
    puts [join [lrange [split $output \n] end-4 end] \n]
    list $status [regexp {mulcas size: row current: predicted 9\.\d+ uA at ff_rc_low_85 is over its maximum of 8 uA[^\n]*\ncurrent_budget 8u \(8e-06 A\) is below the [0-9.e-]+ A that the reset loop needs at ff_rc_low_85\.} $output] \
         [regexp {Settling caps RD at tau_max / \(CL \+ C_out\)} $output] \
         [regexp {smallest budget that sizes is the largest of these currents over all points: current_budget [0-9.]+u\. That is above the current row's 8 uA} $output] \
         [file exists [file join $top build column_amp_3us sizes.tcl]]
} -result {1 1 1 1 0}

test cli-2.2 {every round prints the noise terms, the settling estimate and the INL at all 15 points} -body {
    set rounds [regexp -all -line {^round \d+$} $output]
    set headers [regexp -all -line {^  point +I_uA +V_sf +gain +gmRS +RS_uV +M1_uV +RD_uV +all_uV +set_us +inl_% +cin_pF$} $output]
    set lines [regexp -all -line {^  (tt|ss_rc_high|ss_rc_low|ff_rc_high|ff_rc_low)_(m40|27|85)( +-?[0-9.]+){11}$} $output]
    list [expr {$rounds > 1}] [expr {$headers == $rounds}] [expr {$lines == 15 * $rounds}]
} -result {1 1 1}

test cli-2.3 {a design that misses a row exits 1 and leaves the build folder as it was} -body {
    set spec [file join $cases column_amp_gain6p6.spec]
    set folder [file join $top build column_amp_gain6p6]
    ::mulcas::cli::borrow_fits $spec
    set before [lsort [glob -tails -directory $folder *]]
    set status [catch {exec [info nameofexecutable] [file join $top bin mulcas] size $spec 2>@1} output]
    puts [join [lrange [split $output \n] end-3 end] \n]
    list $status [regexp {mulcas size: row gain: predicted [0-9.]+ V/V at ss_rc_low_85 is under its minimum of 6\.5 V/V} $output] \
         [expr {[lsort [glob -tails -directory $folder *]] eq $before}]
} -result {1 1 1}

test cli-2.4 {a specification that conflicts with the limits stops before characterise simulates} -body {
    set spec [file join $cases column_amp_gain6.spec]
    file delete -force [file join $top build column_amp_gain6]
    set status [catch {exec [info nameofexecutable] [file join $top bin mulcas] characterise $spec 2>@1} output]
    regsub {\n?child process exited abnormally$} $output "" output
    puts $output
    list $status $output [file exists [file join $top build column_amp_gain6]]
} -match glob -result {1 {mulcas characterise: gain 6 is outside the gain row of * (6.5 to 9.5 V/V)} 0}

test cli-2.5 {a build borrows the default device fits only when the supply and the follower agree} -body {
    set same [::mulcas::cli::borrow_fits [file join $cases column_amp_gain6p6.spec]]
    set other [scratch column_amp_wide_follower.spec [variant sf_width "sf_width 2.0u"]]
    list $same [expr {[file mtime $same] >= [file mtime [file join $cases column_amp_gain6p6.spec]]}] \
         [failure {::mulcas::cli::borrow_fits $other}]
} -match glob -result {build/column_amp_gain6p6/device.tcl 1 {*column_amp_wide_follower.spec differs from specs/column_amp.spec in sf_width, so the device fits cannot be shared}}

test cli-4.1 {every step dispatches on the specification's block, and an unknown block stops with the file and line} -body {
    set unknown [scratch unknown.spec [variant block "block pixel_adc"]]
    set missing [scratch missing.spec [variant block -]]
    list [::mulcas::cli::block_of specs/column_amp.spec] \
         [failure {::mulcas::cli::step size $unknown {limits "" update 0 check 0}}] \
         [failure {::mulcas::cli::step netlist $missing {limits "" update 0 check 0}}] \
         [::mulcas::cli::main [list size $unknown]]
} -match glob -result {column_amp {*unknown.spec:2: block: unknown block 'pixel_adc'*} {*missing.spec:2: the first key must be 'block'*} 1}

test cli-4.2 {a step the block lacks stops naming it} -body {
    failure {::mulcas::cli::step frobnicate specs/column_amp.spec {limits "" update 0 check 0}}
} -result {the column_amp block has no step 'frobnicate'}

test cli-4.4 {each command that the buffer-shaper lacks stops naming it, whatever helpers its steps hold} -body {
    lmap command {views model wiring} {
        failure {::mulcas::cli::step $command specs/buffer_shaper.spec {limits "" update 0 check 0}}
    }
} -result {{the buffer_shaper block has no step 'views'} {the buffer_shaper block has no step 'model'} {the buffer_shaper block has no step 'wiring'}}

test cli-4.3 {a sweep folder must hold specifications of one block} -body {
    set empty [file join $run_root empty_sweep]
    set mixed [file join $run_root mixed_sweep]
    file mkdir $empty $mixed
    file copy -force specs/column_amp.spec [file join $mixed a.spec]
    set channel [open [file join $mixed b.spec] w]
    puts -nonewline $channel [variant block "block pixel_adc"]
    close $channel
    list [::mulcas::cli::folder_block tests/cases/sweep] [failure {::mulcas::cli::folder_block $empty}] \
         [failure {::mulcas::cli::folder_block $mixed}]
} -match glob -result {column_amp {*empty_sweep holds no specification file} {*b.spec:2: block: unknown block 'pixel_adc'*}}

test cli-4.4 {a named limits file is kept, else the block's locked limits are taken} -body {
    list [::mulcas::cli::limits column_amp other.toml] [::mulcas::cli::limits column_amp] \
         [::mulcas::cli::limits buffer_shaper]
} -result {other.toml signoff/column_amp.limits.toml signoff/buffer_shaper.limits.toml}

test cli-5.1 {two saved dicts differ in the keys named, nested keys by their path, in both orders} -body {
    set first {a 1 m1 {width 229.52 length 1.0} rows 2}
    set second {a 1 m1 {width 229.5200001 length 1.0} rows 3 extra x}
    list [::mulcas::cli::differences $first $first] [::mulcas::cli::differences $first $second] \
         [::mulcas::cli::differences $second $first]
} -result {{} {extra m1/width rows} {extra m1/width rows}}

test cli-5.2 {a value that changes from a word to a dict is named whole} -body {
    ::mulcas::cli::differences {note {a b} n 1} {note {a c} n 1}
} -result {note/a}

test cli-5.3 {the size check fails on a changed, missing or garbled committed file, and passes on an equal one} -body {
    set folder [file join $run_root sizes_check]
    file mkdir $folder
    set built [file join $folder built.tcl]
    ::mulcas::cli::save $built {rd_units 23 m1 {width 229.52}} "cli.test"
    set paths [dict create sizes $built committed_sizes [file join $folder committed.tcl]]
    set outcomes [list [failure {::mulcas::cli::check_sizes $paths x.spec}]]
    ::mulcas::cli::save [dict get $paths committed_sizes] {rd_units 24 m1 {width 229.52}} "cli.test"
    lappend outcomes [failure {::mulcas::cli::check_sizes $paths x.spec}]
    set channel [open [dict get $paths committed_sizes] w]
    puts $channel "# Written by cli.test\nrd_units"
    close $channel
    lappend outcomes [failure {::mulcas::cli::check_sizes $paths x.spec}]
    ::mulcas::cli::save [dict get $paths committed_sizes] {rd_units 23 m1 {width 229.52}} "cli.test"
    lappend outcomes [failure {::mulcas::cli::check_sizes $paths x.spec}]
} -match glob -result {{*committed.tcl is missing: run make update} {1 size(s) differ from *committed.tcl*} {*committed.tcl is not a saved result} {no error}}

test cli-5.4 {the default build's sizes equal the committed ones} -body {
    set status [catch {exec [info nameofexecutable] [file join $top bin mulcas] size specs/column_amp.spec --check 2>@1} output]
    puts $output
    list $status [string match "*equals cells/column_amp.sizes.tcl in all * keys" $output]
} -result {0 1}

cleanupTests
