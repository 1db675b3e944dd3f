# ==============================================================================
# falselock.tcl  False locks at ratio 3 and 5: the drives and the rules
# ==============================================================================
# The plan, section 5.3 step 4, and the design review, DR2, DR16, SR1 and SR5.

namespace eval heamix::falselock {
    # Drives near the free-running frequency f0, as shares of f0 (SR1).
    variable near_f0 0.02
    # A drive's output target fdrive/ratio closer to f0 than this share cannot
    # tell a pull from a free-running ring (DR2); the two-kick test covers it.
    variable target_min 2e-3
    # Two-kick test: the second run's kick comes a quarter output period later,
    # so a free-running ring's phase moves 90 degrees: 30 from the nearest
    # multiple of 120 at ratio 3, 18 from one of 72 at ratio 5. A lock returns
    # to a multiple, within repeat_tol; a free ring keeps the kick's shift, within
    # repeat_tol; any other shift is undecided.
    variable repeat_tol 9.0
}

# ------------------------------------------------------------------------------
# Drives
# ------------------------------------------------------------------------------

# The false-lock drives of a divide-by-4 band: {name ratio fdrive fo_target ...}
# at output frequencies fin_lo/4, the quarter points, fin_hi/4 and f0 (1 -/+ 0.02),
# each driven at 3 and 5 times.
proc heamix::falselock::drives {fin_lo fin_hi f0} {
    variable near_f0
    set span [expr {$fin_hi - $fin_lo}]
    set outs [list lo [expr {$fin_lo / 4}] \
        q1 [expr {($fin_lo + $span / 4) / 4}] \
        q3 [expr {($fin_lo + 3 * $span / 4) / 4}] \
        hi [expr {$fin_hi / 4}] \
        f0m [expr {$f0 * (1 - $near_f0)}] \
        f0p [expr {$f0 * (1 + $near_f0)}]]
    set out {}
    foreach {name fo} $outs {
        foreach r {3 5} { lappend out ${name}_x$r $r [expr {$r * $fo}] $fo }
    }
    return $out
}

# Whether a drive can be judged: its target lies at least target_min from f0.
proc heamix::falselock::judged {f0 target} {
    variable target_min
    expr {abs($target / $f0 - 1) >= $target_min}
}

# ------------------------------------------------------------------------------
# Rules
# ------------------------------------------------------------------------------

# The output moved off f0 toward the drive's target: closer to the target than to f0.
proc heamix::falselock::moved {fout f0 target} {
    expr {$fout > 0 && abs($fout - $target) < abs($fout - $f0)}
}

# The verdict on one drive from its point result p (d1, d2, fout as the bench
# gives them) and, when the detectors disagreed, the rerun's with twice the
# window (SR5). Returns {false 0|1 rerun 0|1 disagreements N}. Either detector's
# lock counts when the output moved; a disagreement needs the rerun, and the
# rerun's reading stands, its disagreement counted as a false lock when moved.
proc heamix::falselock::verdict {p f0 target {p2 {}}} {
    set a [dict get $p d1 locked]
    set b [dict get $p d2 locked]
    if {$a == $b} {
        return [list false [expr {$a && [moved [dict get $p fout] $f0 $target]}] rerun 0 disagreements 0]
    }
    if {$p2 eq ""} { return {false 0 rerun 1 disagreements 1} }
    set a2 [dict get $p2 d1 locked]
    set b2 [dict get $p2 d2 locked]
    set lock [expr {($a2 || $b2) && [moved [dict get $p2 fout] $f0 $target]}]
    list false $lock rerun 1 disagreements [expr {1 + ($a2 != $b2)}]
}

# ------------------------------------------------------------------------------
# Two-kick test at exactly 3 f0 and 5 f0 (DR16)
# ------------------------------------------------------------------------------

# The output's phase against the drive, in output degrees (0 to 360), as the
# circular mean over the window's edges: each edge at 360 frac((t - tin) fdrive / ratio).
# Returns "" for a dead ring, as detector 1 reads one.
proc heamix::falselock::phase {r} {
    if {[::heamix::detect::dead $r]} { return "" }
    set t [dict get $r edge]
    set fo [expr {[dict get $r fin] / [dict get $r ratio]}]
    set tin [dict get $r tin]
    set c 0.0
    set s 0.0
    foreach tk $t {
        set x [expr {2 * acos(-1) * ($tk - $tin) * $fo}]
        set c [expr {$c + cos($x)}]
        set s [expr {$s + sin($x)}]
    }
    set deg [expr {atan2($s, $c) * 180 / acos(-1)}]
    expr {$deg < 0 ? $deg + 360 : $deg}
}

# The two runs' phase difference, folded to within half of 360/ratio of a
# multiple of 360/ratio; "" when either ring had no phase.
proc heamix::falselock::shift {phase1 phase2 ratio} {
    if {$phase1 eq "" || $phase2 eq ""} { return "" }
    set m [expr {360.0 / $ratio}]
    set d [expr {fmod($phase2 - $phase1, $m)}]
    if {$d < 0} { set d [expr {$d + $m}] }
    if {$d > $m / 2} { set d [expr {$d - $m}] }
    return $d
}

# The phase returned within repeat_tol of a multiple of 360/ratio though the
# kick moved a quarter period.
proc heamix::falselock::repeats {phase1 phase2 ratio} {
    variable repeat_tol
    set d [shift $phase1 $phase2 $ratio]
    expr {$d ne "" && abs($d) < $repeat_tol}
}

# The phase kept the kick's quarter period, as a free ring's does: within
# repeat_tol of 90 degrees folded to the ratio (30 at ratio 3, 18 at ratio 5).
# A shift that neither repeats nor keeps the kick is undecided (a ring still
# pulling in over the window), and the caller counts it.
proc heamix::falselock::keeps_kick {phase1 phase2 ratio} {
    variable repeat_tol
    set d [shift $phase1 $phase2 $ratio]
    if {$d eq ""} { return 0 }
    set free [expr {abs([shift 0 90 $ratio])}]
    expr {abs(abs($d) - $free) < $repeat_tol}
}

# The verdict on a pair of runs at exactly ratio times f0, from their point
# results: {false 0|1 why text}. A phase against the drive exists only where the
# output holds drive/ratio, so a run counts as held when either detector reads a
# lock. Held in both: a lock when the phase repeats, else a ring running free at
# drive/ratio (DR2), but only when the shift is the kick's own; any other shift
# is undecided and counted. Held in one run only: counted, since a ring free at
# drive/ratio would read alike in both. Held in neither: the output is not at
# drive/ratio (the drive moves f0 too), and no phase is read. Held in both with
# no phase read in a run: undecided, so counted, naming the run.
proc heamix::falselock::two_kick {p1 p2 ratio} {
    set held [lmap p [list $p1 $p2] { expr {[dict get $p d1 locked] || [dict get $p d2 locked]} }]
    switch -- [join $held ""] {
        00 { return {false 0 why "output not held at drive/ratio in either run"} }
        01 - 10 { return {false 1 why "held at drive/ratio in one run of the two"} }
    }
    foreach p [list $p1 $p2] k {1 2} {
        if {[dict get $p phase] eq ""} {
            set run [expr {[dict exists $p folder] ? "run [dict get $p folder]" : "run $k of the two"}]
            return [list false 1 why "held at drive/ratio, but $run gave no phase: undecided, counted"]
        }
    }
    set m [expr {360.0 / $ratio}]
    lassign [list [dict get $p1 phase] [dict get $p2 phase]] a b
    set d [shift $a $b $ratio]
    if {[repeats $a $b $ratio]} {
        return [list false 1 why [format "phase repeats: moved %.1f deg modulo %g deg" $d $m]]
    }
    if {[keeps_kick $a $b $ratio]} {
        return [list false 0 why [format "free at drive/ratio: phase moved %.1f deg modulo %g deg, as the kick" $d $m]]
    }
    list false 1 why [format "undecided, counted: phase moved %.1f deg modulo %g deg, neither repeating nor\
        keeping the kick's %.0f deg" $d $m [expr {abs([shift 0 90 $ratio])}]]
}
