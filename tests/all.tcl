package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
configure -testdir $here -singleproc 1 {*}$argv

# Count every file's results for the closing line
set passed 0
set failed 0
set skipped 0
proc tcltest::cleanupTestsHook {} {
    variable numTests
    set ::passed $numTests(Passed)
    set ::failed $numTests(Failed)
    set ::skipped $numTests(Skipped)
}
runAllTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
