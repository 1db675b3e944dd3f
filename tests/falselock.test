# ==============================================================================
# falselock.test  Tests of the false-lock drives and rules
# ==============================================================================

package require tcltest 2
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require heamix
source [file join $root tests helpers.tcl]

set cases [file join $root tests cases]

# A point result as the bench gives it: each detector's verdict and fout.
proc pt {d1 d2 fout} { dict create d1 [dict create locked $d1] d2 [dict create locked $d2] fout $fout }

# ------------------------------------------------------------------------------
# Drives
# ------------------------------------------------------------------------------

# By hand, band 3.8 to 4.2 GHz and f0 1.01 GHz: output frequencies 0.95, 0.975,
# 1.025 and 1.05 GHz over the band, 0.9898 and 1.0302 GHz near f0; drives 3 and 5 times.
test falselock-1.drives {twelve drives at 3 and 5 times six output frequencies} -body {
    lmap {tag r fd fo} [heamix::falselock::drives 3.8e9 4.2e9 1.01e9] {
        format "%s %d %.5g %.5g" $tag $r [expr {$fd / 1e9}] [expr {$fo / 1e9}]
    }
} -result {{lo_x3 3 2.85 0.95} {lo_x5 5 4.75 0.95} {q1_x3 3 2.925 0.975} {q1_x5 5 4.875 0.975} {q3_x3 3 3.075 1.025} {q3_x5 5 5.125 1.025} {hi_x3 3 3.15 1.05} {hi_x5 5 5.25 1.05} {f0m_x3 3 2.9694 0.9898} {f0m_x5 5 4.949 0.9898} {f0p_x3 3 3.0906 1.0302} {f0p_x5 5 5.151 1.0302}}

# Just inside and just past target_min (0.2 % of f0), above and below f0 (DR2).
foreach {target want} {1.0021e9 1 0.9979e9 1 1.0019e9 0 0.9981e9 0 1e9 0} {
    test falselock-1.judged_$target "a drive whose target is $target Hz, f0 1 GHz: judged $want" -body {
        heamix::falselock::judged 1e9 $target
    } -result $want
}

# ------------------------------------------------------------------------------
# Rules: moved toward the target, either detector's lock, reruns (SR5)
# ------------------------------------------------------------------------------

# {fout target want}: targets above and below f0 = 1 GHz.
foreach {fout target want} {
    1.05e9  1.05e9 1   0.95e9  0.95e9 1
    1.0e9   1.05e9 0   1.0e9   0.95e9 0
    1.026e9 1.05e9 1   1.024e9 1.05e9 0
    0.974e9 0.95e9 1   0.976e9 0.95e9 0
    0       0.95e9 0
} {
    test falselock-2.moved_${fout}_$target "fout $fout toward target $target from f0 1 GHz: $want" -body {
        heamix::falselock::moved $fout 1e9 $target
    } -result $want
}

# {tag first-run rerun want}: want is {false rerun disagreements}.
foreach {tag p p2 want} {
    both_locked     {1 1 1.05e9} {}           {false 1 rerun 0 disagreements 0}
    both_free       {1 1 1.0e9}  {}           {false 0 rerun 0 disagreements 0}
    both_unlocked   {0 0 1.02e9} {}           {false 0 rerun 0 disagreements 0}
    d1_only_first   {1 0 1.05e9} {}           {false 0 rerun 1 disagreements 1}
    d2_only_first   {0 1 1.05e9} {}           {false 0 rerun 1 disagreements 1}
    d1_only_again   {1 0 1.05e9} {1 0 1.05e9} {false 1 rerun 1 disagreements 2}
    d2_only_again   {0 1 1.05e9} {0 1 1.05e9} {false 1 rerun 1 disagreements 2}
    d1_rerun_clear  {1 0 1.05e9} {0 0 1.03e9} {false 0 rerun 1 disagreements 1}
    d2_rerun_locked {0 1 1.05e9} {1 1 1.05e9} {false 1 rerun 1 disagreements 1}
    d1_again_free   {1 0 1.0e9}  {1 0 1.0e9}  {false 0 rerun 1 disagreements 2}
} {
    test falselock-2.verdict_$tag "verdict, target 1.05 GHz, f0 1 GHz: $tag" -body {
        set a [pt {*}$p]
        if {$p2 eq ""} {
            heamix::falselock::verdict $a 1e9 1.05e9
        } else {
            heamix::falselock::verdict $a 1e9 1.05e9 [pt {*}$p2]
        }
    } -result $want
}

# ------------------------------------------------------------------------------
# Two-kick test at exactly 3 f0 (DR16), on fixtures made by ngspice from plain sources
# ------------------------------------------------------------------------------

proc fixture_phase {name} {
    heamix::falselock::phase [heamix::detect::read [file join $::cases fixture_$name.out]]
}

# By hand: the locked pair's second run sits one drive period (120 output degrees)
# later, so its phase repeats modulo 120; the free pair's second run is a quarter
# period later, 90 degrees, 30 from the nearest multiple of 120. Both rings read
# locked by both detectors, which is why the phase, not the detectors, decides.
test falselock-3.locked3 {a ring locked at ratio 3: the phase repeats modulo 120; a false lock} -body {
    set s [heamix::falselock::shift [fixture_phase lock3a] [fixture_phase lock3b] 3]
    list [expr {abs($s) < 0.5}] [heamix::falselock::repeats [fixture_phase lock3a] [fixture_phase lock3b] 3]
} -result {1 1}

test falselock-3.free3 {a ring free at exactly drive/3: the quarter-period kick stays; no lock} -body {
    set s [heamix::falselock::shift [fixture_phase free3a] [fixture_phase free3b] 3]
    list [format %.1f $s] [heamix::falselock::repeats [fixture_phase free3a] [fixture_phase free3b] 3]
} -result {-30.0 0}

# By hand, the first run of each pair: sin(w t + 0.7) rises at w t = 2 pi k - 0.7,
# 319.9 degrees after a drive crossing at a multiple of 1 ns; the drive's first rising
# crossing in the window is 1/3 ns later (at 52 ns it sits on zero), so 199.9 degrees.
test falselock-3.phase_hand {the phase of the free pair's first run against a hand reading} -body {
    format %.1f [fixture_phase free3a]
} -result 199.9

# The pairs as the bench reads them: both detectors and the phase of each run.
proc fixture_point {name} {
    set r [heamix::detect::read [file join $::cases fixture_$name.out]]
    dict replace [heamix::detect::both $r] phase [heamix::falselock::phase $r]
}

test falselock-3.two_kick_locked {the locked pair through the two-kick rule: a false lock} -body {
    set v [heamix::falselock::two_kick [fixture_point lock3a] [fixture_point lock3b] 3]
    list [dict get $v false] [string match "phase repeats*" [dict get $v why]]
} -result {1 1}

test falselock-3.two_kick_free {the pair free at exactly drive/3 through the two-kick rule: no false lock} -body {
    set v [heamix::falselock::two_kick [fixture_point free3a] [fixture_point free3b] 3]
    list [dict get $v false] [dict get $v why]
} -result {0 {free at drive/ratio: phase moved -30.0 deg modulo 120 deg, as the kick}}

# Held means either detector reads a lock; phases 10 and 11 degrees would repeat.
foreach {tag h1 h2 want} {
    neither {0 0} {0 0} 0
    first   {1 0} {0 0} 1
    second  {0 0} {0 1} 1
    both    {1 0} {0 1} 1
} {
    test falselock-3.held_$tag "two-kick runs held by detectors {$h1} and {$h2}, phases alike: false $want" -body {
        set p1 [dict replace [pt {*}$h1 1e9] phase 10.0]
        set p2 [dict replace [pt {*}$h2 1e9] phase 11.0]
        dict get [heamix::falselock::two_kick $p1 $p2 5] false
    } -result $want
}

test falselock-3.held_apart {held in both runs, phases 90 degrees apart at ratio 5 (18 from 72): no false lock} -body {
    set p1 [dict replace [pt 1 1 1e9] phase 10.0]
    set p2 [dict replace [pt 1 1 1e9] phase 100.0]
    dict get [heamix::falselock::two_kick $p1 $p2 5] false
} -result 0

# Held in both runs, yet a run gave no phase: undecided, so it counts, naming the run,
# whichever run lacks it.
foreach {tag ph1 ph2 run} {first {} 11.0 /r/01_exact_x3_kick1 second 10.0 {} /r/02_exact_x3_kick2} {
    test falselock-3.no_phase_$tag "held in both runs, no phase in the $tag: a false lock naming that run" -body {
        set p1 [dict replace [pt 1 1 1e9] phase $ph1 folder /r/01_exact_x3_kick1]
        set p2 [dict replace [pt 1 0 1e9] phase $ph2 folder /r/02_exact_x3_kick2]
        set v [heamix::falselock::two_kick $p1 $p2 3]
        list [dict get $v false] [string match "*run $run gave no phase*" [dict get $v why]]
    } -result {1 1}
}

test falselock-3.both_detectors {both rings of the pairs read locked by the detectors} -body {
    lmap n {lock3a lock3b free3a free3b} {
        dict get [heamix::detect::both [heamix::detect::read [file join $cases fixture_$n.out]]] locked
    }
} -result {1 1 1 1}

# {phase1 phase2 ratio shift repeats}: folding at ratio 3 and 5, either order,
# just inside and just past repeat_tol (9 degrees).
foreach {a b r want rep} {
    10  100 3 -30.0 0
    100 10  3 30.0  0
    10  100 5 18.0  0
    100 10  5 -18.0 0
    10  250 5 24.0  0
    10  18.9 3 8.9  1
    10  19.1 3 9.1  0
    18.9 10 5 -8.9  1
    19.1 10 5 -9.1  0
    350 5   3 15.0  0
    5   359 3 -6.0  1
} {
    test falselock-4.shift_${a}_${b}_$r "phases $a then $b at ratio $r: shift $want, repeats $rep" -body {
        list [format %.1f [heamix::falselock::shift $a $b $r]] [heamix::falselock::repeats $a $b $r]
    } -result [list $want $rep]
}

# A free ring keeps the kick's shift within 9 degrees: 30 at ratio 3, 18 at ratio 5, either
# sign, each bound just inside and just past. {phase2 ratio keeps}, phase1 0.
foreach {b r want} {
    21.1 3 1   20.9 3 0   -21.1 3 1   -20.9 3 0   38.9 3 1   39.1 3 0   30 3 1   12 3 0
    9.1  5 1   8.9  5 0   -9.1  5 1   26.9  5 1   27.1 5 0   18 5 1
} {
    test falselock-4.keeps_${b}_$r "phases 0 then $b at ratio $r: keeps the kick $want" -body {
        heamix::falselock::keeps_kick 0 $b $r
    } -result $want
}

# Held in both runs, the phase neither repeating nor keeping the kick (12 degrees at ratio
# 3, as the ss_hot pair of the lock bench record, section 8): undecided, counted; in the
# other order of the runs too.
foreach {tag a b} {forward 10.0 22.0 backward 22.0 10.0} {
    test falselock-3.undecided_$tag "held in both, phases $a and $b at ratio 3: undecided, a false lock" -body {
        set v [heamix::falselock::two_kick [dict replace [pt 1 1 1e9] phase $a] [dict replace [pt 1 1 1e9] phase $b] 3]
        list [dict get $v false] [string match "undecided, counted*" [dict get $v why]]
    } -result {1 1}
}

test falselock-4.no_ring {a run with no ring has no phase, and never repeats} -body {
    set r [heamix::detect::read [file join $cases fixture_dead.out]]
    list [heamix::falselock::phase $r] [heamix::falselock::repeats "" 10 3] [heamix::falselock::shift 10 "" 3]
} -result {{} 0 {}}

cleanupTests
