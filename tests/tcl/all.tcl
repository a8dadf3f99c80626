# all.tcl -- run every *.test file in this folder with tcltest.
#
#   tclsh tests/tcl/all.tcl ?tcltest options?
#
# Prints tcltest's usual "all.tcl: Total N Passed N Skipped N Failed N" line
# and exits non-zero when a test fails or a test file errors out.

package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*

configure -testdir [file dirname [file normalize [info script]]] {*}$argv

set failed [runAllTests]
exit [expr {$failed ? 1 : 0}]
