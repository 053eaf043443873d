package require tcltest
namespace import tcltest::*
test a-1 {passes} -body {expr {1 + 1}} -result 2
cleanupTests
exit 3
