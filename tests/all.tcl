# ==============================================================================
# all.tcl  Runs every test file in one interpreter
# ==============================================================================
# Prints each file's counts, the skips by constraint, and a closing line
# 'N passed, N failed, N skipped'; exits 1 when a test fails or a file breaks.

package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
tcltest::configure -testdir $here -singleproc 1
# Tests of real bugs not yet fixed in heamix/*.tcl stay in, off, and count as skipped.
testConstraint knownMiss 0

# Counts are summed over the files: a sourced file's cleanupTests keeps them when not alone.
set tcltest::testSingleFile false
# The test files run their bodies at global level, so this file keeps its own
# variables inside procs.
proc counts {} { lmap k {Passed Failed Skipped} { set tcltest::numTests($k) } }
proc run_file {f} {
    set before [counts]
    if {[catch {uplevel #0 [list source $f]} msg]} {
        puts [outputChannel] "$f: error while sourcing: $msg"
        incr tcltest::numTests(Failed)
    }
    format "  %-16s %4d passed, %d failed, %d skipped" [file tail $f] \
        {*}[lmap now [counts] was $before { expr {$now - $was} }]
}
set files [lsort [glob -directory $here *.test]]
set rows [lmap f $files { run_file $f }]
puts [outputChannel] "Ran [llength $files] test files:"
puts [outputChannel] [join $rows \n]
foreach c [lsort [array names tcltest::skippedBecause]] {
    puts [outputChannel] "  skipped for constraint $c: $tcltest::skippedBecause($c)"
}
# The scratch folders' parent, when the tests left it empty.
set scratch [file join [file dirname $here] build tests]
if {[file isdirectory $scratch] && ![llength [glob -nocomplain -directory $scratch *]]} {
    file delete $scratch
}
set passed $tcltest::numTests(Passed)
set failed $tcltest::numTests(Failed)
set skipped $tcltest::numTests(Skipped)
puts "$passed passed, $failed failed, $skipped skipped"
exit [expr {$failed > 0}]
