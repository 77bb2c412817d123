package require tcltest
namespace import ::tcltest::*

test early-1.1 {sum} -body {
    expr {1 + 1}
} -result 2

exit 3

cleanupTests
