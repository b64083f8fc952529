# Test runner

set here [file dirname [file normalize [info script]]]
set top [file dirname $here]
set passed 0
set failed 0
set missed {}

lappend auto_path [file join $top lib]
package require mulcas

# Start the slow files first, so that they do not finish last alone
set slow {layout.test make.test vamodel.test datasheet.test settle_bench.test psrr_bench.test shaper_bench.test shaper_layout.test noise_bench.test}
set all [lsort [glob -directory $here *.test]]

# Keep the files that tcltest's -file patterns name, every file without them
set patterns *.test
foreach {option value} $argv {
    if {$option eq "-file"} {
        set patterns $value
    }
}
set chosen {}
foreach path $all {
    foreach pattern $patterns {
        if {[string match $pattern [file tail $path]]} {
            lappend chosen $path
            break
        }
    }
}
if {[llength $chosen] == 0} {
    puts "tests: no test file matches -file $patterns"
    puts "0 passed, 1 failed"
    exit 1
}
set all $chosen

set queue {}
foreach name $slow {
    set path [file join $here $name]
    if {$path in $all} {
        lappend queue $path
    }
}
foreach path $all {
    if {$path ni $queue} {
        lappend queue $path
    }
}
# Take as many jobs at once as the ngspice runner would
if {[catch {::mulcas::ngspice::cores} jobs]} {
    puts $jobs
    puts "0 passed, 1 failed"
    exit 1
}
set ::env(OMP_NUM_THREADS) 1
puts "tests: [llength $queue] files, $jobs at a time"
flush stdout

# Start one file in its own tclsh, its output kept until it ends
proc start {path} {
    global running output
    set name [file tail $path]
    set pipe [open [list | [info nameofexecutable] $path 2>@1] r]
    fconfigure $pipe -blocking 0
    dict set running $pipe [dict create name $name start [clock milliseconds]]
    set output($pipe) ""
    fileevent $pipe readable [list finish $pipe]
    puts "tests: started $name"
    flush stdout
}

# Relay a finished file's output and count its results
proc finish {pipe} {
    global running passed failed missed times output
    append output($pipe) [read $pipe]
    if {![eof $pipe]} {
        return
    }
    fconfigure $pipe -blocking 1
    set crashed [catch {close $pipe}]
    set job [dict get $running $pipe]
    dict unset running $pipe
    set name [dict get $job name]
    set seconds [expr {([clock milliseconds] - [dict get $job start]) / 1000.0}]

    set text $output($pipe)
    unset output($pipe)
    puts "== $name"
    puts -nonewline $text
    set summary ""
    foreach line [split $text \n] {
        if {[regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $line -> total pass skip fail]} {
            set summary [list $pass $fail]
        }
        if {[regexp {^MISS (\S+)} $line -> missing]} {
            lappend missed $missing
        }
    }
    if {$summary eq ""} {
        if {$crashed} {
            puts "$name stopped before its summary"
        } else {
            puts "$name printed no summary"
        }
        incr failed
        set summary [list 0 1]
    } else {
        incr passed [lindex $summary 0]
        incr failed [lindex $summary 1]
    }
    lappend times [list $name $seconds {*}$summary]
    puts [format "== %s done in %.1f s" $name $seconds]
    flush stdout
    set ::changed 1
}

# Keep the pool full until every file has finished
set running [dict create]
set times {}
set began [clock milliseconds]
while {[llength $queue] > 0 || [dict size $running] > 0} {
    while {[llength $queue] > 0 && [dict size $running] < $jobs} {
        start [lindex $queue 0]
        set queue [lrange $queue 1 end]
    }
    vwait ::changed
}

# Time of each file, longest first
puts "tests: time of each file"
foreach entry [lsort -real -decreasing -index 1 $times] {
    lassign $entry name seconds pass fail
    puts [format "  %-20s %7.1f s  %4d passed, %d failed" $name $seconds $pass $fail]
}
puts [format "tests: %.1f s in all" [expr {([clock milliseconds] - $began) / 1000.0}]]
set missed [lsort -unique $missed]
if {[llength $missed] > 0} {
    puts "listed misses (not counted as failures): [join $missed {, }]"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
