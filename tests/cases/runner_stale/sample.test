package require tcltest
namespace import ::tcltest::*
test sum-right "a passing test, wrongly listed as a miss" -body {expr {1 + 1}} -result 2
cleanupTests
