package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
configure -testdir $here -singleproc 1 {*}$argv

# Count every file's results for the closing line
set passed 0
set failed 0
set skipped 0
set finished {}
proc tcltest::cleanupTestsHook {} {
    variable numTests
    set ::passed $numTests(Passed)
    set ::failed $numTests(Failed)
    set ::skipped $numTests(Skipped)
    lappend ::finished [file normalize [info script]]
}
runAllTests

# A file that stops before its cleanupTests counts as one failure, since
# tcltest only lists it and counts nothing
foreach file [tcltest::GetMatchingFiles] {
    if {[file normalize $file] ni $finished} {
        puts "test file stopped early: [file tail $file]"
        incr failed
    }
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
