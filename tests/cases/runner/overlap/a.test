package require tcltest
namespace import tcltest::*
test a-1 {passes after a wait} -body {after 2000; expr {1 + 1}} -result 2
cleanupTests
