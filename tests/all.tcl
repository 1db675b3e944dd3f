# ==============================================================================
# all.tcl  Runs every test file in one interpreter
# ==============================================================================

package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
tcltest::configure -testdir $here -singleproc 1
# Tests of real bugs not yet fixed in heamix/*.tcl stay in, off, and count as skipped.
testConstraint knownMiss 0

# Counts are summed over the files: a sourced file's cleanupTests keeps them when not alone.
set tcltest::testSingleFile false
set files [lsort [glob -directory $here *.test]]
foreach f $files {
    puts [outputChannel] [file tail $f]
    if {[catch {uplevel #0 [list source $f]} msg]} {
        puts [outputChannel] "$f: error while sourcing: $msg"
        incr tcltest::numTests(Failed)
    }
}
set passed $tcltest::numTests(Passed)
set failed $tcltest::numTests(Failed)
set skipped $tcltest::numTests(Skipped)
cleanupTests 1
puts "$passed passed, $failed failed, $skipped skipped"
exit [expr {$failed > 0}]
