source [file join [file dirname [file normalize [info script]]] common.tcl]

test suite-1.1 {a test file that stops before its cleanupTests fails the suite} -body {
    set status [catch {exec tclsh [file join $root tests all.tcl] -testdir [file join $root tests cases suite] 2>@1} output]
    list $status [lindex [regexp -all -inline -line {^\d+ passed, \d+ failed$} $output] end]
} -result {1 {1 passed, 1 failed}}

cleanupTests
