# ==============================================================================
# edge_long.tcl  The bench's signed-off band edges against long transients
# ==============================================================================
# tclsh studies/edge_long.tcl NETLIST DIR OUT ?JOBS? ?RATIO? ?CORNERS?
# For designs/ilfd4_sky130.dict on NETLIST, at each of CORNERS (default tt ss_hot
# ff_cold): the lock point one edge step (0.25 % of fin) inside each of the dict's
# stored edges of RATIO (4, or 2 for the divide-by-2 input; default 4), at
# the edge and one step beyond it, with the bench's deck and detectors, but started
# from the DC point (no .ic) and settled 900 output periods after start-up, judged
# on the last 300 (fourier over the last 52, as the bench). Each run in a folder
# under DIR. Writes OUT: every point's verdicts beside the bench's, and each edge's
# reading.

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require heamix

lassign $argv netlist dir out jobs ratio corners
if {$netlist eq "" || $dir eq "" || $out eq ""} {
    puts stderr "usage: tclsh studies/edge_long.tcl NETLIST DIR OUT ?JOBS? ?RATIO? ?CORNERS?"
    exit 1
}
if {$ratio eq ""} { set ratio 4 }
if {$ratio ni {4 2}} { heamix::fail "edge_long: ratio '$ratio' is not 4 or 2" }
if {$corners eq ""} { set corners {tt ss_hot ff_cold} }
heamix::bench::check_corners $corners [heamix::kit sky130]
heamix::spice::need

set d [heamix::read [file join $root designs ilfd4_sky130.dict]]
# The figures under test: the dict's stored edges, written by the bench's long form
# and checked by every sign-off pass (locked at the edge, unlocked one step beyond).
set signoff_run "stored edges of \`designs/ilfd4_sky130.dict\` (the bench's long form; every sign-off pass checks them)"
set edges [dict create]
foreach c $corners { dict set edges $c [dict filter [dict get $d edges $ratio $c] key lo hi] }
# Steps run beyond each edge: one, where the bench reads unlocked.
set beyond {lo 1 hi 1}
# The window mean of the driven path's first slow bias node, as the bench reads it.
set node [lindex [dict get $heamix::bench::bias_nodes $ratio] 0]
set settle 900
set window 300

set fin0 [expr {$ratio * [heamix::bench::design_fo $d]}]
set step [expr {$heamix::bench::edge_step * $fin0}]

# The points of one corner: {side k fin}, k steps outward from the edge on side,
# from one step inside it (k = -1), where the long runs' own edge may lie.
proc edge_points {e n step} {
    set pts {}
    foreach side {lo hi} sense {-1 1} {
        for {set k -1} {$k <= [dict get $n $side]} {incr k} {
            lappend pts [list $side $k [expr {double(round([dict get $e $side] + $sense * $k * $step))}]]
        }
    }
    return $pts
}

# The bench's verdict at k steps beyond its edge: it ran the edge and one step; a
# point one step inside lies in its band.
proc bench_verdict {k} {
    expr {$k == 0 ? "locked" : ($k == 1 ? "unlocked"
        : ($k < 0 ? "inside its band" : "not run (outside its band)"))}
}

# Both detectors together as the bench reads them; a disagreement counts as unlocked.
proc both_verdict {p} {
    expr {[dict get $p locked] ? "locked" : ([dict get $p agree] ? "unlocked" : "disagree")}
}

proc one_verdict {p key} { expr {[dict get $p $key locked] ? "locked" : "unlocked"} }

# One edge against the long runs from one step inside it outward (points in order
# k = -1, 0, 1, ...): the long runs' edge is the last locked point before the first
# unlocked one, in steps from the bench's edge.
proc edge_line {corner side edge step pts res} {
    set name [expr {$side eq "lo" ? "low" : "high"}]
    set head [format "- %s %s edge %.4f GHz:" $corner $name [expr {$edge / 1e9}]]
    set locked [lmap p $res { dict get $p locked }]
    set ghz [lmap pt $pts { format %.4f [expr {[lindex $pt 2] / 1e9}] }]
    set mhz [format %.0f [expr {$step / 1e6}]]
    if {![lindex $locked 0]} {
        return "$head the long runs do not lock even one step inside it, at [lindex $ghz 0] GHz:\
            the bench's edge is at least two steps ([expr {2 * $mhz}] MHz) wide."
    }
    set j [lsearch $locked 0]
    if {$j < 0} {
        set n [expr {[llength $locked] - 2}]
        return "$head the long runs lock at every point run, out to [lindex $ghz end] GHz: the bench's\
            edge is at least $n step[expr {$n == 1 ? "" : "s"}] narrow; nothing beyond was run."
    }
    set k [expr {$j - 2}]
    set at "the long runs lock at [lindex $ghz [expr {$j - 1}]] GHz and not at [lindex $ghz $j] GHz"
    if {$k == 0} { return "$head agrees: $at, one step beyond." }
    set n [expr {abs($k)}]
    set sense [expr {$k < 0 ? "wide" : "narrow"}]
    return "$head $at: the bench's edge is $n step[expr {$n == 1 ? "" : "s"}] ([expr {$n * $mhz}] MHz) $sense."
}

file mkdir $dir
heamix::bench::reset_tally
set results {}
dict for {corner e} $edges {
    set ctx [heamix::bench::attach [heamix::bench::context $d $corner 1.8 $ratio 0.3] sky130 $dir $netlist]
    dict set ctx tclsh 1
    dict set ctx jobs [heamix::spice::jobs $jobs]
    dict set ctx dir [file join $dir $corner]
    set pts [edge_points $e $beyond $step]
    set res [heamix::bench::runs $ctx [lmap pt $pts { heamix::bench::point \
        [format fin%.4f [expr {[lindex $pt 2] / 1e9}]] [lindex $pt 2] $ratio settle $settle window $window }]]
    dict set results $corner [dict create trim [dict get $ctx trim] pts $pts res $res]
}

set commit [string trim [exec git -C $root rev-parse --short HEAD]]
# Changes to the code that makes the figures; the studies' own records under doc/ aside.
set changed [string trim [exec git -C $root status --porcelain --untracked-files=no -- heamix studies designs benches]]
set tracked [string trim [exec git -C $root ls-files studies/edge_long.tcl]]
set lines [list \
    "<!-- Generated by studies/edge_long.tcl; do not edit, run it again. -->" \
    [expr {$ratio == 4 ? "# The lock bench's band edges against long transients"
        : "# The lock bench's divide-by-$ratio band edges against long transients"}] "" \
    "The divide-by-$ratio lock point of \`designs/ilfd4_sky130.dict\` on \`[heamix::project_path $netlist]\`," \
    [format "at each of the %s, one step of %.2f %% of fin (%.0f MHz) inside it and one beyond it," \
        $signoff_run [expr {100 * $heamix::bench::edge_step}] [expr {$step / 1e6}]] \
    "with the bench's deck and detectors but longer counts: start-up $heamix::bench::startup_cycles,\
        settling $settle and window $window output periods, fourier over the last\
        $heamix::bench::fourier_cycles, largest step [format %.0f [expr {$heamix::bench::tmax * 1e12}]] ps;" \
    "each run started from the DC point (no .ic), VDD 1.8 V, drive 0.3 V, VTUNE at the stored trim\
        ([join [lmap c $corners { format "%s %.4f V" $c [dict get $results $c trim] }] {, }])." \
    "Run: \`tclsh studies/edge_long.tcl [heamix::project_path $netlist] DIR [heamix::project_path $out] JOBS $ratio [list $corners]\`\
        on commit $commit[expr {$changed eq "" ? "" : ", with changes to its code"}][expr {$tracked ne ""
        ? "" : ", the study not yet committed"}]." \
    "The bench's figures under test: [join [lmap c $corners { format "%s edges %.4f and %.4f GHz" $c \
        [expr {[dict get $edges $c lo] / 1e9}] [expr {[dict get $edges $c hi] / 1e9}] }] {, }];\
        the bench column is its verdict there (each edge locked, one step beyond unlocked)." \
    "Detector 1 reads the mean period and the phase excursion against the drive over the window;" \
    "detector 2 the share of the output's power in the harmonics of fo. Both is locked only when" \
    "both detectors read locked; $node is the window mean of the divide-by-$ratio path's gate bias;" \
    "CPU s is the run's CPU, user and system (cpu.txt)." "" \
    "| corner | fin GHz | bench (sign-off) | detector 1 | detector 2 | both | fout GHz | period error | excursion deg | share | $node mV | CPU s |" \
    "|---|---|---|---|---|---|---|---|---|---|---|---|"]
set disagree {}
dict for {corner r} $results {
    # The table reads upward in fin: the low edge's points outward are reversed.
    set rows {}
    foreach pt [dict get $r pts] p [dict get $r res] { lappend rows [list [lindex $pt 2] [lindex $pt 1] $p] }
    foreach row [lsort -real -index 0 $rows] {
        lassign $row f k p
        if {![dict get $p agree]} { lappend disagree [format "%s %.4f GHz: detector 1 %s (%s), detector 2 %s (%s)" \
            $corner [expr {$f / 1e9}] [one_verdict $p d1] [dict get $p d1 why] [one_verdict $p d2] [dict get $p d2 why]] }
        lappend lines [format "| %s | %.4f | %s | %s | %s | %s | %.6f | %.2e | %.1f | %.4f | %.2f | %.1f |" \
            $corner [expr {$f / 1e9}] [bench_verdict $k] [one_verdict $p d1] [one_verdict $p d2] \
            [both_verdict $p] [expr {[dict get $p fout] / 1e9}] [dict get $p d1 period_err] \
            [dict get $p d1 excursion] [dict get $p d2 share] [expr {1e3 * [dict get $p bias $node]}] \
            [dict get $p cpu]]
    }
}
lappend lines "" "Disagreements between the detectors: [llength $disagree]."
foreach x $disagree { lappend lines "- $x" }
lappend lines "" "## Edges" ""
dict for {corner r} $results {
    foreach side {lo hi} {
        set sel [lsearch -all -index 0 [dict get $r pts] $side]
        lappend lines [edge_line $corner $side [dict get $edges $corner $side] $step \
            [lmap i $sel { lindex [dict get $r pts] $i }] [lmap i $sel { lindex [dict get $r res] $i }]]
    }
}
file mkdir [file dirname $out]
set fh [open $out w]
puts -nonewline $fh [join $lines \n]\n
close $fh
puts "wrote $out"
