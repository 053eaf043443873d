package require tcltest
namespace import tcltest::*
test b-1 {passes after a shorter wait} -body {after 1000; expr {1 + 1}} -result 2
cleanupTests
