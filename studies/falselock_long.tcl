# ==============================================================================
# falselock_long.tcl  The false-lock chase against a grid and long transients
# ==============================================================================
# tclsh studies/falselock_long.tcl NETLIST DIR OUT ?JOBS? ?CORNERS? ?GRID?
# For designs/ilfd4_sky130.dict on NETLIST, at each of CORNERS (default tt ss_hot
# ff_cold): the bench's free-running run and settled run at fin, its chase at ratio 3
# and 5 (heamix::bench::chase), then long runs at the chased drive D and at
# D (1 + k step), k = -4 .. 4, step the bench's side step: 1.21 us each, 900 output
# periods of settling after the start-up and a window of 300, from the bias settled at
# fin. Each is judged by the bench's rule for a side (the output within follow_tol of
# drive/ratio), so the run of consecutive following drives is the lock interval that
# the long runs show around D, set against the bench's own verdict from its three
# judged runs. At the corners named in GRID (default tt) also a grid of short runs over
# R f0 (1 + 0.01 k), k = -6 .. 6: the ring's frequency under drive against the drive,
# for the claim that the output moves smoothly with the drive and meets drive/R once.
# Writes OUT.

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require heamix

lassign $argv netlist dir out jobs corners grid
if {$netlist eq "" || $dir eq "" || $out eq ""} {
    puts stderr "usage: tclsh studies/falselock_long.tcl NETLIST DIR OUT ?JOBS? ?CORNERS? ?GRID?"
    exit 1
}
if {$corners eq ""} { set corners {tt ss_hot ff_cold} }
if {$grid eq ""} { set grid tt }
set d [heamix::read [file join $root designs ilfd4_sky130.dict]]
set facts [heamix::kit sky130]
heamix::bench::check_corners $corners $facts
foreach c $grid { if {$c ni $corners} { heamix::fail "falselock_long: grid corner '$c' is not among '$corners'" } }
set jobs [heamix::spice::jobs $jobs]
heamix::spice::need
set settle 900
set window 300
set ks {-4 -3 -2 -1 0 1 2 3 4}
set grid_ks {-6 -5 -4 -3 -2 -1 0 1 2 3 4 5 6}
set step $heamix::falselock::side_step

proc ghz {f} { format %.6f [expr {$f / 1e9}] }
proc ppm {d f r} { expr {$f > 0 ? [format %+.0f [expr {1e6 * [heamix::falselock::miss $d $f $r]}]] : "dead"} }

# The consecutive following drives around D (index of k = 0 in ks), as {first last},
# or "" when D itself does not follow.
proc interval {follow} {
    set i [expr {[llength $follow] / 2}]
    if {![lindex $follow $i]} { return "" }
    set a $i
    while {$a > 0 && [lindex $follow [expr {$a - 1}]]} { incr a -1 }
    set b $i
    while {$b < [llength $follow] - 1 && [lindex $follow [expr {$b + 1}]]} { incr b }
    list $a $b
}

file mkdir $dir
set results {}
foreach c $corners {
    heamix::bench::reset_tally
    set ctx [heamix::bench::attach [heamix::bench::context $d $c [dict get $facts vdd] 4 0.3] sky130 $dir $netlist]
    dict set ctx tclsh 1
    dict set ctx jobs $jobs
    dict set ctx dir [file join $dir $c]
    set fin [expr {4 * [dict get $ctx fo]}]
    lassign [heamix::bench::runs $ctx [list [heamix::bench::freerun_point $ctx [dict get $ctx trim]] \
        [heamix::bench::point fin $fin 4 settle [heamix::bench::bias_settle $ctx]]]] pf p
    set f0 [dict get $pf fout]
    dict set ctx ic [dict get $p bias]
    set r [dict create f0 $f0 trim [dict get $ctx trim]]
    if {$c in $grid} {
        set pts {}
        foreach ratio $heamix::falselock::ratios {
            foreach k $grid_ks {
                lappend pts [heamix::bench::point [format "grid_x%d_%+d" $ratio $k] \
                    [expr {$ratio * $f0 * (1 + 0.01 * $k)}] $ratio ic [dict get $ctx ic]]
            }
        }
        dict set r grid [lmap pt $pts q [heamix::bench::runs $ctx $pts] {
            list [dict get $pt ratio] [dict get $pt fin] [dict get $q fit] }]
    }
    set chases {}
    foreach ratio $heamix::falselock::ratios { dict set chases $ratio [heamix::falselock::chase_start $ratio $f0] }
    set chases [heamix::bench::chase $ctx $chases]
    set pts {}
    dict for {ratio s} $chases {
        if {[dict get $s drive] eq ""} { heamix::fail "falselock_long: the chase at $c ratio $ratio ended: [dict get $s how]" }
        foreach k $ks {
            lappend pts [heamix::bench::point [format "long_x%d_%+d" $ratio $k] \
                [expr {[dict get $s drive] * (1 + $k * $step)}] $ratio ic [dict get $ctx ic] settle $settle window $window]
        }
    }
    set res [heamix::bench::runs $ctx $pts]
    set i 0
    dict for {ratio s} $chases {
        dict set r chase $ratio [dict create drive [dict get $s drive] runs [llength [dict get $s runs]] \
            long [lmap pt [lrange $pts $i [expr {$i + [llength $ks] - 1}]] q [lrange $res $i [expr {$i + [llength $ks] - 1}]] {
                list [dict get $pt fin] [dict get $q fit] [dict get $q cpu] }]]
        incr i [llength $ks]
    }
    dict set results $c $r
}

set commit [string trim [exec git -C $root rev-parse --short HEAD]]
set changed [string trim [exec git -C $root status --porcelain --untracked-files=no -- heamix studies designs benches]]
set lines [list \
    "<!-- Generated by studies/falselock_long.tcl; do not edit, run it again. -->" \
    "# The false-lock chase against a grid and long transients" "" \
    "The divide-by-4 divider of \`designs/ilfd4_sky130.dict\` on \`[heamix::project_path $netlist]\`, VDD 1.8 V," \
    "IN4 driven 0.3 V peak differential, VTUNE at each corner's stored trim, every run from the bias" \
    "settled at fin by the bench's own settled run. At each corner the bench's chase at ratio 3 and 5" \
    "(short runs of [expr {$heamix::bench::startup_cycles + $heamix::bench::settle_cycles + $heamix::bench::window_cycles}] output periods) gives the drive D where the output under drive" \
    "meets drive/R; then long runs at D (1 + k x [format %g $step]), k = [lindex $ks 0] to [lindex $ks end]: start-up\
        $heamix::bench::startup_cycles, settling $settle and window $window output periods, 1.2 us in all. A run follows\
        the drive where its output frequency (a least-squares line through its window's rising edges) lies within\
        [format %g [expr {1e6 * $heamix::falselock::follow_tol}]] ppm of drive/R, the bench's rule for a judged run." \
    "Run: \`tclsh studies/falselock_long.tcl [heamix::project_path $netlist] DIR [heamix::project_path $out] JOBS [list $corners] [list $grid]\`\
        on commit $commit[expr {$changed eq "" ? "" : ", with changes to its code"}]." ""]
dict for {c r} $results {
    lappend lines "## $c" "" [format "f0 %s GHz at the stored trim %.4f V." [ghz [dict get $r f0]] [dict get $r trim]] ""
    if {[dict exists $r grid]} {
        lappend lines "Grid of short runs (the bench's counts) at R f0 (1 + 0.01 k): output frequency under drive and its\
            miss of drive/R." "" "| ratio | k | drive GHz | output GHz | miss of drive/R, ppm |" "|---|---|---|---|---|"
        foreach row [dict get $r grid] k [concat $grid_ks $grid_ks] {
            lassign $row ratio dd ff
            lappend lines "| $ratio | $k | [ghz $dd] | [ghz $ff] | [ppm $dd $ff $ratio] |"
        }
        lappend lines ""
    }
    dict for {ratio ch} [dict get $r chase] {
        set follow [lmap row [dict get $ch long] { lassign $row dd ff; heamix::falselock::follows $dd $ff $ratio }]
        lappend lines [format "Ratio %d: chased drive D = %s GHz in %d short runs. Long runs:" $ratio \
            [ghz [dict get $ch drive]] [dict get $ch runs]] "" \
            "| k | drive GHz | output GHz | miss of drive/$ratio, ppm | follows | CPU s |" "|---|---|---|---|---|---|"
        foreach row [dict get $ch long] k $ks x $follow {
            lassign $row dd ff cpu
            lappend lines [format "| %+d | %s | %s | %s | %s | %.1f |" $k [ghz $dd] [ghz $ff] [ppm $dd $ff $ratio] \
                [expr {$x ? "yes" : "no"}] $cpu]
        }
        set iv [interval $follow]
        set n [llength $ks]
        if {$iv eq ""} {
            set words "the long run at D does not follow the drive"
        } else {
            lassign $iv a b
            set lo [lindex [dict get $ch long] $a 0]
            set hi [lindex [dict get $ch long] $b 0]
            set open [expr {$a == 0 || $b == $n - 1 ? " (it reaches the end of the runs: at least that wide)" : ""}]
            set words [format "the long runs follow from %s to %s GHz, %.3f %% of the drive%s" [ghz $lo] [ghz $hi] \
                [expr {100 * ($hi - $lo) / [dict get $ch drive]}] $open]
        }
        set j [expr {$n / 2}]
        set v [expr {[lindex $follow $j] && ([lindex $follow [expr {$j - 1}]] || [lindex $follow [expr {$j + 1}]])
            ? "a false lock (the output follows at D and at a side)" : "no false lock"}]
        lappend lines "" "Ratio $ratio at $c: $words. The bench's rule on the long runs at D and a step each side:\
            $v." ""
    }
}
file mkdir [file dirname $out]
set fh [open $out w]
puts -nonewline $fh [join $lines \n]
close $fh
puts "wrote $out"
