# Runs every tests/*.test and ends with one summary line
package require tcltest
namespace import ::tcltest::*
configure -testdir [file dirname [file normalize [info script]]] -singleproc 1
runAllTests
