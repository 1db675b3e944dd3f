# ==============================================================================
# lock_cost.tcl  Cost of a lock run against its decision
# ==============================================================================
# tclsh studies/lock_cost.tcl NETLIST DIR ?JOBS?
# Runs the lock point of designs/ilfd4_sky130.dict at tt on NETLIST at fin from
# 3.68 to 4.32 GHz, once per variant of the run's counts and largest time step,
# and prints each run's decision and CPU seconds (cpu.txt) as a markdown table.
# The variant 'long' doubles the settling and the window at a 5 ps step; the
# others keep the bench's counts. Every run starts from the DC bias, with no
# settled run at fin before it (the lock bench record, sections 4 and 5). Then it runs the fixtures' generator
# (tests/cases/lock_fixtures.sp) at 5, 10 and 20 ps and prints both detectors'
# verdicts on each fixture.

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require heamix

lassign $argv netlist dir jobs
if {$netlist eq "" || $dir eq ""} {
    puts stderr "usage: tclsh studies/lock_cost.tcl NETLIST DIR ?JOBS?"
    exit 1
}
set d [heamix::read [file join $root designs ilfd4_sky130.dict]]
set fins {3.68e9 3.72e9 3.76e9 4.00e9 4.24e9 4.28e9 4.32e9}
# name: {largest step, settling cycles, window cycles}
set variants {
    long {5e-12 84 156}
    5ps  {5e-12 42 78}
    10ps {10e-12 42 78}
    20ps {20e-12 42 78}
}
file mkdir $dir
set ctx [heamix::bench::attach [heamix::bench::context $d tt 1.8 4 0.3] sky130 $dir $netlist]
dict set ctx tclsh 1
set folders {}
foreach {name v} $variants {
    lassign $v heamix::bench::tmax settle window
    foreach fin $fins {
        set f [file join $dir $name [format %.2fGHz [expr {$fin / 1e9}]]]
        heamix::bench::prepare $f $ctx [heamix::bench::point $name $fin 4 settle $settle window $window]
        lappend folders $f
    }
}
# the fixtures' generator, its step changed and its include made absolute
set fh [open [file join $root tests cases lock_fixtures.sp] r]
set gen [read $fh]
close $fh
set measure [file join $root heamix lock_measure.spice]
foreach step {5p 10p 20p} {
    set f [file join $dir fixtures_$step]
    set text [regsub -line {^\.tran 10p 130n 0 10p$} $gen ".tran $step 130n 0 $step"]
    set text [string map [list ../../heamix/lock_measure.spice $measure] $text]
    if {[string first ".tran $step " $text] < 0} { heamix::fail "lock_fixtures.sp: no '.tran 10p 130n 0 10p' line" }
    file mkdir $f
    heamix::write_file [file join $f deck.sp] $text
    lappend folders $f
}
heamix::spice::run $folders $jobs
puts "| variant | step | settle | window | [join [lmap f $fins {format %.2f [expr {$f / 1e9}]}] { | }] | CPU s each (mean) |"
puts "|[string repeat ---| [expr {5 + [llength $fins]}]]"
foreach {name v} $variants {
    set cells {}
    set cpu 0.0
    foreach fin $fins {
        set p [heamix::bench::point_result [file join $dir $name [format %.2fGHz [expr {$fin / 1e9}]]]]
        lappend cells [expr {[dict get $p locked] ? "L" : ([dict get $p agree] ? "U" : "D")}]
        set cpu [expr {$cpu + [dict get $p cpu]}]
    }
    lassign $v step settle window
    puts [format "| %s | %g ps | %d | %d | %s | %.1f |" $name [expr {$step * 1e12}] $settle $window \
        [join $cells { | }] [expr {$cpu / [llength $fins]}]]
}
puts "L locked by both detectors, U unlocked by both, D the detectors disagree."

puts ""
puts "| fixture step | [join {locked beat slip dead am late} { | }] |"
puts "|---|---|---|---|---|---|---|"
foreach step {5p 10p 20p} {
    set cells {}
    foreach n {locked beat slip dead am late} {
        set b [heamix::detect::both [heamix::detect::read [file join $dir fixtures_$step fixture_$n.out]]]
        lappend cells "[dict get $b d1 locked] [dict get $b d2 locked]"
    }
    puts "| $step | [join $cells { | }] |"
}
puts "Each cell: detector 1, detector 2 (1 locked, 0 unlocked)."
