package require tcltest
namespace import ::tcltest::*

test suite-stops-1.1 {a test that passes before the file stops} -body {
    expr {1 + 1}
} -result 2

error "this file stops before its cleanupTests"
