# ==============================================================================
# trim_grid.tcl  Free-running f0 of the cell over a VTUNE grid
# ==============================================================================
# tclsh studies/trim_grid.tcl NETLIST CORNER LO HI STEP DIR ?JOBS?
# For designs/ilfd4_sky130.dict on NETLIST at CORNER: the lock bench's free-running
# run (no drive, the inputs at their DC level) at each VTUNE from LO to HI in STEP,
# JOBS at once (default 6), each in its own folder under DIR; prints one line of
# VTUNE:f0 pairs (f0 in GHz, 0 where the ring did not oscillate). The trims in the
# dict were read from such grids (the redesign record, doc/redesign.md, section 4).

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require heamix

lassign $argv netlist corner lo hi step dir jobs
if {$dir eq ""} {
    puts stderr "usage: tclsh studies/trim_grid.tcl NETLIST CORNER LO HI STEP DIR ?JOBS?"
    exit 1
}
if {$jobs eq ""} { set jobs 6 }
if {[catch {
    if {![file readable $netlist]} { heamix::fail "no netlist '$netlist'" }
    foreach {w v} [list LO $lo HI $hi STEP $step] {
        if {![string is double -strict $v] || $v < 0} { heamix::fail "$w '$v' is not a voltage" }
    }
    if {$step <= 0 || $hi < $lo} { heamix::fail "the grid $lo to $hi in steps of $step is empty" }
    set d [heamix::read [file join $root designs ilfd4_sky130.dict]]
    heamix::bench::check_corners [list $corner] [heamix::kit [dict get $d kit]]
    set vs {}
    for {set k 0} {$lo + $k * $step <= $hi + 1e-9} {incr k} { lappend vs [format %.4f [expr {$lo + $k * $step}]] }
    dict set d bias trim $corner [lindex $vs 0]
    set dir [file normalize [file join $dir $corner]]
    file mkdir $dir
    set ctx [heamix::bench::context $d $corner [dict get [heamix::kit [dict get $d kit]] vdd] 4 0.3]
    dict set ctx jobs $jobs
    dict set ctx tclsh 1
    set ctx [heamix::bench::attach $ctx [dict get $d kit] $dir $netlist]
    dict set ctx dir $dir
    heamix::bench::reset_tally
    set ps [heamix::bench::runs $ctx [lmap v $vs {heamix::bench::freerun_point $ctx $v}]]
    puts "$corner [lmap v $vs p $ps {format %s:%.4f $v [expr {[dict get $p fout] / 1e9}]}]"
} e]} {
    puts stderr $e
    exit 1
}
