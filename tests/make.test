# Full run of a second specification

source [file join [file dirname [file normalize [info script]]] common.tcl]
package require sha256

set second [file join tests cases column_amp_2pf.spec]

test make-1.1 {make SPEC= sizes and draws another specification into its own build folder, and leaves both files as they were} -body {
    set paths [list [file join $top specs column_amp.spec] [file join $top $second]]
    set before [lmap path $paths {::sha2::sha256 -hex -file $path}]
    ::mulcas::cli::borrow_fits $second
    puts "make: sizing and drawing $second, with the device fits of build/column_amp"
    exec make -C $top SPEC=$second layout netlist 2>@1
    set after [lmap path $paths {::sha2::sha256 -hex -file $path}]
    set sizes [::mulcas::cli::load [file join $top build column_amp_2pf sizes.tcl] "size $second"]
    list [string equal $before $after] [dict get $sizes specification] [dict get $sizes cl units] \
         [file exists [file join $top build column_amp_2pf column_amp.gds]] \
         [file exists [file join $top build column_amp_2pf column_amp_2pf.spice]]
} -result [list 1 $second 2 1 1]

test make-1.2 {the drawn 2 pF layout passes DRC and LVS against its own schematic} -body {
    set folder [drawn_folder make_2pf]
    file copy [file join $top build column_amp_2pf column_amp.gds] [file join $folder build column_amp.gds]
    file copy [file join $top build column_amp_2pf column_amp_2pf.spice] [file join $folder cells column_amp.spice]
    cd $folder
    catch {exec signoff run signoff/variant.toml --only drc,lvs 2>@1} output
    cd $top
    puts $output
    lindex [split [string trim $output] \n] end
} -match glob -result {SIGNOFF PARTIAL variant (not signed off): 2 passed;*}

test make-1.3 {the drawn 2 pF layout passes the guard-ring rule through make check-guard} -body {
    set status [catch {exec make -s -C $top SPEC=$second check-guard 2>@1} output]
    puts $output
    list $status [lindex [split [string trim $output] \n] end]
} -result {0 {guard ring: PASS}}


# Sign-off configuration on another build
test make-2.1 {mulcas netlist leaves the 2 pF build its settings for signoff, and copies of the benches beside its own parameters} -body {
    set build [file join $top build column_amp_2pf]
    set channel [open [file join $build signoff.toml] r]
    set settings [read $channel]
    close $channel
    puts "make: [file join $build signoff.toml]:\n$settings"
    set same {}
    foreach {copy original} [list benches/column_amp.param column_amp_2pf.param \
            benches/gain.spice ../../benches/gain.spice benches/noise.spice ../../benches/noise.spice] {
        lappend same [string equal [::sha2::sha256 -hex -file [file join $build $copy]] \
            [::sha2::sha256 -hex -file [file join $build $original]]]
    }
    list [regexp -line {^spec = "tests/cases/column_amp_2pf.spec"$} $settings] \
         [regexp -line {^schematic = "build/column_amp_2pf/column_amp_2pf.spice"$} $settings] $same
} -result {1 1 {1 1 1}}

test make-2.2 {signoff/column_amp.toml with -D build=column_amp_2pf judges the 2 pF layout against its own schematic} -body {
    set folder [file join $run_root signoff_2pf]
    catch {exec signoff run signoff/column_amp.toml -D build=column_amp_2pf --only drc,lvs --out $folder 2>@1} output
    puts $output
    set report [::mulcas::results::report [file join $folder report.json]]
    list [lindex [split [string trim $output] \n] end] [lsort [dict keys [dict get $report inputs]]]
} -match glob -result {{SIGNOFF PARTIAL column_amp_2pf (not signed off): 2 passed;*} {build/column_amp_2pf/column_amp.gds build/column_amp_2pf/column_amp_2pf.spice}}

test make-2.3 {a build that does not exist stops the sign-off with its missing settings} -body {
    catch {exec signoff run signoff/column_amp.toml -D build=column_amp_none --only drc,lvs \
        --out [file join $run_root signoff_none] 2>@1} output options
    puts $output
    list [lrange [dict get $options -errorcode] 0 0] [lindex [dict get $options -errorcode] 2] \
         [lsearch -inline [split $output \n] {SIGNOFF *}]
} -match glob -result {CHILDSTATUS 2 {SIGNOFF ERROR: build/column_amp_none/signoff.toml: *No such file*}}

test make-2.4 {make signs the default build off with the configuration alone, and another with -D build} -body {
    set commands {}
    foreach {spec measured} [list specs/column_amp.spec build/column_amp/measure.txt $second build/column_amp_2pf/measure.txt] {
        catch {exec make -n -C $top SPEC=$spec -W $measured signoff 2>@1} output
        lappend commands [lsearch -all -inline [split $output \n] {signoff run *}]
    }
    puts "make: [join $commands { / }]"
    set commands
} -result {{{signoff run signoff/column_amp.toml}} {{signoff run signoff/column_amp.toml -D build=column_amp_2pf}}}

# Steps that a change redoes
proc redone {changed target} {
    global top
    set output [exec make -n -C $top -W $changed $target 2>@1]
    set steps {}
    foreach {pattern step} {{mulcas characterise} characterise {mulcas size} size {mulcas netlist} netlist
            {mulcas measure} measure {layout/column_amp.tcl} layout {layout/lef.tcl} lef {mulcas views} views} {
        if {[string first $pattern $output] >= 0} {
            lappend steps $step
        }
    }
    puts "make: after a change to $changed, make $target redoes: [expr {[llength $steps] ? [join $steps {, }] : "nothing"}]"
    return $steps
}

test make-3.1 {a change to the datasheet code redraws nothing and only writes the views again} -body {
    list [redone lib/mulcas/datasheet.tcl build] [redone lib/mulcas/datasheet.tcl views]
} -result {{} views}

test make-3.2 {a change to the drawing helpers draws again without sizing} -body {
    redone lib/mulcas/draw.tcl build
} -result {layout lef}

test make-3.5 {a change to the buffer-shaper's generator draws it again and writes its LEF without sizing} -body {
    set output [exec make -n -C $top SPEC=specs/buffer_shaper.spec -W layout/buffer_shaper.tcl size netlist layout lef 2>@1]
    list [string match "*layout/buffer_shaper.tcl*" $output] [string match "*layout/lef.tcl*" $output] \
        [string match "*mulcas size*" $output] [string match "*mulcas netlist*" $output]
} -result {1 1 0 0}

test make-3.3 {a change to the sizing sizes, netlists, measures and draws again} -body {
    redone lib/mulcas/column_amp/size.tcl build
} -result {size netlist measure layout lef}

test make-3.4 {a change to a bench writes the decks and measures again without sizing or drawing} -body {
    redone benches/gain.spice build
} -result {netlist measure}

test make-4.1 {plain make builds every specification in specs/} -body {
    set output [exec make -n -C $top all 2>@1]
    set found {}
    set specs [lsort [glob -directory [file join $top specs] *.spec]]
    foreach spec $specs {
        lappend found [expr {[string first "make: specs/[file tail $spec]" $output] >= 0}]
    }
    puts "make: plain make builds [llength $specs] specifications"
    list [expr {[llength $specs] >= 2}] [lsort -unique $found]
} -result {1 1}

test make-4.2 {a specification that names no block make knows stops make with its name} -body {
    set path [scratch stray.spec "# stray\nblock pixel_adc\nvdd 3.3\n"]
    catch {exec make -n -C $top SPEC=$path size 2>@1} output
    set output
} -match glob -result {*stray.spec names no block that make knows*}

test make-4.3 {make SPEC= of the buffer-shaper sizes it, writes its netlists, draws it, measures and signs it off with its own configuration} -body {
    set output [exec make -n -C $top SPEC=specs/buffer_shaper.spec -W lib/mulcas/buffer_shaper/size.tcl one 2>@1]
    set out {}
    foreach step {"bin/mulcas size specs/buffer_shaper.spec --limits signoff/buffer_shaper.limits.toml"
            "bin/mulcas netlist specs/buffer_shaper.spec --limits signoff/buffer_shaper.limits.toml"
            "MULCAS_BUILD=build/buffer_shaper magic * layout/buffer_shaper.tcl"
            "MULCAS_CELL=buffer_shaper MULCAS_BUILD=build/buffer_shaper magic * layout/lef.tcl"
            "bin/mulcas measure specs/buffer_shaper.spec --limits signoff/buffer_shaper.limits.toml"
            "signoff run signoff/buffer_shaper.toml\n"} {
        lappend out [string match "*[subst -nocommands -novariables $step]*" $output]
    }
    lappend out [string match "*column_amp*" $output]
} -result {1 1 1 1 1 1 0}

test make-4.4 {another buffer-shaper build writes its own netlists and is signed off with -D build} -body {
    set path [file join $run_root shaper_copy.spec]
    file copy -force specs/buffer_shaper.spec $path
    set output [exec make -n -C $top SPEC=$path one 2>@1]
    list [string match "*bin/mulcas netlist $path*" $output] \
        [string match "*signoff run signoff/buffer_shaper.toml -D build=shaper_copy*" $output]
} -result {1 1}

cleanupTests
