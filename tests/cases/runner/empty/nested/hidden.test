package require tcltest
namespace import ::tcltest::*

test hidden-1.1 {never run} -body {
    expr {1 + 1}
} -result 3

cleanupTests
