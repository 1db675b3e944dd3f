# ==============================================================================
# falselock.tcl  False locks at ratio 3 and 5: the chase under drive and the judgement
# ==============================================================================
# The plan, section 5.3 step 4, and the project's design review, R4-1, R4-4 to R4-6.
# A drive near 3 f0 or 5 f0 moves the ring itself (on the second cell -4 % and +0.5 %
# at tt), so a ratio-R lock lies where drive/R meets the ring's frequency under that
# drive. The chase finds that drive by secant steps on short runs, to within what short
# runs can tell: near a narrow lock the ring is still pulling in over their window, and
# their readings there scatter by up to 0.2 %. Settled runs then step on to a drive D
# where the output follows the drive (within follow_tol of D/R), and run a step each
# side of it. At D a ring with no lock runs at D/R by construction (DR2,
# everywhere), so D alone decides nothing; a free ring's frequency hardly moves with
# the drive, so a step to either side leaves it about the step off drive/R, where a
# locked ring stays on it.

namespace eval heamix::falselock {
    variable ratios {3 5}
    # The narrowest false lock the row resolves, as a share of the drive: 0.1 %, the
    # width that the fourth design review's long runs found on the second cell (R4-1:
    # three drives 0.05 % apart, each holding the ring).
    variable narrowest 1e-3
    # The sides lie a quarter of that width from D: a lock at least that wide that holds
    # D holds a side too, at least a quarter of its width inside each edge.
    variable side_step 2.5e-4
    # The output follows the drive where its frequency lies within follow_tol of
    # drive/R. A free ring that follows at D misses by at least the side step less
    # follow_tol at a side, 150 ppm, while its frequency moves with the drive by less
    # than a fifth of drive/R's own move (R4-4).
    variable follow_tol 1e-4
    # Chase: short runs, at most chase_steps, until the output lies within chase_tol of
    # drive/R, every drive within chase_span of R f0.
    variable chase_tol   1e-3
    variable chase_steps 6
    variable chase_span  0.1
    # Settled runs: at most settled_steps at the centre, stepped as the chase steps,
    # before the centre is undecided.
    variable settled_steps 4
    # Settled runs, sized by Adler from the narrowest lock: at its centre it settles with
    # tau = 1 / (2 pi R narrowest/2) output periods (106 at ratio 3, 64 at ratio 5), a
    # quarter of its width from its edge with 1.15 tau. Settling settle_tau times tau
    # (478 and 287 periods), then a window of judged_window periods.
    variable settle_tau    4.5
    variable judged_window 200
}

# ------------------------------------------------------------------------------
# Frequency
# ------------------------------------------------------------------------------

# The output frequency from its rising edges in a window, by a least-squares line
# through edge time against edge count: a ring pulled but not locked carries a phase
# ripple at the beat, which a first-to-last reading keeps and the line averages.
# Returns 0 with fewer than three edges.
proc heamix::falselock::frequency {edges} {
    set n [llength $edges]
    if {$n < 3} { return 0 }
    set t0 [lindex $edges 0]
    set km [expr {($n - 1) / 2.0}]
    set tm 0.0
    foreach t $edges { set tm [expr {$tm + ($t - $t0)}] }
    set tm [expr {$tm / $n}]
    set sxy 0.0
    set sxx 0.0
    set k 0
    foreach t $edges {
        set sxy [expr {$sxy + ($k - $km) * ($t - $t0 - $tm)}]
        set sxx [expr {$sxx + ($k - $km) ** 2}]
        incr k
    }
    if {$sxy <= 0} { return 0 }
    expr {$sxx / $sxy}
}

# The output frequency of a run's results (detect::read), by the line above; 0 for
# a ring that detector 1 reads as dead.
proc heamix::falselock::output_frequency {r} {
    if {[::heamix::detect::dead $r]} { return 0 }
    frequency [dict get $r edge]
}

# The output's miss of drive/ratio, as a share: positive when the ring runs fast.
# A dead ring (fout 0) misses by -1.
proc heamix::falselock::miss {drive fout ratio} {
    expr {$fout * $ratio / $drive - 1}
}

# ------------------------------------------------------------------------------
# Chase
# ------------------------------------------------------------------------------

# A chase's first state: the drive at ratio times the idle f0.
proc heamix::falselock::chase_start {ratio f0} {
    dict create ratio $ratio f0 $f0 next [expr {$ratio * $f0}] runs {} done 0 how "" drive ""
}

# The drive a chase runs next, or "" when it has ended.
proc heamix::falselock::chase_next {s} {
    expr {[dict get $s done] ? "" : [dict get $s next]}
}

# A chase's state after the run at its next drive read fout. It ends converged
# (within chase_tol); or when the steps run out, at the closest run's drive, with a
# line; or with a line and no drive: the ring stopped, or the drive left chase_span of
# ratio f0.
proc heamix::falselock::chase_advance {s drive fout} {
    variable chase_tol
    variable chase_steps
    variable chase_span
    set r [dict get $s ratio]
    dict lappend s runs [list $drive $fout]
    set n [llength [dict get $s runs]]
    if {$fout <= 0} {
        return [dict replace $s done 1 how [format "the ring stopped under the drive at %.6f GHz" [expr {$drive / 1e9}]]]
    }
    set e [miss $drive $fout $r]
    if {abs($e) <= $chase_tol} {
        return [dict replace $s done 1 drive $drive how [format "converged in %d short run%s" $n [expr {$n == 1 ? "" : "s"}]]]
    }
    if {$n >= $chase_steps} {
        # The settled runs go on from the closest short run.
        set best [lindex [lsort -real -index 0 [lmap run [dict get $s runs] { lassign $run dd ff
            list [expr {abs([miss $dd $ff $r])}] $dd }]] 0 1]
        return [dict replace $s done 1 drive $best how [format "not within %g of drive/%d after %d short runs (last\
            %+.0f ppm); the settled runs go on from the closest, %.6f GHz" $chase_tol $r $n [expr {1e6 * $e}] \
            [expr {$best / 1e9}]]]
    }
    set next [next_drive [dict get $s runs] $r]
    set home [expr {$r * [dict get $s f0]}]
    if {abs($next / $home - 1) > $chase_span} {
        return [dict replace $s done 1 how [format "the next drive, %.6f GHz, leaves %g %% of %d f0: the ring\
            follows another ratio or none near there" [expr {$next / 1e9}] [expr {100 * $chase_span}] $r]]
    }
    dict replace $s next $next
}

# The next drive from the runs so far, {drive fout} each, in the order run. After
# the first run: ratio times the ring's frequency under that drive. Then the secant
# through the last two runs; where runs lie on both sides of drive/ratio (a bracket:
# the highest drive where the ring runs fast, the lowest where it runs slow), a
# secant point outside the bracket gives way to its midpoint, as at a jump where
# another ratio captures the ring.
proc heamix::falselock::next_drive {runs r} {
    lassign [lindex $runs end] d2 f2
    if {[llength $runs] < 2} { return [expr {$r * $f2}] }
    lassign [lindex $runs end-1] d1 f1
    set e1 [miss $d1 $f1 $r]
    set e2 [miss $d2 $f2 $r]
    set x [expr {$e1 == $e2 ? $r * $f2 : $d2 - $e2 * ($d2 - $d1) / ($e2 - $e1)}]
    lassign [bracket $runs $r] dl dh
    if {$dl eq "" || $dh eq ""} { return $x }
    if {$x > min($dl, $dh) && $x < max($dl, $dh)} { return $x }
    expr {($dl + $dh) / 2}
}

# The bracket of the crossing in the runs: {highest drive where the ring runs fast,
# lowest drive where it runs slow}; "" for a side with no run.
proc heamix::falselock::bracket {runs r} {
    set lo ""
    set hi ""
    foreach run $runs {
        lassign $run d f
        set e [miss $d $f $r]
        if {$e > 0 && ($lo eq "" || $d > $lo)} { set lo $d }
        if {$e < 0 && ($hi eq "" || $d < $hi)} { set hi $d }
    }
    list $lo $hi
}

# ------------------------------------------------------------------------------
# Judgement: settled runs at the chased drive
# ------------------------------------------------------------------------------

# Settling of a judged run at a ratio, in output periods (see settle_tau).
proc heamix::falselock::settle {ratio} {
    variable settle_tau
    variable narrowest
    expr {int(ceil($settle_tau / (2 * acos(-1) * $ratio * $narrowest / 2)))}
}

# The output follows the drive: within follow_tol of drive/ratio.
proc heamix::falselock::follows {drive fout ratio} {
    variable follow_tol
    expr {$fout > 0 && abs([miss $drive $fout $ratio]) <= $follow_tol}
}

# The side a judgement runs first, from the chase's short runs ({drive fout} each, in
# the order run): the sense in which the last run placed drive/R's crossing, since the
# output under drive falls less steeply than drive/R rises. Output above drive/R: the
# crossing lies at a higher drive, +1; below, -1; a stopped ring or no run, +1.
proc heamix::falselock::lean {runs ratio} {
    if {![llength $runs]} { return 1 }
    lassign [lindex $runs end] d f
    expr {$f > 0 && [miss $d $f $ratio] < 0 ? -1 : 1}
}

# A judgement's first state, at the chase's drive; home is ratio f0, the centre of
# chase_span.
proc heamix::falselock::judge_start {ratio drive home {lean 1}} {
    dict create ratio $ratio home $home next [list $drive] phase centre runs {} centre "" \
        lean [expr {$lean < 0 ? -1 : 1}] done 0 false 0 why ""
}

# The drives a judgement runs next (one at the centre, or a side); {} when done.
proc heamix::falselock::judge_next {s} {
    expr {[dict get $s done] ? {} : [dict get $s next]}
}

# A side of the centre d: sense +1 is D + step, -1 is D - step.
proc heamix::falselock::side {d sense} {
    variable side_step
    expr {$d * (1 + $sense * $side_step)}
}

proc heamix::falselock::side_words {sense} { expr {$sense > 0 ? "D + step" : "D - step"} }

# A judgement's state after its next drives' settled runs, {drive fout} each. At the
# centre: where the output follows, a side is next; else the next drive as the chase
# takes it (next_drive: after one run the drive whose drive/R is its output frequency,
# then secant steps), at most settled_steps in all, within chase_span of home. The
# sides run one at a time, first the one the state leans to (judge_start's lean: the
# sense in which the chase's last short run placed drive/R's crossing, where a lock
# that holds D most likely reaches); a false lock as soon as one follows, no lock when
# neither does. Undecided ends (a stopped ring, no centre found) are false locks too,
# since an undecided result is never a pass.
proc heamix::falselock::judge_advance {s results} {
    variable settled_steps
    variable chase_span
    set r [dict get $s ratio]
    foreach run $results { dict lappend s runs $run }
    lassign [lindex $results 0] d f
    set lean [dict get $s lean]
    switch -- [dict get $s phase] {
        centre {
            if {[follows $d $f $r]} {
                return [dict replace $s centre $d phase first next [list [side $d $lean]]]
            }
            if {$f <= 0} {
                return [undecided $s [format "the ring stopped under the settled drive at %.6f GHz" [expr {$d / 1e9}]]]
            }
            set n [llength [dict get $s runs]]
            set next [next_drive [dict get $s runs] $r]
            if {$n >= $settled_steps} {
                return [undecided $s [format "no settled run within %g of drive/%d in %d steps" \
                    $::heamix::falselock::follow_tol $r $n]]
            }
            if {abs($next / [dict get $s home] - 1) > $chase_span} {
                return [undecided $s [format "the next settled drive, %.6f GHz, leaves %g %% of %d f0" \
                    [expr {$next / 1e9}] [expr {100 * $chase_span}] $r]]
            }
            return [dict replace $s next [list $next]]
        }
        first {
            if {[follows $d $f $r]} {
                return [dict replace $s done 1 false 1 why "the output follows the drive at D and at [side_words $lean]"]
            }
            return [dict replace $s phase second next [list [side [dict get $s centre] [expr {-$lean}]]]]
        }
        second {
            if {[follows $d $f $r]} {
                return [dict replace $s done 1 false 1 why "the output follows the drive at D and at [side_words [expr {-$lean}]]"]
            }
            return [dict replace $s done 1 false 0 why "the output follows the drive at D but at neither side"]
        }
    }
}

proc heamix::falselock::undecided {s why} {
    dict replace $s done 1 false 1 why "undecided, counted: $why"
}

# A judgement's settled runs in words: each drive and its output's miss of drive/R.
proc heamix::falselock::runs_words {s} {
    set r [dict get $s ratio]
    join [lmap run [lsort -real -index 0 [dict get $s runs]] { lassign $run d f
        format "%.6f GHz %s" [expr {$d / 1e9}] [expr {$f > 0 ? [format "%+.0f ppm" [expr {1e6 * [miss $d $f $r]}]] : "dead"}] }] {, }
}
