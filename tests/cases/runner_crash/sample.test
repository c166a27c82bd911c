package require tcltest
namespace import ::tcltest::*
test sum-right "a passing test" -body {expr {1 + 1}} -result 2
error "the suite stops before its summary"
