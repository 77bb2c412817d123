package require tcltest
namespace import ::tcltest::*

test beta-1.1 {length} -body {
    string length word
} -result 4

cleanupTests
