# ==============================================================================
# freerun_settle.tcl  Free-running f0 of a dict's ring in windows ever later after start
# ==============================================================================
# tclsh studies/freerun_settle.tcl DICT CORNER TRIM DIR ?JOBS?
# The free-running bench's transient (heamix::freerun::deck: from the balanced DC point,
# 40 aC kick into OUT0P, no drive) of DICT at VTUNE TRIM, on the netlist its benches choose
# (its extraction when drawn from it, else its schematic with its predicted wiring), read
# in 40-period windows that end ever later: 20 to 60 periods of fo (the bench's own
# window), 52 to 130 (the window of the lock bench's free-running run, whose f0 sets the
# trim), 130 to 170 and 300 to 340. One run a window, JOBS at once (default 4), each in its
# own folder under DIR. Prints one line a window: its periods and f0 in MHz. Where f0
# still moves from window to window, the ring's bias has not settled by the bench's window.

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require heamix

set windows {{20 60} {52 130} {130 170} {300 340}}
lassign $argv dictfile corner trim dir jobs
if {$dir eq ""} {
    puts stderr "usage: tclsh studies/freerun_settle.tcl DICT CORNER TRIM DIR ?JOBS?"
    exit 1
}
if {$jobs eq ""} { set jobs 4 }
if {[catch {
    set d [heamix::read $dictfile]
    set facts [heamix::kit [dict get $d kit]]
    heamix::bench::check_corners [list $corner] $facts
    set v [heamix::value $trim TRIM V]
    dict set d bias trim $corner $trim
    heamix::check $d
    set jobs [heamix::spice::jobs $jobs]
    set plan [heamix::bench::netlist_plan $d "" ""]
    heamix::writable_dir $dir DIR
    set dir [file normalize $dir]
    set netlist [heamix::bench::place_netlist $d $dir $plan]
    set ctx [heamix::freerun::context $d $corner [dict get $facts vdd]]
    dict set ctx wiring [dict get $plan wiring]
    set ctx [heamix::bench::attach $ctx [dict get $d kit] $dir $netlist]
    set folders {}
    set saved $heamix::freerun::startup_cycles
    foreach w $windows {
        lassign $w a b
        set heamix::freerun::startup_cycles $a
        set f [file join $dir $corner window_${a}_$b]
        heamix::freerun::prepare $f [heamix::freerun::deck $ctx [expr {$b - $a}] ""] 1
        lappend folders $f
    }
    set heamix::freerun::startup_cycles $saved
    heamix::spice::run $folders $jobs
    puts "[dict get $d name] $corner VTUNE $trim V, [file tail $netlist] ([dict get $plan source]):"
    foreach w $windows f $folders {
        set fig [heamix::freerun::figures [heamix::freerun::read [file join $f freerun.out]]]
        puts [format "  window %d to %d periods: f0 %.4f MHz%s" {*}$w [expr {[dict get $fig f0] / 1e6}] \
            [expr {[dict get $fig grown] ? "" : " (not grown)"}]]
    }
} e]} {
    puts stderr $e
    exit 1
}
