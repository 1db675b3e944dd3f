# ==============================================================================
# bias_settle_div2.tcl  How fast the divide-by-2 gate bias settles under drive
# ==============================================================================
# tclsh studies/bias_settle_div2.tcl NETLIST DIR ?CORNERS? ?RATIO?
# For designs/ilfd4_sky130.dict on NETLIST: the bench's own deck of the point at
# fin for -ratio RATIO, 2 by default (IN2 driven at 2 fo, 0.3 V peak differential,
# IN4 idle; with 4, IN4 driven at 4 fo and IN2 idle), run
# 600 output periods past start-up, with GT0, GT2 and G4P written out; prints
# each node's mean over the output period that ends at 5, 20, 50, 100, 150, 200,
# 300, 400, 500 and 600 ns. CORNERS defaults to 'tt ss_hot'. Sets the settling
# counts of heamix/bench.tcl (bias_settle_cycles).

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require heamix

lassign $argv netlist dir corners ratio
if {$netlist eq "" || $dir eq ""} {
    puts stderr "usage: tclsh studies/bias_settle_div2.tcl NETLIST DIR ?CORNERS? ?RATIO?"
    exit 1
}
if {$corners eq ""} { set corners {tt ss_hot} }
if {$ratio eq ""} { set ratio 2 }
if {$ratio ni {2 4}} {
    puts stderr "bias_settle_div2: ratio '$ratio' is not 2 or 4"
    exit 1
}
set d [heamix::read [file join $root designs ilfd4_sky130.dict]]
set fo [heamix::bench::design_fo $d]
set marks {5 20 50 100 150 200 300 400 500 600}

# The bench's deck, with the three gates linearized to 10 ps and written out.
set folders {}
foreach c $corners {
    set ctx [heamix::bench::context $d $c 1.8 $ratio 0.3]
    set f [file join $dir $c]
    file mkdir $f
    set ctx [heamix::bench::attach $ctx [dict get $d kit] $f $netlist]
    dict set ctx tclsh 1
    set pt [heamix::bench::point fin [expr {$ratio * $fo}] $ratio settle 600]
    heamix::bench::prepare $f $ctx $pt
    set deck [heamix::bench::deck $ctx $pt]
    set keep "linearize v(x1.gt0) v(x1.gt2) v(x1.g4p)\nwrdata gates.txt v(x1.gt0) v(x1.gt2) v(x1.g4p)\n"
    if {![regsub {rusage time tranpoints} $deck "${keep}rusage time tranpoints" deck]} {
        heamix::fail "the bench's deck has no 'rusage' line to write the gates before"
    }
    heamix::write_file [file join $f deck.sp] $deck
    lappend folders $f
}
heamix::spice::run $folders [llength $folders]

# The mean of each gate over the output period that ends at each mark.
foreach c $corners f $folders {
    set fh [open [file join $f gates.txt] r]
    set rows [split [string trim [read $fh]] \n]
    close $fh
    set line "$c:"
    foreach m $marks {
        set t1 [expr {$m * 1e-9}]
        set t0 [expr {$t1 - 1 / $fo}]
        set sums {0 0 0}
        set n 0
        foreach r $rows {
            lassign $r t g0 - g2 - g4
            if {$t < $t0 || $t >= $t1} continue
            set sums [lmap s $sums v [list $g0 $g2 $g4] { expr {$s + $v} }]
            incr n
        }
        if {!$n} { heamix::fail "$f: no samples between $t0 and $t1 s" }
        append line [format "  %d ns %s" $m [join [lmap s $sums { format %.4f [expr {$s / $n}] }] /]]
    }
    puts "$line  (GT0/GT2/G4P, V; run $f, [format %.1f [heamix::bench::cpu_seconds $f]] CPU-s)"
}
