# ngspice runner

namespace eval ::mulcas::ngspice {
    variable running 0
    variable results
    variable spiceinit {set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
}
}

# Number of runs at once, one per core
proc ::mulcas::ngspice::cores {} {
    if {[info exists ::env(MULCAS_JOBS)]} {
        if {![string is integer -strict $::env(MULCAS_JOBS)] || $::env(MULCAS_JOBS) < 1} {
            return -code error -errorcode {MULCAS NGSPICE} \
                "MULCAS_JOBS is '$::env(MULCAS_JOBS)', not a whole number of jobs of 1 or more"
        }
        return $::env(MULCAS_JOBS)
    }

    # Count the cores this process may use. nproc alone would answer OMP_NUM_THREADS, which
    # signoff and the test runner set to 1 for ngspice itself.
    if {![catch {exec env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc} count] && [string is integer -strict $count]} {
        return $count
    }
    return 1
}

# Model lines of one corner and temperature
proc ::mulcas::ngspice::header {corner temperature} {
    set kit [::mulcas::kit::root]
    set lines [list ".lib [file join $kit sky130.lib.spice] [dict get $corner process]"]
    set rc [dict get $corner rc]
    if {$rc ne "nom"} {
        lappend lines ".include [file join $kit continuous parameters_res_$rc.spice]"
        lappend lines ".include [file join $kit continuous parameters_cap_$rc.spice]"
    }
    lappend lines ".temp $temperature"
    return [join $lines \n]
}

# Start one run in its own folder
proc ::mulcas::ngspice::start {name folder deck} {
    variable running
    variable results
    variable spiceinit
    file mkdir $folder
    set path [file join $folder run.spice]
    set channel [open $path w]
    puts -nonewline $channel $deck
    close $channel
    set channel [open [file join $folder .spiceinit] w]
    puts -nonewline $channel $spiceinit
    close $channel

    set ::env(OMP_NUM_THREADS) 1
    set here [pwd]
    cd $folder
    set pipe [open "|ngspice -b run.spice 2>@1" r]
    cd $here
    fconfigure $pipe -blocking 0
    dict set results $name [dict create folder $folder output "" done 0]
    fileevent $pipe readable [list ::mulcas::ngspice::collect $name $pipe]
    incr running
}

# Gather output and notice the end of a run
proc ::mulcas::ngspice::collect {name pipe} {
    variable running
    variable results
    set text [read $pipe]
    dict set results $name output "[dict get $results $name output]$text"
    if {![eof $pipe]} {
        return
    }
    fconfigure $pipe -blocking 1
    set status 0
    if {[catch {close $pipe} message options]} {
        set status 1
        dict set results $name failure $message
    }
    dict set results $name status $status
    dict set results $name done 1
    incr running -1
}

# Run decks, as many at once as there are cores, and return their figures
proc ::mulcas::ngspice::run {jobs {label "ngspice"}} {
    variable running
    variable results
    set results [dict create]
    set running 0
    set limit [cores]
    set queue $jobs
    set total [expr {[llength $jobs] / 3}]
    set finished 0
    set reported {}

    while {[llength $queue] > 0 || $running > 0} {
        while {$running < $limit && [llength $queue] > 0} {
            set queue [lassign $queue name folder deck]
            start $name $folder $deck
        }
        vwait ::mulcas::ngspice::running
        dict for {name entry} $results {
            if {[dict get $entry done] && $name ni $reported} {
                lappend reported $name
                incr finished
                puts "  $label $finished/$total: $name"
            }
        }
    }

    # Check every run and read its figures
    set figures [dict create]
    set problems {}
    dict for {name entry} $results {
        set output [dict get $entry output]
        set log [open [file join [dict get $entry folder] run.log] w]
        puts -nonewline $log $output
        close $log
        set problem [trouble $output [dict get $entry status]]
        if {$problem ne ""} {
            lappend problems "$name: $problem (see [file join [dict get $entry folder] run.log])"
            continue
        }
        dict set figures $name [figures $output]
    }
    if {[llength $problems] > 0} {
        return -code error -errorcode {MULCAS NGSPICE} "ngspice failed:\n  [join $problems "\n  "]"
    }
    return $figures
}

# First sign of a failed run, or nothing
proc ::mulcas::ngspice::trouble {output status} {
    foreach line [split $output \n] {
        if {[regexp -nocase {^\s*(error|fatal)} $line]
            || [regexp -nocase {(could not find|cannot find|no such|unknown subckt|undefined parameter|singular matrix|timestep too small|simulation\(s\) aborted)} $line]} {
            return [string trim $line]
        }
    }
    if {$status != 0} {
        return "ngspice exited with an error"
    }
    if {![regexp {MULCAS_END} $output]} {
        return "the run did not reach its end marker"
    }
    return ""
}

# Figures printed as 'name = value'
proc ::mulcas::ngspice::figures {output} {
    set result [dict create]
    foreach line [split $output \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$} $line -> name number]} {
            dict set result $name $number
        }
    }
    return $result
}

# Rows of a file written by wrdata, as lists of numbers
proc ::mulcas::ngspice::table {path} {
    if {![file readable $path]} {
        return -code error -errorcode {MULCAS NGSPICE} "no table $path"
    }
    set channel [open $path r]
    set rows {}
    foreach line [split [read $channel] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0} {
            continue
        }
        foreach word $words {
            if {![string is double -strict $word]} {
                close $channel
                return -code error -errorcode {MULCAS NGSPICE} "unreadable value '$word' in $path"
            }
        }
        lappend rows $words
    }
    close $channel
    if {[llength $rows] == 0} {
        return -code error -errorcode {MULCAS NGSPICE} "empty table $path"
    }
    return $rows
}
