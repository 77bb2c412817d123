package require tcltest
namespace import ::tcltest::*

test broken-1.1 {unclosed body} -body {
    expr {1 + 1}
-result 2

cleanupTests
