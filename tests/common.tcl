# Shared test set-up

package require tcltest
namespace import ::tcltest::*
configure -verbose {start pass error} {*}$argv
set top [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $top lib]
package require mulcas
cd $top
set cases [file join $top tests cases]

# Give each test file its own scratch and run folders, because the files run in parallel
set suite [file rootname [file tail $::argv0]]
set run_root [file join $top build runs $suite]
file delete -force [file join $top build tests $suite] $run_root
file mkdir [file join $top build tests $suite] $run_root
configure -tmpdir [file join $top build tests $suite]

# Write a text to a fresh file in the temporary folder
proc scratch {name text} {
    set path [makeFile {} $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# A base specification with one line changed, added or removed
proc variant {key replacement {base column_amp.spec}} {
    global cases
    set channel [open [file join $cases $base] r]
    set lines [split [read $channel] \n]
    close $channel
    set out {}
    set done 0
    foreach line $lines {
        if {[lindex [regexp -all -inline {\S+} $line] 0] eq $key && !$done} {
            if {$replacement ne "-"} {
                lappend out $replacement
            }
            set done 1
        } else {
            lappend out $line
        }
    }
    if {!$done} {
        lappend out $replacement
    }
    return [join $out \n]
}

# Error message of a script, or "no error"
proc failure {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

# Relative closeness of two numbers
proc near {a b tolerance} {
    return [expr {abs($a - $b) <= $tolerance * abs($b)}]
}

# Run a bench on a cell file at one corner and temperature, once per name
proc run_bench {name bench cell {process tt} {rc nom} {temperature 27} {parameters benches/column_amp.param}} {
    global top figures_of run_root
    if {[info exists figures_of($name)]} {
        return $figures_of($name)
    }
    set folder [file join $run_root bench_$name]
    file delete -force $folder
    file mkdir $folder
    file copy -force [file join $top $parameters] [file join $folder column_amp.param]
    set channel [open [file join $top benches $bench] r]
    set lines [split [read $channel] \n]
    close $channel
    set channel [open [file join $top $cell] r]
    set model [read $channel]
    close $channel

    # Take the bench's closing marker after its own prints
    set body [string map {"\n.endc" "\necho MULCAS_END\n.endc"} [join [lrange $lines 1 end] \n]]
    set corner [dict create process $process rc $rc]
    set deck "[lindex $lines 0]\n[::mulcas::ngspice::header $corner $temperature]\n.param vdd=3.3\n$model\n$body"
    set figures_of($name) [dict get [::mulcas::ngspice::run [list $name $folder $deck] $bench] $name]
    return $figures_of($name)
}

# Fresh folder for a drawn check: build/, cells/ and a DRC and LVS configuration
proc drawn_folder {name} {
    global top cases run_root
    set folder [file join $run_root $name]
    file delete -force $folder
    file mkdir [file join $folder build] [file join $folder cells] [file join $folder signoff]
    file copy [file join $cases layout_variant.toml] [file join $folder signoff variant.toml]
    return $folder
}

# Figures of one bench at one point of the last sign-off run, on the extracted netlist
proc signed {bench corner temperature} {
    global top
    set figures [::mulcas::results::bench [file join $top build signoff column_amp] $bench $corner $temperature]
    puts "  sign-off run, $bench at $corner $temperature C: [join [lmap {name value} $figures {list $name=$value}] {, }]"
    return $figures
}
