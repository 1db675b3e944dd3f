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
    # when f0 is within trim_tol of its target.
    variable trim_steps     6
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
# grid point: the band reaches past the grid, and the edge is a lower bound), or
# 'stored edge failed (WHY), then ...' with the search that followed.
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
                    return [dict replace $s state done edge $f how "grid end"]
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

# The figures of a band: {range_pct centre_err_pct}; an empty band is {0 100}.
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

# VTUNE for a free-running frequency of target, by secant steps between the
# rails lo and hi, starting at v0 and v1. f0cmd is a command prefix that
# returns f0 at a VTUNE (0 for a dead ring). Returns {vtune V f0 Hz steps N how
# WORDS}; how is 'trimmed', 'at the low rail', 'at the high rail', 'not within
# trim_tol after N steps' or 'ring dead'.
proc heamix::band::trim {f0cmd target v0 v1 lo hi} {
    variable trim_steps
    variable trim_tol
    set v [clamp $v0 $lo $hi]
    set f [{*}$f0cmd $v]
    set steps 1
    set prev {}
    set best [list $v $f]
    while 1 {
        if {$f <= 0} { return [list vtune $v f0 0 steps $steps how "ring dead"] }
        set err [expr {abs($f / $target - 1)}]
        if {$err < abs([lindex $best 1] / $target - 1)} { set best [list $v $f] }
        if {$err <= $trim_tol} { return [list vtune $v f0 $f steps $steps how trimmed] }
        if {$steps >= $trim_steps} break
        if {$prev eq ""} {
            set vn $v1
        } else {
            lassign $prev vp fp
            if {$f == $fp} break
            set vn [expr {$v - ($f - $target) * ($v - $vp) / ($f - $fp)}]
        }
        set vc [clamp $vn $lo $hi]
        # The secant points past the rail this run already stands on.
        if {$vc == $v} { return [list vtune $v f0 $f steps $steps how [rail_words $v $lo]] }
        set prev [list $v $f]
        set v $vc
        set f [{*}$f0cmd $v]
        incr steps
    }
    lassign $best v f
    set how [expr {$v == $lo || $v == $hi ? [rail_words $v $lo]
        : "not within $trim_tol of the target after $steps steps"}]
    list vtune $v f0 $f steps $steps how $how
}

proc heamix::band::clamp {v lo hi} { expr {min($hi, max($lo, $v))} }

proc heamix::band::rail_words {v lo} {
    expr {$v == $lo ? "at the low rail" : "at the high rail"}
}
