# Tool check tests

source [file join [file dirname [file normalize [info script]]] common.tcl]

set script [file join $top bin check-tools]
set tools {bash tclsh make ngspice magic netgen openvaf gnuplot signoff patch git}

# Folder of links to the real tools less some, with stand-ins written as shell text
proc tool_folder {name left_out {stand_ins {}}} {
    global run_root tools
    set folder [file join $run_root $name]
    file delete -force $folder
    file mkdir $folder
    foreach tool [concat $tools id] {
        if {$tool in $left_out || [dict exists $stand_ins $tool]} {
            continue
        }
        set real [auto_execok $tool]
        if {$real eq ""} {
            error "$tool is not on this machine's PATH"
        }
        file link -symbolic [file join $folder $tool] [lindex $real 0]
    }
    dict for {tool text} $stand_ins {
        set path [file join $folder $tool]
        set channel [open $path w]
        puts $channel "#!/bin/sh\n$text"
        close $channel
        file attributes $path -permissions 0755
    }
    return $folder
}

# Run the check with a PATH and changed variables, and give its status and output
proc check_with {folder {changes {}}} {
    global script
    set saved [array get ::env]
    set ::env(PATH) $folder
    dict for {name value} $changes {
        if {$value eq "-"} {
            unset -nocomplain ::env($name)
        } else {
            set ::env($name) $value
        }
    }
    set status [catch {exec $script 2>@1} output]
    regsub {\n?child process exited abnormally$} $output "" output

    # Restore the environment key by key, because unsetting the whole env array unlinks it
    foreach name [array names ::env] {
        if {![dict exists $saved $name]} {
            unset ::env($name)
        }
    }
    dict for {name value} $saved {
        set ::env($name) $value
    }
    puts "  [string map [list \n "\n  "] $output]"
    return [list $status $output]
}

set user {id {echo 1000}}
set root {id {echo 0}}

test tools-1.1 {every tool found passes} -body {
    check_with [tool_folder all {}]
} -result {0 {tools: every tool found}}

test tools-1.2 {a missing Debian package as a user stops with the one apt-get line} -body {
    lassign [check_with [tool_folder no_gnuplot gnuplot $user]] status output
    list $status [lindex [split $output \n] 0]
} -result {1 {tools: missing Debian packages; run: sudo apt-get install -y gnuplot-nox}}

test tools-1.3 {two missing packages as a user go on one line} -body {
    lassign [check_with [tool_folder no_two {gnuplot patch} $user]] status output
    list $status [lindex [split $output \n] 0]
} -result {1 {tools: missing Debian packages; run: sudo apt-get install -y gnuplot-nox patch}}

test tools-1.4 {as root a missing package is installed, and a failed install stops} -body {
    set log [file join $run_root apt.txt]
    set installer "echo \"\$*\" >> $log\nexit 0"
    lassign [check_with [tool_folder root_installs gnuplot [dict create {*}$root apt-get $installer]]] status output
    set channel [open $log r]
    set calls [split [string trim [read $channel]] \n]
    close $channel
    lassign [check_with [tool_folder root_fails gnuplot [dict create {*}$root apt-get "exit 100"]]] failed_status failed_output
    list $status [lindex [split $output \n] 0] $calls $failed_status [lindex [split $failed_output \n] end]
} -result {1 {tools: installing gnuplot-nox} {{update -qq} {install -y gnuplot-nox -qq}} 1 {tools: 'apt-get install -y gnuplot-nox' failed}}

test tools-2.1 {a missing machine tool is named} -body {
    lassign [check_with [tool_folder no_signoff signoff]] status output
    list $status $output
} -result {1 {tools: signoff is not on PATH}}

test tools-2.2 {a PYTHON_EXE that is unset or lacks klayout stops} -body {
    set folder [tool_folder python {}]
    list [check_with $folder {PYTHON_EXE -}] [check_with $folder {PYTHON_EXE /bin/false}]
} -result {{1 {tools: PYTHON_EXE does not name a Python with the klayout module}} {1 {tools: PYTHON_EXE does not name a Python with the klayout module}}}

test tools-2.3 {a PDK_ROOT without sky130A stops} -body {
    set folder [tool_folder kit {}]
    list [check_with $folder {PDK_ROOT -}] [check_with $folder [list PDK_ROOT [file join $run_root nokit]]]
} -result {{1 {tools: PDK_ROOT does not hold sky130A with its ngspice and magic set-up}} {1 {tools: PDK_ROOT does not hold sky130A with its ngspice and magic set-up}}}

cleanupTests
