package require tcltest
namespace import ::tcltest::*

test gamma-1.1 {sum} -body {
    expr {2 + 2}
} -result 4

test gamma-1.2 {wrong sum} -body {
    expr {2 + 2}
} -result 5

cleanupTests
