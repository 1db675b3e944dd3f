# ==============================================================================
# band.tcl  Searches of the lock bench: the VTUNE trim and the band's edges
# ==============================================================================
# Both searches call the simulator through a command prefix, so the tests can
# give them a stubbed circuit with its trim and edges at known places.

namespace eval heamix::band {
    # Edges are found to 0.25 % of fin: at 1 % the last locked point reads a band
    # up to 2 % narrow, and a row at its limit flips on a 0.02 % shift (DR17).
    variable resolution 0.0025
    # Grid outward from fin: 8 steps of 4 % of fin reach 32 %, past a 30 % edge
    # (DR15); from a 4 % step, four halvings reach 0.25 %. With a stored edge the
    # step is a third of its distance from fin, and never below 1 %.
    variable grid_steps     8
    variable grid_step      0.04
    variable grid_step_min  0.01
    # Trim by secant steps on VTUNE: at most trim_steps free-running runs, done
    # when f0 is within trim_tol of its target. Eight: a sized dict's search starts at the
    # model's trim, where the ring may not run (studies/model), and spends two or three
    # runs finding where it does.
    variable trim_steps     8
    variable trim_tol       0.002
}

# ------------------------------------------------------------------------------
# Edges
# ------------------------------------------------------------------------------

# The band around fin. lockcmd is a command prefix; called with a list of input
# frequencies it returns a list of 0|1, locked at each (the bench runs them at
# once). stored is {} or a dict that may hold lo and hi, edges from the long form:
# they only say where to look. fin_locked is the verdict at fin where the caller
# has run it already, else "". Returns a dict:
#   empty 1                      fin itself does not lock
#   empty 0 lo F hi F how {lo WORDS hi WORDS}
# how is 'stored' (locked at the stored edge and at the grid's points inside it,
# unlocked one step beyond), 'grid and bisection', 'grid end' (locked at the last
# grid point: the band reaches past the grid, and the edge is a bound), or
# 'stored edge failed (WHY), then ...' with the search that followed. bound {lo 0|1
# hi 0|1} marks each side whose edge was not found (grid end).
proc heamix::band::edges {fin lockcmd stored {fin_locked ""}} {
    if {$fin_locked eq ""} { set fin_locked [lindex [ask $lockcmd [list $fin]] 0] }
    if {!$fin_locked} { return {empty 1} }
    set sides [start $fin $stored]
    # Each round runs the next points of both sides together.
    while 1 {
        set pts {}
        set owners {}
        dict for {side s} $sides {
            foreach f [next_points $fin $s] {
                lappend pts $f
                lappend owners $side
            }
        }
        if {![llength $pts]} break
        set res [ask $lockcmd $pts]
        foreach side {lo hi} {
            set mine {}
            foreach o $owners f $pts l $res { if {$o eq $side} { lappend mine $f $l } }
            if {[llength $mine]} { dict set sides $side [advance $fin [dict get $sides $side] $mine] }
        }
    }
    set out {empty 0}
    dict for {side s} $sides {
        dict set out $side [dict get $s edge]
        dict set out how $side [dict get $s how]
        dict set out bound $side [expr {[dict exists $s bound] && [dict get $s bound]}]
    }
    return $out
}

# Each side's first state: {lo S hi S}. A stored edge on the wrong side of fin is
# not looked at.
proc heamix::band::start {fin stored} {
    set sides {}
    foreach side {lo hi} sign {-1 1} {
        set s [dict create sign $sign last $fin]
        if {[dict exists $stored $side] && ($side eq "lo" ? [dict get $stored $side] < $fin
                                                          : [dict get $stored $side] > $fin)} {
            dict set s stored [dict get $stored $side]
        }
        dict set s state [expr {[dict exists $s stored] ? "check" : "grid"}]
        dict set s k 0
        dict set s step [grid_step $fin $s]
        dict set sides $side $s
    }
    return $sides
}

# Runs the stored edges' checks take, both sides: {runs sides-checked}.
proc heamix::band::check_runs {fin stored} {
    set n 0
    set sides 0
    dict for {side s} [start $fin $stored] {
        if {[dict get $s state] ne "check"} continue
        incr n [llength [check_points $fin $s]]
        incr sides
    }
    list $n $sides
}

# The points that check a stored edge, outward from fin: the grid's own points
# inside the edge, since a hole there ends the band the grid would find; the
# edge; one resolution step beyond it.
proc heamix::band::check_points {fin s} {
    variable resolution
    set sign [dict get $s sign]
    set e [dict get $s stored]
    set step [dict get $s step]
    set d [expr {abs($e - $fin) / $fin}]
    set pts {}
    for {set k 1} {$k * $step < $d * (1 - 1e-9)} {incr k} {
        lappend pts [expr {$fin * (1 + $sign * $k * $step)}]
    }
    lappend pts $e [expr {$e + $sign * $resolution * $fin}]
}

# The point function's verdicts, one 0|1 for each point asked.
proc heamix::band::ask {lockcmd pts} {
    set res [{*}$lockcmd $pts]
    if {[llength $res] != [llength $pts]} {
        ::heamix::fail "lock search: [llength $pts] points asked, [llength $res] answered"
    }
    foreach v $res {
        if {$v ni {0 1}} { ::heamix::fail "lock search: verdict '$v' is not 0 or 1" }
    }
    return $res
}

# Grid step as a share of fin: a third of a stored edge's distance (at least
# grid_step_min), else grid_step.
proc heamix::band::grid_step {fin s} {
    variable grid_step
    variable grid_step_min
    if {![dict exists $s stored]} { return $grid_step }
    expr {max($grid_step_min, abs([dict get $s stored] - $fin) / $fin / 3)}
}

# The points a side asks for next: the stored edge's check points; the next
# grid point; the bisection's midpoint; nothing when done.
proc heamix::band::next_points {fin s} {
    set sign [dict get $s sign]
    switch -- [dict get $s state] {
        check  { return [check_points $fin $s] }
        grid   { return [list [expr {$fin * (1 + $sign * ([dict get $s k] + 1) * [dict get $s step])}]] }
        bisect { return [list [expr {([dict get $s last] + [dict get $s first]) / 2}]] }
        done   { return {} }
    }
}

# One side's state after its points' verdicts: {f locked f locked ...}.
proc heamix::band::advance {fin s verdicts} {
    variable resolution
    variable grid_steps
    switch -- [dict get $s state] {
        check {
            # Outward from fin, the band ends at the first unlocked point.
            set last $fin
            set first ""
            foreach {f locked} $verdicts {
                if {!$locked} { set first $f; break }
                set last $f
            }
            set e [dict get $s stored]
            if {$first eq ""} {
                # Locked beyond the stored edge: the grid goes on outward from there.
                set k [expr {int(abs($last - $fin) / $fin / [dict get $s step] + 1e-9)}]
                return [dict replace $s state grid k $k last $last how "stored edge failed (locked beyond it)"]
            }
            if {$first == [lindex $verdicts end-1]} {
                return [dict replace $s state done edge $e how stored]
            }
            # The check points inside the edge are the grid's: bisect from what they showed.
            set why [expr {$first == $e ? "unlocked at it"
                : [format "unlocked inside it at %.4f GHz" [expr {$first / 1e9}]]}]
            set s [dict replace $s first $first last $last how "stored edge failed ($why)"]
        }
        grid {
            lassign $verdicts f locked
            dict incr s k
            dict set s gridded 1
            if {$locked} {
                dict set s last $f
                if {[dict get $s k] >= $grid_steps} {
                    return [dict replace $s state done edge $f how "grid end" bound 1]
                }
                return $s
            }
            dict set s first $f
        }
        bisect {
            lassign $verdicts f locked
            dict set s [expr {$locked ? "last" : "first"}] $f
        }
    }
    # Bisect until the last locked and first unlocked points are one resolution apart.
    if {abs([dict get $s first] - [dict get $s last]) <= $resolution * $fin * (1 + 1e-9)} {
        set how [expr {[dict exists $s gridded] ? "grid and bisection" : "bisection"}]
        if {[dict exists $s how]} { set how "[dict get $s how], then $how" }
        return [dict replace $s state done edge [dict get $s last] how $how]
    }
    dict set s state bisect
}

# The sides of a band whose edge was not found (grid end): the band reaches past them, so
# its range is a lower bound and its centre is not known (heamix::bench::figure_lines).
proc heamix::band::open_sides {band} {
    if {[dict get $band empty] || ![dict exists $band bound]} { return {} }
    set out {}
    foreach side {lo hi} { if {[dict get $band bound $side]} { lappend out $side } }
    return $out
}

# The figures of a band: {range_pct centre_err_pct}; an empty band is {0 100}. With an
# edge not found (open_sides) the range is a lower bound and the centre is not known.
proc heamix::band::figures {fin band} {
    if {[dict get $band empty]} { return {0 100} }
    set lo [dict get $band lo]
    set hi [dict get $band hi]
    set c [expr {($lo + $hi) / 2.0}]
    list [expr {100.0 * ($hi - $lo) / $c}] [expr {100.0 * abs($c - $fin) / $fin}]
}

# ------------------------------------------------------------------------------
# Trim
# ------------------------------------------------------------------------------

# VTUNE for a free-running frequency of target, by secant steps kept inside a bracket,
# between the rails lo and hi, starting at v0 and v1. f0cmd is a command prefix that
# returns f0 at a VTUNE (0 for a ring that does not run). f0 falls as VTUNE rises (the
# triode load weakens) until the stage latches and the ring stops; a ring that stops
# above a running one is taken as too slow, so a dead run sends the search down (the
# model's trims, where a sized dict's search starts, sit above the ring's own). Returns
# {vtune V f0 Hz steps N how WORDS last {V Hz}}: vtune and f0 the run closest to the
# target, last the last run. how is 'trimmed' (within trim_tol), 'at the low rail' or
# 'at the high rail' (the target lies past that rail: the run there is kept), or, where
# the search did not converge within trim_steps runs, 'not within trim_tol ...' or
# 'ring dead at every VTUNE run'; converged says which (heamix::band::converged).
proc heamix::band::trim {f0cmd target v0 v1 lo hi} {
    variable trim_steps
    variable trim_tol
    set pts {}
    set v [clamp $v0 $lo $hi]
    while 1 {
        set f [{*}$f0cmd $v]
        lappend pts [list $v $f]
        if {$f > 0 && abs($f / $target - 1) <= $trim_tol} { return [trim_result $pts $target trimmed] }
        if {[llength $pts] >= $trim_steps} break
        set vn [trim_next $pts $target $v1 $lo $hi]
        # The search points past the rail this run already stands on: the target lies
        # beyond it, where the tuning range cannot reach.
        if {$vn == $v} {
            if {$f > 0 && ($v == $lo || $v == $hi)} { return [trim_result $pts $target [rail_words $v $lo]] }
            break
        }
        set v $vn
    }
    set running 0
    foreach p $pts { if {[lindex $p 1] > 0} { incr running } }
    if {!$running} { return [trim_result $pts $target "ring dead at every VTUNE run ([llength $pts] runs)"] }
    trim_result $pts $target "not within $trim_tol of the target after [llength $pts] steps"
}

# Converged: trimmed, or stopped at a rail that the target lies beyond.
proc heamix::band::converged {how} {
    expr {$how in {trimmed {at the low rail} {at the high rail}}}
}

# The result of the runs pts ({V Hz} in the order run): the run kept (the last one for
# 'trimmed' and at a rail; else the running one closest to the target, else the last).
proc heamix::band::trim_result {pts target how} {
    set keep [lindex $pts end]
    if {![converged $how]} {
        foreach p $pts {
            if {[lindex $p 1] <= 0} continue
            if {[lindex $keep 1] <= 0 || abs([lindex $p 1] / $target - 1) < abs([lindex $keep 1] / $target - 1)} {
                set keep $p
            }
        }
    }
    lassign $keep v f
    list vtune $v f0 $f steps [llength $pts] how $how last [lindex $pts end]
}

# The next VTUNE after the runs pts: the secant through the last two running points that
# differ in f0 (v1 after the first run), kept strictly inside the bracket the runs make
# (the highest VTUNE that ran too fast, the lowest that ran too slow or stopped), else
# halfway across it; with one side of the bracket only, a step beyond it: |v1 - v0| after
# the second run, doubled after each run since. Clamped to the rails lo and hi.
proc heamix::band::trim_next {pts target v1 lo hi} {
    lassign [lindex $pts end] v f
    # the step beyond a one-sided bracket doubles with each run, so that a start far from
    # the trim (or deep in the range where the ring stops) is left in a few runs
    set step [expr {abs($v1 - [lindex $pts 0 0])}]
    if {$step == 0} { set step 0.01 }
    set step [expr {$step * 2 ** max(0, [llength $pts] - 2)}]
    set live {}
    foreach p $pts { if {[lindex $p 1] > 0} { lappend live $p } }
    set fast ""
    set slow ""
    foreach p $pts {
        lassign $p pv pf
        # a stopped ring below a running one stopped for want of gain (the load too
        # strong): too fast a side, as the running one above it shows
        set too_fast [expr {$pf > $target}]
        if {$pf <= 0} {
            foreach q $live { if {[lindex $q 0] > $pv} { set too_fast 1 } }
        }
        if {$too_fast} {
            if {$fast eq "" || $pv > $fast} { set fast $pv }
        } elseif {$slow eq "" || $pv < $slow} {
            set slow $pv
        }
    }
    set vn ""
    if {[llength $pts] == 1} {
        set vn $v1
    } elseif {$f > 0} {
        # the latest running point that differs from the last in f0
        foreach p [lreverse [lrange $live 0 end-1]] {
            lassign $p pv pf
            if {$pf != $f && $pv != $v} {
                set vn [expr {$v - ($f - $target) * ($v - $pv) / ($f - $pf)}]
                break
            }
        }
    }
    if {$fast ne "" && $slow ne ""} {
        if {$vn eq "" || $vn <= $fast || $vn >= $slow} { set vn [expr {($fast + $slow) / 2.0}] }
    } elseif {$fast ne ""} {
        if {$vn eq "" || $vn <= $fast} { set vn [expr {$fast + $step}] }
    } elseif {$vn eq "" || $vn >= $slow} {
        set vn [expr {$slow - $step}]
    }
    set vn [clamp $vn $lo $hi]
    # Every run stopped and the way down is spent at the low rail: the ring may stop for
    # want of gain below its range (too strong a load), so the search turns up, past the
    # highest run.
    if {![llength $live] && $vn == $lo && [lsearch -exact -real -index 0 $pts $lo] >= 0} {
        set top [tcl::mathfunc::max {*}[lmap p $pts { lindex $p 0 }]]
        set vn [clamp [expr {$top + $step}] $lo $hi]
    }
    return $vn
}

proc heamix::band::clamp {v lo hi} { expr {min($hi, max($lo, $v))} }

proc heamix::band::rail_words {v lo} {
    expr {$v == $lo ? "at the low rail" : "at the high rail"}
}
