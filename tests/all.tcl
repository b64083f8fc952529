# Test runner

set here [file dirname [file normalize [info script]]]
set passed 0
set failed 0
set missed {}

# Run each file in its own tclsh and relay what it prints
foreach file [lsort [glob -directory $here *.test]] {
    puts "== [file tail $file]"
    flush stdout
    set pipe [open [list | [info nameofexecutable] $file 2>@1] r]
    set summary ""
    while {[gets $pipe line] >= 0} {
        puts $line
        flush stdout
        if {[regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $line -> total pass skip fail]} {
            set summary [list $pass $fail]
        }
        if {[regexp {^MISS (\S+)} $line -> name]} {
            lappend missed $name
        }
    }
    if {[catch {close $pipe}] && $summary eq ""} {
        puts "[file tail $file] stopped before its summary"
        incr failed
        continue
    }
    if {$summary eq ""} {
        puts "[file tail $file] printed no summary"
        incr failed
        continue
    }
    incr passed [lindex $summary 0]
    incr failed [lindex $summary 1]
}
if {[llength $missed] > 0} {
    puts "listed misses (not counted as failures): [join $missed {, }]"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
