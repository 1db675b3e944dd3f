# ==============================================================================
# falselock.test  Tests of the false-lock chase under drive and its judgement
# ==============================================================================

package require tcltest 2
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require heamix
source [file join $root tests helpers.tcl]

set cases [file join $root tests cases]

# ------------------------------------------------------------------------------
# Frequency from edges
# ------------------------------------------------------------------------------

# Edges every 1 ns from 5 ns: 1 GHz by hand.
test falselock-1.frequency_even {edges 1 ns apart read 1 GHz} -body {
    set t {}
    for {set k 0} {$k < 200} {incr k} { lappend t [expr {5e-9 + $k * 1e-9}] }
    format %.6f [expr {[heamix::falselock::frequency $t] / 1e9}]
} -result 1.000000

# A ring pulled but not locked: 1 GHz with a 5 ps ripple at 0.137 of the edge rate
# (a beat that the edges alias). By hand the first-to-last reading is off by the
# ripple's two ends over 199 ns: 5 ps (sin(199 x 0.86) - sin(0)) / 199 ns, about 22
# ppm; the least-squares line averages the ripple, under 2 ppm.
test falselock-1.frequency_ripple {a ripple on the edges: the line reads within 2 ppm, first-to-last does not} -body {
    set t {}
    for {set k 0} {$k < 200} {incr k} {
        lappend t [expr {5e-9 + $k * 1e-9 + 5e-12 * sin(2 * acos(-1) * 0.137 * $k)}]
    }
    set fit [heamix::falselock::frequency $t]
    set ends [expr {199 / ([lindex $t end] - [lindex $t 0])}]
    list [expr {abs($fit / 1e9 - 1) < 2e-6}] [expr {abs($ends / 1e9 - 1) > 1e-5}]
} -result {1 1}

foreach {tag edges} {none {} one {1e-9} two {1e-9 2e-9} backward {3e-9 2e-9 1e-9}} {
    test falselock-1.frequency_$tag "edges '$edges': no frequency, 0" -body {
        heamix::falselock::frequency $edges
    } -result 0
}

# The detectors' fixtures, written by ngspice. The locked output runs at fo = 1 GHz by
# its source, its phase still settling by 90 exp(-52/8) = 0.14 degree over the 78
# periods of the window: by hand at most 0.14 / 360 / 78 = 5 ppm off. The dead one
# crosses zero only with 4 mV of the drive's leak, which the dead-ring rule reads as none.
test falselock-1.frequency_fixtures {the locked fixture reads 1 GHz within 5 ppm, the dead one 0} -body {
    set lk [heamix::detect::read [file join $cases fixture_locked.out]]
    set dd [heamix::detect::read [file join $cases fixture_dead.out]]
    list [expr {abs([heamix::falselock::output_frequency $lk] / 1e9 - 1) < 5e-6}] \
        [heamix::falselock::output_frequency $dd] [expr {[heamix::falselock::frequency [dict get $dd edge]] > 0}]
} -result {1 0 1}

# By hand: 1.01 GHz against 3 GHz / 3 is 1 % fast; 0.99 GHz against 5 GHz / 5 is 1 % slow.
test falselock-1.miss {misses of drive/ratio by hand, both senses, and a dead ring} -body {
    lmap {d f r} {3e9 1.01e9 3  5e9 0.99e9 5  3e9 0 3} { format %.4f [heamix::falselock::miss $d $f $r] }
} -result {0.0100 -0.0100 -1.0000}

# ------------------------------------------------------------------------------
# Chase, on stubbed rings: fout as a function of the drive
# ------------------------------------------------------------------------------

# Runs a chase to its end on a stub; returns the ended state.
proc chase_stub {ratio f0 stub} {
    set s [heamix::falselock::chase_start $ratio $f0]
    for {set k 0} {$k < 50} {incr k} {
        set d [heamix::falselock::chase_next $s]
        if {$d eq ""} { return $s }
        set s [heamix::falselock::chase_advance $s $d [{*}$stub $d]]
    }
    error "the chase did not end in 50 runs"
}
proc ring_const {f d} { return $f }
proc ring_slope {f0 k dref d} { expr {$f0 + $k * ($d - $dref)} }
proc ring_lock {lo hi f d} { expr {$d >= $lo && $d <= $hi ? $d / 3.0 : $f} }
proc ring_dead {d} { return 0 }
proc ring_fast {x d} { expr {$d / 3.0 * (1 + $x)} }
proc ring_capture4 {d} { expr {$d < 2.95e9 ? $d / 4.0 : 0.96e9} }

# A ring moved 4 % down by the drive at ratio 3, and 0.5 % up at ratio 5, whatever the
# drive: by hand the first run at R f0 reads the moved frequency and the second, at R
# times it, lands on drive/R: 2.88 GHz and 5.025 GHz, two runs. Both senses of the move.
foreach {tag r f0 fm want} {down_x3 3 1e9 0.96e9 2.880000 up_x5 5 1e9 1.005e9 5.025000} {
    test falselock-2.chase_$tag "a ring moved to $fm Hz under any drive, ratio $r: $want GHz in two runs" -body {
        set s [chase_stub $r $f0 [list ring_const $fm]]
        list [format %.6f [expr {[dict get $s drive] / 1e9}]] [llength [dict get $s runs]] [dict get $s how]
    } -result [list $want 2 {converged in 2 short runs}]
}

# A ring whose frequency under drive moves with it, 0.05 Hz per Hz of drive, from 0.962
# GHz at 3 GHz: by hand fout = D/3 at D = (0.962 - 0.05 x 3) GHz / (1/3 - 0.05) =
# 2.865882 GHz; the chase ends within chase_tol (0.1 %) of drive/3, by secant steps.
test falselock-2.chase_slope {a ring that follows the drive a little: within 0.1 % of the crossing by hand} -body {
    set s [chase_stub 3 1e9 [list ring_slope 0.962e9 0.05 3e9]]
    set want [expr {(0.962e9 - 0.05 * 3e9) / (1 / 3.0 - 0.05)}]
    list [expr {abs([dict get $s drive] / $want - 1) < 1e-3}] [expr {[llength [dict get $s runs]] <= 4}]
} -result {1 1}

# A lock from 2.8795 to 2.8815 GHz around a ring moved to 0.96 GHz: the chase ends
# inside it, where fout = drive/3 exactly.
test falselock-2.chase_lock {a lock interval: the chase ends inside it} -body {
    set s [chase_stub 3 1e9 [list ring_lock 2.8795e9 2.8815e9 0.96e9]]
    set d [dict get $s drive]
    expr {$d >= 2.8795e9 && $d <= 2.8815e9}
} -result 1

# A chase whose steps run out ends at its closest run, with a line. By hand: a ring
# always 1 % fast from 3 GHz: each step is 1.01 times the last (3.03 to 3.1530 GHz, all
# within 10 % of 3 f0); every run misses alike, so the closest is the first, 3 GHz.
test falselock-2.chase_steps_out {a chase out of steps ends at its closest run, saying so} -body {
    set s [chase_stub 3 1e9 {ring_fast 0.01}]
    list [format %.6f [expr {[dict get $s drive] / 1e9}]] [llength [dict get $s runs]] \
        [string match "not within 0.001 of drive/3 after 6 short runs (last +10000 ppm); the settled runs go on from the closest, 3.000000 GHz" [dict get $s how]]
} -result {3.000000 6 1}

# A ring that the drive captures at ratio 4 below 2.95 GHz: from 3 GHz (0.96 GHz, 4 %
# slow) the step to 2.88 GHz reads drive/4, 25 % slow; no run crosses drive/3, and the
# chase ends in a line after its six runs, at the closest, 3 GHz.
test falselock-2.chase_capture4 {a ring captured at ratio 4 below the chase: a line, at the closest run} -body {
    set s [chase_stub 3 1e9 ring_capture4]
    list [format %.6f [expr {[dict get $s drive] / 1e9}]] [string match "not within*closest, 3.000000 GHz" [dict get $s how]]
} -result {3.000000 1}

# Each chase that cannot reach drive/R ends in a line, never a loop, and leaves no drive.
foreach {tag stub pattern} {
    dead     ring_dead              {the ring stopped under the drive at 3.000000 GHz}
    fast5    {ring_fast 0.05}       {the next drive, *, leaves 10 % of 3 f0*}
} {
    test falselock-2.chase_end_$tag "a chase on ring '$tag' ends with a line and no drive" -body {
        set s [chase_stub 3 1e9 $stub]
        list [dict get $s drive] [string match $pattern [dict get $s how]] [expr {[llength [dict get $s runs]] <= 6}]
    } -result {{} 1 1}
}

# The bracket takes the highest drive where the ring runs fast and the lowest where it
# runs slow, whatever the order of the runs (by hand 2.85 and 2.95 GHz).
foreach {tag order} {upward {2.80 2.85 2.95 3.00} downward {3.00 2.95 2.85 2.80} mixed {2.95 2.80 3.00 2.85}} {
    test falselock-3.bracket_$tag "bracket of runs $order GHz, crossing at 2.9 GHz: 2.85 and 2.95" -body {
        set runs [lmap d $order { list [expr {$d * 1e9}] 0.9667e9 }]
        lmap x [heamix::falselock::bracket $runs 3] { format %.2f [expr {$x / 1e9}] }
    } -result {2.85 2.95}
}

# Where the last two runs' secant leaves the bracket, its midpoint. By hand: runs at
# 2.80 GHz (2 % fast), 3.00 GHz (1 % slow), 2.95 GHz (0.99 % slow); the last two give a
# secant at 2.95 - 0.0099 x 0.05 / 0.0001 = -2 GHz, outside the bracket 2.80 to 2.95, so
# 2.875 GHz. Inside it, the secant stands: runs at 2.80 (2 % fast) and 3.00 (1 % slow)
# give 2.80 + 0.02 x 0.2 / 0.03 = 2.933333 GHz.
test falselock-3.next_bisect {a secant outside the bracket gives its midpoint} -body {
    set runs [lmap {d e} {2.80e9 0.02 3.00e9 -0.01 2.95e9 -0.0099} { list $d [expr {$d / 3 * (1 + $e)}] }]
    format %.6f [expr {[heamix::falselock::next_drive $runs 3] / 1e9}]
} -result 2.875000

test falselock-3.next_secant {a secant inside the bracket stands} -body {
    set runs [lmap {d e} {2.80e9 0.02 3.00e9 -0.01} { list $d [expr {$d / 3 * (1 + $e)}] }]
    format %.6f [expr {[heamix::falselock::next_drive $runs 3] / 1e9}]
} -result 2.933333

# ------------------------------------------------------------------------------
# Judgement by settled runs, on stubbed rings: the settled output against the drive
# ------------------------------------------------------------------------------

# The side run first, from the chase's last short run: output above drive/R leans up, below
# leans down, in both orders of the runs before it; a stopped ring or no run leans up; by
# hand, 2.9 GHz / 3 = 0.966667 GHz, so 0.967 GHz lies above it and 0.966 GHz below.
foreach {tag runs ratio want} {
    above       {{3e9 0.96e9} {2.9e9 0.967e9}}  3 1
    below       {{3e9 0.96e9} {2.9e9 0.966e9}}  3 -1
    above_after {{2.8e9 0.97e9} {2.9e9 0.967e9}} 3 1
    below_after {{2.8e9 0.97e9} {2.9e9 0.966e9}} 3 -1
    ratio5_up   {{5e9 1.0037e9}}                5 1
    ratio5_down {{5e9 0.9977e9}}                5 -1
    stopped     {{3e9 0.96e9} {2.9e9 0}}        3 1
    none        {}                              3 1
} {
    test falselock-4.lean_$tag "the first side after short runs {$runs} at ratio $ratio: $want" -body {
        heamix::falselock::lean $runs $ratio
    } -result $want
}

test falselock-4.lean_garbled {a short run whose output is not a number fails} -body {
    heamix::falselock::lean {{3e9 abc}} 3
} -returnCodes error -match glob -result *

# Runs a judgement to its end on a stub from drive d, ratio 3, home 3 GHz; returns the
# ended state.
proc judge_stub {d stub {ratio 3} {lean 1}} {
    set s [heamix::falselock::judge_start $ratio $d [expr {$ratio * 1e9}] $lean]
    for {set k 0} {$k < 10} {incr k} {
        set ds [heamix::falselock::judge_next $s]
        if {![llength $ds]} { return $s }
        set s [heamix::falselock::judge_advance $s [lmap x $ds { list $x [{*}$stub $x] }]]
    }
    error "the judgement did not end in 10 rounds"
}
# A stub ring whose output misses drive/3 by m ppm at each drive of a list, else runs
# at 0.96 GHz.
proc ring_at {table d} {
    foreach {x m} $table { if {abs($d / $x - 1) < 1e-9} { return [expr {$m eq "dead" ? 0 : $x / 3 * (1 + 1e-6 * $m)}] } }
    return 0.96e9
}

# By hand, 4.5 tau of the narrowest lock: 4.5 / (2 pi 3 0.0005) = 477.5 and
# 4.5 / (2 pi 5 0.0005) = 286.5 periods, rounded up.
test falselock-4.settle {settling of the judged runs: 478 periods at ratio 3, 287 at ratio 5} -body {
    list [heamix::falselock::settle 3] [heamix::falselock::settle 5]
} -result {478 287}

# A free ring moved to 0.96 GHz: from the chase's 2.8803 GHz (+1000 ppm... short runs
# read it so) the settled run misses drive/3 by -104 ppm, so the next drive is 3 x
# 0.96 GHz = 2.88 GHz, where it follows; each side misses by the step, 250 ppm: no lock,
# in three rounds (1 + 1 + 2 runs).
test falselock-4.judge_free {a free ring: one fixed-point step, the sides miss by the step: no lock} -body {
    set s [judge_stub 2.8803e9 {ring_const 0.96e9}]
    list [dict get $s false] [format %.6f [expr {[dict get $s centre] / 1e9}]] [llength [dict get $s runs]] [dict get $s why]
} -result {0 2.880000 4 {the output follows the drive at D but at neither side}}

# A lock from 2.8795 to 2.8815 GHz (0.07 %) around the free ring; the upper side runs
# first (lean +1), the lower only when the upper does not follow. From 2.8797 GHz the
# centre follows at once and its upper side, 2.88042 GHz, lies inside: a false lock in two
# runs. From 2.8812 GHz the upper side (2.88192) lies beyond and the lower (2.88048)
# inside: three runs. From 2.8803 GHz both lie inside (2.87958 and 2.88102): the upper
# decides, two runs. From 2.8790 GHz, below the lock, the free ring's step lands on 2.88
# GHz, inside, whose upper side (2.88072) lies inside: three runs.
foreach {tag d at n} {upper 2.8797e9 {D + step} 2 lower 2.8812e9 {D - step} 3 both 2.8803e9 {D + step} 2
                      outside 2.8790e9 {D + step} 3} {
    test falselock-4.judge_lock_$tag "a lock 2.8795 to 2.8815 GHz, from $d Hz: a false lock at $at in $n runs" -body {
        set s [judge_stub $d {ring_lock 2.8795e9 2.8815e9 0.96e9}]
        list [dict get $s false] [dict get $s why] [llength [dict get $s runs]]
    } -result [list 1 "the output follows the drive at D and at $at" $n]
}

# The lean in the other order: the lower side first. From 2.8812 GHz the lower side
# (2.88048) lies inside: two runs; from 2.8797 GHz the lower (2.87898) lies below the lock
# and the upper (2.88042) inside: three runs.
foreach {tag d at n} {lower 2.8812e9 {D - step} 2 upper 2.8797e9 {D + step} 3} {
    test falselock-4.judge_lean_down_$tag "leaning down, from $d Hz: a false lock at $at in $n runs" -body {
        set s [judge_stub $d {ring_lock 2.8795e9 2.8815e9 0.96e9} 3 -1]
        list [dict get $s false] [dict get $s why] [llength [dict get $s runs]]
    } -result [list 1 "the output follows the drive at D and at $at" $n]
}

# The follow tolerance, 100 ppm, just inside and just past at each side, both senses;
# the centre likewise (past it, the next drive is the output's own: the stub reads the
# free ring there, and it follows).
foreach {tag table want} {
    lo_in     {3e9 0 2.99925e9 99 3.00075e9 -250}   1
    lo_past   {3e9 0 2.99925e9 101 3.00075e9 -250}  0
    lo_in_neg {3e9 0 2.99925e9 -99 3.00075e9 -250}  1
    hi_in     {3e9 0 2.99925e9 250 3.00075e9 -99}   1
    hi_past   {3e9 0 2.99925e9 250 3.00075e9 -101}  0
    hi_in_pos {3e9 0 2.99925e9 250 3.00075e9 99}    1
    side_dead {3e9 0 2.99925e9 dead 3.00075e9 -250} 0
    both      {3e9 0 2.99925e9 3 3.00075e9 -2}      1
} {
    test falselock-4.judge_tol_$tag "centre at 3 GHz following, sides {$table}: false $want" -body {
        set s [judge_stub 3e9 [list ring_at $table]]
        list [dict get $s false] [format %.1f [expr {[dict get $s centre] / 1e9}]]
    } -result [list $want 3.0]
}

test falselock-4.judge_mid_in {a centre 99 ppm off follows: the upper side is next} -body {
    set s [heamix::falselock::judge_advance [heamix::falselock::judge_start 3 3e9 3e9] [list [list 3e9 [expr {1e9 * (1 + 99e-6)}]]]]
    list [dict get $s phase] [format %.1f [lindex [dict get $s next] 0]]
} -result {first 3000750000.0}

test falselock-4.judge_mid_past {a centre 101 ppm off does not: the next centre is 3 x its output} -body {
    set s [heamix::falselock::judge_advance [heamix::falselock::judge_start 3 3e9 3e9] [list [list 3e9 [expr {1e9 * (1 + 101e-6)}]]]]
    list [dict get $s phase] [format %.1f [lindex [dict get $s next] 0]]
} -result {centre 3000303000.0}

# Undecided ends count: a ring that stops at the centre; a ring whose settled output
# never meets drive/3 (always 1 % fast: each step runs away); a step that leaves 10 %
# of 3 f0.
foreach {tag stub d pattern} {
    mid_dead  ring_dead          3e9    {undecided, counted: the ring stopped under the settled drive at 3.000000 GHz}
    mid_fast  {ring_fast 0.01}   3e9    {undecided, counted: no settled run within 0.0001 of drive/3 in 4 steps}
    mid_span  {ring_fast 0.06}   3.15e9 {undecided, counted: the next settled drive, *, leaves 10 % of 3 f0}
} {
    test falselock-4.judge_$tag "a judgement on ring '$tag' ends undecided, counted" -body {
        set s [judge_stub $d $stub]
        list [dict get $s false] [string match $pattern [dict get $s why]]
    } -result {1 1}
}

# The lower side after the upper, so that the words read upward in drive, not in the order run.
test falselock-4.runs_words {the settled runs in words, upward in drive, with each miss} -body {
    set s [judge_stub 3e9 {ring_at {3e9 20 2.99925e9 40 3.00075e9 -240}}]
    heamix::falselock::runs_words $s
} -result {2.999250 GHz +40 ppm, 3.000000 GHz +20 ppm, 3.000750 GHz -240 ppm}

cleanupTests
