# all.tcl: runs every tests/*.test with tcltest and fails when any case fails.
package require tcltest 2
namespace import ::tcltest::*
configure -testdir [file dirname [file normalize [info script]]] -singleproc 1 {*}$argv
# In one process the counts add up over the files; the last call of the hook holds the total.
set passed 0
set failed 0
proc tcltest::cleanupTestsHook {} {
    variable numTests
    set ::passed $numTests(Passed)
    set ::failed $numTests(Failed)
}
runAllTests
if {$passed == 0} {
    puts "tcltest: no test ran"
    exit 1
}
puts "tcltest: $passed passed, $failed failed"
exit [expr {$failed > 0 ? 1 : 0}]
