# ==============================================================================
# lockpass.tcl  One corner's pass of the lock bench: trim, fin, band, false locks
# ==============================================================================
# The plan, section 5.3, bench 'lock' steps 1 to 4.

namespace eval heamix::bench {
    # Free-running runs (trim and f0) carry no drive and use the lock run's counts.
    # A disagreement at a false-lock drive is rerun once with this many times the
    # window and fourier periods (SR5).
    variable rerun_scale 2
}

# ------------------------------------------------------------------------------
# The pass
# ------------------------------------------------------------------------------

# One corner: returns the figures and the band. With use_stored 0 (the long form)
# the stored edges are not looked at.
proc heamix::bench::pass {ctx use_stored} {
    reset_tally
    set ratio [dict get $ctx ratio]
    set fo [dict get $ctx fo]
    set fin [expr {$ratio * $fo}]
    set c [dict get $ctx corner]
    # Step 1 and 2 together when the trim is stored: f0 at the trim, and fin.
    if {[dict get $ctx trim] ne ""} {
        lassign [runs $ctx [list [freerun_point $ctx [dict get $ctx trim]] \
            [point fin $fin $ratio settle [bias_settle $ctx]]]] pf p
        set f0 [dict get $pf fout]
        set tr [dict create vtune [dict get $ctx trim] f0 $f0 steps 0 how stored]
    } else {
        set tr [trim_ring $ctx]
        dict set ctx trim [dict get $tr vtune]
        set f0 [dict get $tr f0]
        set p [lindex [runs $ctx [list [point fin $fin $ratio \
            settle [bias_settle $ctx]]]] 0]
    }
    set target [expr {$fo * (1 + [dict get $ctx asym])}]
    puts [format "trim %s: VTUNE %.4f V (%s), f0 %.6f GHz, %+.2f %% from its target %.6f GHz" $c \
        [dict get $tr vtune] [dict get $tr how] [expr {$f0 / 1e9}] [expr {100 * ($f0 / $target - 1)}] \
        [expr {$target / 1e9}]]
    puts [summary $c $fin $p [dict get $p folder]]
    variable tally
    if {![dict get $p agree]} { dict incr tally disagreements }
    set out [dict create corner $c trim $tr f0 $f0 idd [dict get $p idd] locked_at_fin [dict get $p locked]]
    if {![dict get $p locked] || $f0 <= 0} {
        # The band is empty: nothing more is run (section 5.3 step 2).
        return [dict merge $out {band {empty 1} false_locks "" range_pct 0 centre_err_pct 100} \
            [dict filter $tally key transients disagreements cpu drift]]
    }
    dict set ctx ic [dict get $p bias]
    set stored [expr {$use_stored ? [dict get $ctx stored] : {}}]
    set band [::heamix::band::edges $fin [list [namespace current]::locked_at $ctx] $stored 1]
    lassign [::heamix::band::figures $fin $band] range centre
    dict set out band $band
    dict set out range_pct $range
    dict set out centre_err_pct $centre
    puts [format "band %s: %.4f to %.4f GHz (low edge: %s; high edge: %s)" $c \
        [expr {[dict get $band lo] / 1e9}] [expr {[dict get $band hi] / 1e9}] \
        [dict get $band how lo] [dict get $band how hi]]
    # False locks at ratio 3 and 5 are a property of the divide-by-4 input, the row
    # false_lock's (the plan, section 5.3 step 4); the divide-by-2 pass ends at its band.
    dict set out false_locks [expr {$ratio == 4
        ? [false_locks $ctx [dict get $band lo] [dict get $band hi] $f0] : ""}]
    dict merge $out [dict filter $tally key transients disagreements cpu drift]
}

# The band search's point function: locked at each input frequency, all run at
# once from the settled bias. A disagreement reads unlocked, and is counted.
proc heamix::bench::locked_at {ctx fins} {
    variable tally
    set pts [lmap f $fins { point [format "fin%.4f" [expr {$f / 1e9}]] $f [dict get $ctx ratio] \
        ic [dict get $ctx ic] }]
    set out {}
    foreach f $fins p [runs $ctx $pts] {
        puts [summary [dict get $ctx corner] $f $p [dict get $p folder]]
        if {![dict get $p agree]} { dict incr tally disagreements }
        lappend out [dict get $p locked]
    }
    return $out
}

# ------------------------------------------------------------------------------
# Trim
# ------------------------------------------------------------------------------

# A free-running run at a VTUNE: no drive, the input at its DC level; its counts
# are periods of fo, and a sine at the ratio's fin is the phase reference.
proc heamix::bench::freerun_point {ctx vtune} {
    set r [dict get $ctx ratio]
    point [format "f0_vtune%.4f" $vtune] [expr {$r * [dict get $ctx fo]}] $r vinj 0 vtune $vtune
}

# f0 of the ring at a VTUNE: fout of a free-running run judged against fo.
proc heamix::bench::f0_at {ctx vtune} {
    set p [lindex [runs $ctx [list [freerun_point $ctx $vtune]]] 0]
    puts [format "  f0 at VTUNE %.4f V: %.6f GHz, run %s" $vtune [expr {[dict get $p fout] / 1e9}] \
        [dict get $p folder]]
    dict get $p fout
}

# No stored trim: secant steps from mid-range for f0 = fo (1 + a).
proc heamix::bench::trim_ring {ctx} {
    set lo [dict get $ctx vtune_lo]
    set hi [dict get $ctx vtune_hi]
    set v0 [expr {($lo + $hi) / 2}]
    set v1 [expr {$v0 + 0.05 * ($hi - $lo)}]
    set target [expr {[dict get $ctx fo] * (1 + [dict get $ctx asym])}]
    ::heamix::band::trim [list [namespace current]::f0_at $ctx] $target $v0 $v1 $lo $hi
}

# ------------------------------------------------------------------------------
# False locks
# ------------------------------------------------------------------------------

# Drives at 3 and 5 times the output frequency over the band and near f0, and
# the two-kick runs at exactly 3 f0 and 5 f0. Returns the count of false locks.
proc heamix::bench::false_locks {ctx fin_lo fin_hi f0} {
    variable rerun_scale
    variable tally
    set c [dict get $ctx corner]
    set ic [dict get $ctx ic]
    set drives {}
    set pts {}
    foreach {tag r fd target} [::heamix::falselock::drives $fin_lo $fin_hi $f0] {
        if {![::heamix::falselock::judged $f0 $target]} {
            puts [format "false-lock %s %s: target %.6f GHz is at f0; the two-kick runs judge it" \
                $c $tag [expr {$target / 1e9}]]
            continue
        }
        lappend drives [list $tag $r $fd $target]
        lappend pts [point $tag $fd $r ic $ic]
    }
    # The two-kick runs: the second kick a quarter output period later (DR16).
    foreach r {3 5} {
        foreach k {1 2} delay [list 0 [expr {0.25 / $f0}]] {
            lappend pts [point exact_x${r}_kick$k [expr {$r * $f0}] $r ic $ic kick_delay $delay]
        }
    }
    set res [runs $ctx $pts]
    set count 0
    set again {}
    foreach d $drives p [lrange $res 0 [expr {[llength $drives] - 1}]] {
        lassign $d tag r fd target
        set v [::heamix::falselock::verdict $p $f0 $target]
        dict incr tally disagreements [dict get $v disagreements]
        if {[dict get $v rerun]} { lappend again $d $p; continue }
        incr count [dict get $v false]
        puts [false_line $c $tag $fd $p $v]
    }
    # A disagreement is rerun once with twice the window (SR5).
    if {[llength $again]} {
        set pts2 [lmap {d p} $again { lassign $d tag r fd target
            point ${tag}_long $fd $r ic $ic window [expr {$rerun_scale * $::heamix::bench::window_cycles}] \
                kp [expr {$rerun_scale * $::heamix::bench::fourier_cycles}] }]
        foreach {d p} $again p2 [runs $ctx $pts2] {
            lassign $d tag r fd target
            set v [::heamix::falselock::verdict $p $f0 $target $p2]
            dict incr tally disagreements [expr {[dict get $v disagreements] - 1}]
            incr count [dict get $v false]
            puts [false_line $c "$tag, rerun with twice the window" $fd $p2 $v]
        }
    }
    set kicks [lrange $res [llength $drives] end]
    foreach r {3 5} {p1 p2} $kicks {
        foreach p [list $p1 $p2] { if {![dict get $p agree]} { dict incr tally disagreements } }
        set v [::heamix::falselock::two_kick $p1 $p2 $r]
        incr count [dict get $v false]
        puts [format "false-lock %s exactly %d f0, drive %.4f GHz, two kicks: %s (%s; fout %.6f and %.6f GHz)" \
            $c $r [expr {$r * $f0 / 1e9}] [expr {[dict get $v false] ? "false lock" : "no false lock"}] \
            [dict get $v why] [expr {[dict get $p1 fout] / 1e9}] [expr {[dict get $p2 fout] / 1e9}]]
    }
    return $count
}

proc heamix::bench::false_line {c tag fd p v} {
    format "false-lock %s %s, drive %.4f GHz: %s (period and phase %s, fourier %s, fout %.6f GHz)" \
        $c $tag [expr {$fd / 1e9}] [expr {[dict get $v false] ? "false lock" : "no false lock"}] \
        [expr {[dict get $p d1 locked] ? "locked" : "unlocked"}] \
        [expr {[dict get $p d2 locked] ? "locked" : "unlocked"}] [expr {[dict get $p fout] / 1e9}]
}

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

# The figures of a pass as 'name = value' lines. An empty band prints no
# false_locks: none were run.
proc heamix::bench::figure_lines {p} {
    set band [dict get $p band]
    set lines {}
    if {![dict get $band empty]} {
        lappend lines [format "fin_lo_ghz = %.4f" [expr {[dict get $band lo] / 1e9}]]
        lappend lines [format "fin_hi_ghz = %.4f" [expr {[dict get $band hi] / 1e9}]]
    } else {
        lappend lines "fin itself is not locked: the band is empty and no false-lock drive was run"
    }
    lappend lines [format "range_pct = %.3f" [dict get $p range_pct]]
    lappend lines [format "centre_err_pct = %.3f" [dict get $p centre_err_pct]]
    if {[dict get $p false_locks] ne ""} { lappend lines "false_locks = [dict get $p false_locks]" }
    lappend lines [format "idd_ma = %.4f" [expr {[dict get $p idd] * 1e3}]]
    lappend lines "locked_at_fin = [dict get $p locked_at_fin]"
    lappend lines [format "trim_v = %.4f" [dict get $p trim vtune]]
    lappend lines [format "f0_ghz = %.6f" [expr {[dict get $p f0] / 1e9}]]
    lappend lines [format "bias_drift_mv = %.2f" [dict get $p drift]]
    lappend lines "transients = [dict get $p transients]"
    lappend lines [format "cpu_s = %.1f" [dict get $p cpu]]
    lappend lines "disagreements = [dict get $p disagreements]"
    join $lines \n
}

# ------------------------------------------------------------------------------
# Sign-off
# ------------------------------------------------------------------------------

# Bench lock4 or lock2 under the sign-off command: one corner, named by SIGNOFF_CORNER,
# with $SIGNOFF_HEADER and $SIGNOFF_NETLIST, working in $SIGNOFF_DIR.
proc heamix::bench::signoff {d ratio} {
    global env
    set d [::heamix::check $d]
    foreach k {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER SIGNOFF_VDD
               SIGNOFF_FIN SIGNOFF_VINJ} {
        if {![info exists env($k)] || $env($k) eq ""} { ::heamix::fail "$k is not set" }
    }
    foreach k {SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![file readable $env($k)]} { ::heamix::fail "no file '$env($k)' ($k)" }
    }
    set fin [::heamix::positive $env(SIGNOFF_FIN) SIGNOFF_FIN Hz]
    set ctx [context $d $env(SIGNOFF_CORNER) \
        [::heamix::positive $env(SIGNOFF_VDD) SIGNOFF_VDD V] $ratio \
        [::heamix::positive $env(SIGNOFF_VINJ) SIGNOFF_VINJ V]]
    # The specification's fin is the design's own input (divide-by-4 in ilfd4); a
    # bench of another ratio drives its input at ratio fo of the same fo.
    set design_fin [expr {[dict get $d ratio] * [dict get $ctx fo]}]
    if {abs($fin / $design_fin - 1) > 1e-9} {
        ::heamix::fail "SIGNOFF_FIN $fin Hz is not the design's fin $design_fin Hz"
    }
    dict set ctx header [file normalize $env(SIGNOFF_HEADER)]
    dict set ctx netlist [file normalize $env(SIGNOFF_NETLIST)]
    dict set ctx dir [file normalize $env(SIGNOFF_DIR)]
    dict set ctx jobs [::heamix::spice::cores]
    progress_start $ctx [planned_runs $ctx 1]
    puts [figure_lines [pass $ctx 1]]
}

# ------------------------------------------------------------------------------
# Long form: the measured edges and trims into a dict file
# ------------------------------------------------------------------------------

# Writes d with each corner's trim and edges from the passes into path, keeping
# the file's leading comment lines. The band's asymmetry a is the shift of f0
# that would have centred the band on fin; the trim step reads it only when a
# corner has no stored trim.
proc heamix::bench::write_long {d path ratio passes} {
    # The trim and the asymmetry belong to the design's own ratio (DR3): another
    # ratio's pass writes its edges alone.
    set own [expr {$ratio == [dict get $d ratio]}]
    dict for {c p} $passes {
        if {$own && [dict get $p trim how] ne "stored"} {
            dict set d bias trim $c [format %.4f [dict get $p trim vtune]]
        }
        set band [dict get $p band]
        # An empty band, or fin alone, gives no edge to look at next time.
        if {[dict get $band empty] || [dict get $band lo] >= [dict get $band hi]} {
            if {[dict exists $d edges $ratio $c]} { dict unset d edges $ratio $c }
            continue
        }
        set fo [design_fo $d]
        set fin [expr {$ratio * $fo}]
        set centre [expr {([dict get $band lo] + [dict get $band hi]) / 2}]
        set a [expr {[dict get $p f0] / $fo * $fin / $centre - 1}]
        set e [list lo [format %.5g [dict get $band lo]] hi [format %.5g [dict get $band hi]]]
        if {$own} { lappend e a [format %.4f $a] }
        dict set d edges $ratio $c $e
    }
    set head {}
    if {[file readable $path]} {
        set fh [open $path r]
        foreach line [split [::read $fh] \n] {
            if {![regexp {^\s*#} $line]} break
            lappend head $line
        }
        close $fh
    }
    ::heamix::check $d $path
    ::heamix::write_file $path [join [concat $head [list [::heamix::format_dict $d]]] \n]
    puts "wrote the measured trims and edges into $path"
}
