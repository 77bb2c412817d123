package require tcltest
namespace import ::tcltest::*

test alpha-1.1 {sum} -body {
    expr {2 + 3}
} -result 5

test alpha-1.2 {join} -body {
    join {a b} -
} -result a-b

cleanupTests
