package require tcltest
namespace import ::tcltest::*

test delta-1.1 {wrong sum} -body {
    expr {1 + 1}
} -result 3

test delta-1.2 {wrong length} -body {
    string length word
} -result 5

test delta-1.3 {sum} -body {
    expr {1 + 1}
} -result 2

cleanupTests
