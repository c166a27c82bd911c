package require tcltest
namespace import ::tcltest::*
test sum-right "a passing test" -body {expr {1 + 1}} -result 2
test sum-wrong "a failing test, listed as a miss" -body {expr {1 + 1}} -result 3
cleanupTests
