# BAMRES unit tests

package require tcltest 2.5
namespace import ::tcltest::*

set here [file normalize [file dirname [info script]]]
set root [file dirname $here]
lappend auto_path $root
package require bamres

configure -verbose {pass error} -singleproc 1 -testdir [file join $here unit]

source [file join $here helpers.tcl]

# Run every test file in this interpreter, then count
foreach file [lsort [glob -directory [file join $here unit] *.test]] {
    puts "test: [file tail $file]"
    source $file
}
set passed $::tcltest::numTests(Passed)
set failed [expr {$::tcltest::numTests(Failed) + $::tcltest::numTests(Skipped)}]
puts "$passed passed, $failed failed"
exit [expr {$failed > 0 || $passed == 0}]
