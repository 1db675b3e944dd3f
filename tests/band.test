# ==============================================================================
# band.test  Tests of the lock bench's searches on stubbed circuits
# ==============================================================================
# The stub locks wherever lo <= f <= hi, so each edge's place is known; it counts
# the runs asked for.

package require tcltest 2
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require heamix
source [file join $root tests helpers.tcl]

set fin 4e9
proc stub {lo hi fins} {
    incr ::runs [llength $fins]
    lmap f $fins { expr {$f >= $lo && $f <= $hi} }
}
# A band with a hole: locked from lo to hi except between hole_lo and hole_hi.
proc holed {lo hi hole_lo hole_hi fins} {
    incr ::runs [llength $fins]
    lmap f $fins { expr {$f >= $lo && $f <= $hi && !($f > $hole_lo && $f < $hole_hi)} }
}
# The reported edge is the last locked point: inside the true edge and at most
# one resolution step (0.25 % of fin, 10 MHz) from it.
proc near {got want side} {
    set d [expr {$side eq "lo" ? $got - $want : $want - $got}]
    expr {$d >= 0 && $d <= 0.0025 * $::fin * (1 + 1e-9)}
}
proc search {lockcmd {stored {}}} {
    set ::runs 0
    heamix::band::edges $::fin $lockcmd $stored
}

# ------------------------------------------------------------------------------
# Edges from fin: grid and bisection
# ------------------------------------------------------------------------------

# {tag lo hi}: asymmetric in both orders, at +/-30 %, between grid points.
foreach {tag lo hi} {
    narrow_low   3.88e9  4.36e9
    narrow_high  3.64e9  4.12e9
    wide30       2.8e9   5.2e9
    between      3.7930e9 4.2617e9
    one_step     3.99e9  4.011e9
} {
    test band-1.$tag "edges at $lo and $hi Hz found within one resolution step, inside" -body {
        set b [search [list stub $lo $hi]]
        list [dict get $b empty] [near [dict get $b lo] $lo lo] [near [dict get $b hi] $hi hi] \
            [dict get $b how lo] [dict get $b how hi]
    } -result {0 1 1 {grid and bisection} {grid and bisection}}
}

test band-1.fin_first {fin unlocked: the band is empty after one run, even with edges beyond it} -body {
    set b [search [list stub 4.1e9 4.5e9] {lo 3.9e9 hi 4.3e9}]
    list $b $::runs [heamix::band::figures $fin $b]
} -result {{empty 1} 1 {0 100}}

test band-1.fin_known {a verdict at fin given by the caller is not run again} -body {
    set ::runs 0
    set b [heamix::band::edges $fin [list stub 3.76e9 4.24e9] {} 1]
    list $::runs [near [dict get $b lo] 3.76e9 lo]
} -result {12 1}

test band-1.grid_end {a band past the grid's reach: each edge the last grid point, said so} -body {
    set b [search [list stub 2.0e9 6.0e9]]
    list [format %.6g [dict get $b lo]] [format %.6g [dict get $b hi]] [dict get $b how lo] [dict get $b how hi]
} -result {2.72e+09 5.28e+09 {grid end} {grid end}}

# An edge not found is a bound (issue 30, item 3): each side says so, in both orders of
# which side reaches past the grid, and a band whose edges were both found has no open side.
foreach {tag lo hi open} {high_open 3.7e9 6.0e9 hi low_open 2.0e9 4.3e9 lo both_open 2.0e9 6.0e9 {lo hi} none 3.7e9 4.3e9 {}} {
    test band-1.bound_$tag "edges at $lo and $hi Hz: open sides {$open}" -body {
        set b [search [list stub $lo $hi]]
        list [dict get $b bound] [heamix::band::open_sides $b]
    } -result [list [list lo [expr {"lo" in $open}] hi [expr {"hi" in $open}]] $open]
}

test band-1.bound_empty {an empty band has no open side} -body {
    heamix::band::open_sides {empty 1}
} -result {}

test band-1.hole {a hole ends the band: the edge is found inside the hole's first side} -body {
    set b [search [list holed 3.5e9 4.5e9 4.10e9 4.2e9]]
    list [near [dict get $b hi] 4.1e9 hi] [near [dict get $b lo] 3.5e9 lo]
} -result {1 1}

test band-1.count {runs for edges at -6 % and +6 %: fin, then per side 2 grid and 4 bisection runs} -body {
    search [list stub 3.76e9 4.24e9]
    set ::runs
} -result 13

test band-1.answers_fewer {a point function that answers fewer verdicts than points fails naming both counts} -body {
    list [catch {heamix::band::edges $fin {apply {{fins} { lrange [lrepeat [llength $fins] 1] 1 end }}} {}} e] \
        [error_names $e {lock search {1 points asked} {0 answered}}]
} -result {1 ok}

test band-1.garbled {a verdict that is not 0 or 1 fails naming it} -body {
    list [catch {heamix::band::edges $fin {apply {{fins} { lrepeat [llength $fins] yes }}} {}} e] \
        [error_names $e {lock search 'yes'}]
} -result {1 ok}

test band-1.answers_more {more answers than points fails, naming both counts} -body {
    list [catch {heamix::band::edges $fin {apply {{fins} { lrepeat [expr {[llength $fins] + 1}] 1 }}} {}} e] \
        [error_names $e {lock search {1 points asked} {2 answered}}]
} -result {1 ok}

# ------------------------------------------------------------------------------
# Stored edges: the grid's points inside, the edge, one step beyond; else bisection or the grid
# ------------------------------------------------------------------------------

# By hand, stored 3.8 and 4.25 GHz around fin 4 GHz: the low edge is 5 % out, so its grid
# step is a third of that, 1.667 %, and its points inside are 3.9333 and 3.8667 GHz; the
# high edge is 6.25 % out, step 2.083 %, points 4.0833 and 4.1667 GHz. With the edge and one
# step beyond, 4 runs a side and fin: 9.
test band-2.stored_pass {stored edges that hold: locked inside and at each, unlocked one step beyond; 9 runs} -body {
    set b [search [list stub 3.8e9 4.25e9] {lo 3.8e9 hi 4.25e9}]
    list [dict get $b lo] [dict get $b hi] [dict get $b how lo] [dict get $b how hi] $::runs
} -result {3.8e9 4.25e9 stored stored 9}

test band-2.check_points {the check points of the stored edges, outward from fin, by hand} -body {
    set sides [heamix::band::start $fin {lo 3.8e9 hi 4.25e9}]
    lmap side {lo hi} { lmap f [heamix::band::check_points $fin [dict get $sides $side]] { format %.4f [expr {$f / 1e9}] } }
} -result {{3.9333 3.8667 3.8000 3.7900} {4.0833 4.1667 4.2500 4.2600}}

test band-2.check_runs {the check runs a pass plans: 8 for both sides, 4 with one side stored} -body {
    list [heamix::band::check_runs $fin {lo 3.8e9 hi 4.25e9}] [heamix::band::check_runs $fin {hi 4.25e9}] \
        [heamix::band::check_runs $fin {}]
} -result {{8 2} {4 1} {0 0}}

# {tag true-lo true-hi failing-side how}: the stored edge is wrong on one side only.
foreach {tag lo hi bad how} {
    lo_inside   3.85e9 4.25e9 lo {stored edge failed (unlocked at it), then bisection}
    lo_outside  3.75e9 4.25e9 lo {stored edge failed (locked beyond it), then grid and bisection}
    hi_inside   3.8e9  4.2e9  hi {stored edge failed (unlocked at it), then bisection}
    hi_outside  3.8e9  4.3e9  hi {stored edge failed (locked beyond it), then grid and bisection}
} {
    test band-2.$tag "stored edges 3.8 and 4.25 GHz, true $lo to $hi: the $bad side searches again" -body {
        set b [search [list stub $lo $hi] {lo 3.8e9 hi 4.25e9}]
        set good [expr {$bad eq "lo" ? "hi" : "lo"}]
        list [near [dict get $b $bad] [set $bad] $bad] [dict get $b how $bad] \
            [format %.6g [dict get $b $good]] [dict get $b how $good]
    } -result [list 1 $how [dict get {lo 4.25e+09 hi 3.8e+09} $bad] stored]
}

# The review's case: locked from 3.5 to 4.5 GHz but for a hole from 4.10 to 4.20 GHz, the
# long form's edges stored at 3.5 and 4.5 GHz. Checking the edge and one step beyond read
# 25 %; the band outward from fin ends at the hole, 3.5 to 4.1 GHz, 15.79 % by hand
# (0.6 over a 3.8 GHz centre). The high side's first point inside, 4.1667 GHz, is in the
# hole, so the side bisects between fin and it, to within one step inside 4.10 GHz.
test band-2.hole_inside {a hole inside the stored band ends it there, as the grid finds it} -body {
    set b [search [list holed 3.5e9 4.5e9 4.10e9 4.20e9] {lo 3.5e9 hi 4.5e9}]
    lassign [heamix::band::figures $fin $b] range
    list [dict get $b lo] [near [dict get $b hi] 4.1e9 hi] [dict get $b how hi] \
        [expr {abs($range - 15.79) < 0.3}]
} -result {3.5e9 1 {stored edge failed (unlocked inside it at 4.1667 GHz), then bisection} 1}

test band-2.hole_grid {the same hole with no stored edges: the grid ends the band at it too} -body {
    set b [search [list holed 3.5e9 4.5e9 4.10e9 4.20e9]]
    list [near [dict get $b hi] 4.1e9 hi] [dict get $b how hi]
} -result {1 {grid and bisection}}

test band-2.stored_wrong_side {a stored low edge above fin is not looked at} -body {
    set b [search [list stub 3.9e9 4.2e9] {lo 4.1e9}]
    list [near [dict get $b lo] 3.9e9 lo] [dict get $b how lo]
} -result {1 {grid and bisection}}

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

# By hand: 3.6 to 4.2 GHz spans 0.6 around a 3.9 GHz centre, 15.385 %, and the
# centre is 0.1 GHz, 2.5 %, below fin; 3.8 to 4.4 the same span, 14.634 %, 2.5 % above.
foreach {lo hi want} {3.6e9 4.2e9 {15.385 2.500} 3.8e9 4.4e9 {14.634 2.500} 3.8e9 4.2e9 {10.000 0.000}} {
    test band-3.figures_$lo "range and centre of $lo to $hi Hz" -body {
        lmap x [heamix::band::figures $fin [list empty 0 lo $lo hi $hi]] { format %.3f $x }
    } -result $want
}

# ------------------------------------------------------------------------------
# Trim
# ------------------------------------------------------------------------------

# A ring whose f0 falls with VTUNE, 1.3 GHz at 0 V to 0.508 GHz at 1.8 V.
proc ring {v} { incr ::runs; expr {1.3e9 - 0.8e9 * $v + 0.2e9 * $v * $v} }
proc dead {v} { incr ::runs; expr {$v > 1.0 ? 0 : 1.3e9 - 0.5e9 * $v} }
proc flat {v} { incr ::runs; return 1.5e9 }

test band-4.trim {f0 of 1 GHz reached within 0.2 % by secant steps from 0.9 V} -body {
    set ::runs 0
    set t [heamix::band::trim ring 1e9 0.9 0.99 0 1.8]
    list [dict get $t how] [expr {abs([dict get $t f0] / 1e9 - 1) <= 0.002}] \
        [expr {[dict get $t steps] == $::runs && $::runs <= 6}]
} -result {trimmed 1 1}

foreach {tag target want} {high 0.45e9 {at the high rail} low 1.4e9 {at the low rail}} {
    test band-4.rail_$tag "a target past the $tag rail ends at that rail, said so" -body {
        set ::runs 0
        set t [heamix::band::trim ring $target 0.9 0.99 0 1.8]
        list [dict get $t how] [dict get $t vtune] [expr {$::runs <= 6}]
    } -result [list $want [expr {$tag eq "high" ? 1.8 : 0}] 1]
}

# A ring that stops (latches) above 1.0 V, where it still runs at 0.8 GHz: the target of
# 0.6 GHz lies past where it stops, and no run comes within 0.2 %, so the search does not
# converge; the running run closest to the target is kept (0.99 V, 0.805 GHz by hand).
test band-4.dead {a ring that stops before its target: not converged, the closest running run kept} -body {
    set ::runs 0
    set t [heamix::band::trim dead 0.6e9 0.9 0.99 0 1.8]
    list [heamix::band::converged [dict get $t how]] [string match "not within*" [dict get $t how]] \
        [dict get $t vtune] [format %.4g [dict get $t f0]] [dict get $t steps] [expr {[lindex [dict get $t last] 1] == 0}]
} -result {0 1 0.99 8.05e+08 8 1}

# A sized dict's search: the model's trim (0.6511 V) lies where the ring does not run (it
# latches above 0.62 V; 1 GHz at 0.57 V, -4 GHz/V), as the model's trims do on the study's
# designs (studies/model). By hand: 0.6511 and 0.6311 V stop, 0.6111 V runs slow at 0.8356
# GHz, a doubled step down reaches 0.5711 V (0.9956 GHz), and the secant lands on 0.57 V.
proc steep {v} { incr ::runs; lappend ::seen $v; expr {$v > 0.62 ? 0 : 1e9 - 4e9 * ($v - 0.57)} }
test band-4.dead_start {a search that starts where the ring does not run steps down and trims} -body {
    set ::runs 0
    set ::seen {}
    set t [heamix::band::trim steep 1e9 0.6511 0.6311 0.4 0.8]
    list [dict get $t how] [format %.4f [dict get $t vtune]] [dict get $t steps] [lmap v $::seen { format %.4f $v }]
} -result {trimmed 0.5700 5 {0.6511 0.6311 0.6111 0.5711 0.5700}}

# A ring that stops below 0.3 V for want of gain and above 1.0 V: from 0.2 V the search
# steps down to the low rail, finds it stopped there too, and turns up past its highest run.
proc lowdead {v} { incr ::runs; expr {$v < 0.3 || $v > 1.0 ? 0 : 1.3e9 - 0.5e9 * $v} }
test band-4.dead_low {a search that starts below where the ring runs turns up at the low rail} -body {
    set ::runs 0
    set t [heamix::band::trim lowdead 1e9 0.2 0.29 0 1.8]
    list [dict get $t how] [expr {abs([dict get $t vtune] - 0.6) < 0.005}] [expr {$::runs <= 8}]
} -result {trimmed 1 1}

test band-4.dead_everywhere {a ring that runs at no VTUNE: not converged, said so, f0 0} -body {
    set t [heamix::band::trim [list apply {{v} { return 0 }}] 1e9 0.9 0.99 0 1.8]
    list [heamix::band::converged [dict get $t how]] [string match "ring dead at every VTUNE run*" [dict get $t how]] \
        [dict get $t f0]
} -result {0 1 0}

# A ring whose f0 ignores VTUNE and runs too fast: the search steps up to the high rail,
# where it is still too fast, and stops there: the target lies past that rail.
test band-4.flat {VTUNE that moves nothing, the ring too fast: the trim ends at the high rail, said so} -body {
    set ::runs 0
    set t [heamix::band::trim flat 1e9 0.9 0.99 0 1.8]
    list [dict get $t how] [dict get $t vtune] [heamix::band::converged [dict get $t how]] [expr {$::runs <= 8}]
} -result {{at the high rail} 1.8 1 1}

# f0 jumps across the target at 0.9 V (1.1 GHz below, 0.9 GHz above): no VTUNE gives it,
# the bracket closes on the jump, and after trim_steps runs the search has not converged.
test band-4.jump {f0 that jumps across the target: not converged after trim_steps runs} -body {
    set t [heamix::band::trim [list apply {{v} { expr {$v > 0.9 ? 0.9e9 : 1.1e9} }}] 1e9 0.9 0.99 0 1.8]
    list [heamix::band::converged [dict get $t how]] [dict get $t steps] [expr {abs([dict get $t vtune] - 0.9) < 0.1}]
} -result [list 0 $heamix::band::trim_steps 1]

foreach {how want} {trimmed 1 {at the low rail} 1 {at the high rail} 1 {not within 0.002 of the target after 8 steps} 0 {ring dead at every VTUNE run (8 runs)} 0} {
    test band-4.converged_[string map {{ } _} [lindex $how 0]]_[string length $how] "converged: '$how' is $want" -body {
        heamix::band::converged $how
    } -result $want
}

# Just inside and just past trim_tol: 0.2 % of 1 GHz.
foreach {f want} {1.00199e9 trimmed 1.00201e9 other} {
    test band-4.tol_$f "f0 $f Hz against a 1 GHz target in one run: $want" -body {
        set t [heamix::band::trim [list apply {{f v} { set f }} $f] 1e9 0.9 0.99 0 1.8]
        expr {[dict get $t how] eq "trimmed" ? "trimmed" : "other"}
    } -result $want
}

# When no run is within trim_tol, the trim keeps the run closest to its target. A ring
# whose f0 ignores VTUNE gives eight scripted values against a 1 GHz target; by hand the
# closest is 1.004 GHz (0.4 % off; 0.995 GHz is 0.5 % off), first in one order and last in
# the other, and 0.997 GHz (0.3 % below) where the closest lies below the target.
proc scripted {v} {
    set f [lindex $::script $::runs]
    dict set ::visited $f $v
    incr ::runs
    return $f
}
foreach {tag script want} {
    best_first {1.004e9 0.990e9 1.010e9 0.985e9 1.015e9 0.995e9 1.020e9 0.980e9} 1.004e9
    best_last  {0.995e9 1.015e9 0.985e9 1.010e9 0.990e9 1.020e9 0.980e9 1.004e9} 1.004e9
    best_below {1.005e9 0.997e9 1.012e9 0.983e9 1.016e9 0.994e9 1.020e9 0.980e9} 0.997e9
} {
    test band-4.$tag "no run within 0.2 %: the trim keeps the closest, $want Hz, and its VTUNE ($tag)" -body {
        set ::script $script
        set ::runs 0
        set ::visited {}
        set t [heamix::band::trim scripted 1e9 0.9 0.99 -1e3 1e3]
        list [dict get $t f0] [expr {[dict get $t vtune] == [dict get $::visited [dict get $t f0]]}] [dict get $t steps] \
            [string match "not within*" [dict get $t how]]
    } -result [list $want 1 $heamix::band::trim_steps 1]
}

cleanupTests
