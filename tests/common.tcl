# Shared test set-up

package require tcltest
namespace import ::tcltest::*
configure -verbose {start pass error} {*}$argv
set top [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $top lib]
package require mulcas
cd $top
set cases [file join $top tests cases]
file mkdir [file join $top build tests]
configure -tmpdir [file join $top build tests]

# Write a text to a fresh file in the temporary folder
proc scratch {name text} {
    set path [makeFile {} $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# The base specification with one line changed, added or removed
proc variant {key replacement} {
    global cases
    set channel [open [file join $cases column_amp.spec] r]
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
