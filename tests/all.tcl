# Runs every tests/*.test and ends with one summary line
package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set scratch [file join [file dirname $here] build tests]
file delete -force $scratch
file mkdir $scratch
configure -testdir $here -tmpdir $scratch -singleproc 1
runAllTests
