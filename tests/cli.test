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

cleanupTests
