# ==============================================================================
# lockpass.tcl  One corner's pass of the lock bench: trim, fin, band, false locks
# ==============================================================================
# The plan, section 5.3, bench 'lock' steps 1 to 4.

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
        check_trim $ctx $tr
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
        return [dict merge $out {band {empty 1} false_locks "" range_pct 0 range_bound 0 centre_err_pct 100} \
            [dict filter $tally key transients disagreements cpu drift]]
    }
    dict set ctx ic [dict get $p bias]
    # The band search and its points' settling (band_settle) read the edges in use.
    dict set ctx stored [stored_in_use $ctx $use_stored]
    set band [::heamix::band::edges $fin [list [namespace current]::locked_at $ctx] [dict get $ctx stored] 1]
    lassign [::heamix::band::figures $fin $band] range centre
    # An edge not found is a bound: the range is at least what was found, the centre unknown.
    set open [::heamix::band::open_sides $band]
    dict set out band $band
    dict set out range_pct $range
    dict set out range_bound [expr {[llength $open] > 0}]
    dict set out centre_err_pct [expr {[llength $open] ? "" : $centre}]
    puts [format "band %s: %.4f to %.4f GHz (low edge: %s; high edge: %s)%s" $c \
        [expr {[dict get $band lo] / 1e9}] [expr {[dict get $band hi] / 1e9}] \
        [dict get $band how lo] [dict get $band how hi] \
        [expr {[llength $open] ? "; the band reaches past the [join $open { and }] edge given, which is a bound" : ""}]]
    # False locks at ratio 3 and 5 are a property of the divide-by-4 input, the row
    # false_lock's (the plan, section 5.3 step 4); the divide-by-2 pass ends at its band.
    dict set out false_locks [expr {$ratio == 4
        ? [false_locks $ctx [dict get $band lo] [dict get $band hi] $f0 $open] : ""}]
    dict merge $out [dict filter $tally key transients disagreements cpu drift]
}

# The band search's point function: locked at each input frequency, all run at
# once from the settled bias, those above fin near the high edge with the longer
# settling that the ring's slow acquisition there needs (band_settle). A
# disagreement reads unlocked, and is counted.
proc heamix::bench::locked_at {ctx fins} {
    variable tally
    set pts [lmap f $fins { point [format "fin%.4f" [expr {$f / 1e9}]] $f [dict get $ctx ratio] \
        ic [dict get $ctx ic] settle [band_settle $ctx $f] }]
    set out {}
    foreach f $fins p [runs $ctx $pts] {
        puts [summary [dict get $ctx corner] $f $p [dict get $p folder]]
        if {![dict get $p agree]} { dict incr tally disagreements }
        lappend out [dict get $p locked]
    }
    return $out
}

# The stored edges a pass uses: the design's, or none in the long form (use_stored 0).
proc heamix::bench::stored_in_use {ctx use_stored} {
    expr {$use_stored ? [dict get $ctx stored] : {}}
}

# The settling of a band point at input frequency f: settle_cycles at or below fin and
# up to the stored high edge's inner check points (the grid's points inside the edge,
# deep in the band; heamix::band::check_points), high_settle_cycles at every other point
# above fin: the edge, the point beyond, and any point of a grid or bisection, which
# may lie at the band's true edge.
proc heamix::bench::band_settle {ctx f} {
    variable settle_cycles
    variable high_settle_cycles
    set ratio [dict get $ctx ratio]
    set fin [expr {$ratio * [dict get $ctx fo]}]
    set from $fin
    set s [dict get [::heamix::band::start $fin [dict get $ctx stored]] hi]
    if {[dict get $s state] eq "check"} {
        set inner [lrange [::heamix::band::check_points $fin $s] 0 end-2]
        if {[llength $inner]} { set from [expr {[lindex $inner end] * (1 + 1e-9)}] }
    }
    expr {$f > $from ? [dict get $high_settle_cycles $ratio] : $settle_cycles}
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

# No stored trim: secant steps for f0 = fo (1 + a), from the model's predicted trim where
# the dict has one (the second run below it, since the model's trims sit above the ring's
# own: studies/model), else from mid-range.
proc heamix::bench::trim_ring {ctx} {
    set lo [dict get $ctx vtune_lo]
    set hi [dict get $ctx vtune_hi]
    set dv [expr {0.05 * ($hi - $lo)}]
    if {[dict get $ctx trim_start] ne ""} {
        set v0 [::heamix::band::clamp [dict get $ctx trim_start] $lo $hi]
        set v1 [expr {$v0 - $dv}]
        puts [format "trim %s: from the model's predicted trim, VTUNE %.4f V" [dict get $ctx corner] $v0]
    } else {
        set v0 [expr {($lo + $hi) / 2}]
        set v1 [expr {$v0 + $dv}]
    }
    set target [expr {[dict get $ctx fo] * (1 + [dict get $ctx asym])}]
    ::heamix::band::trim [list [namespace current]::f0_at $ctx] $target $v0 $v1 $lo $hi
}

# A trim that did not converge within its count (heamix::band::converged) is an error of
# the corner (code HEAMIX TRIM), naming it, the last run's VTUNE and f0, and the closest:
# nothing is reported from a corner whose ring stands at no known trim.
proc heamix::bench::check_trim {ctx tr} {
    if {[::heamix::band::converged [dict get $tr how]]} return
    set target [expr {[dict get $ctx fo] * (1 + [dict get $ctx asym])}]
    lassign [dict get $tr last] v f
    ::heamix::fail [format "%s: the trim did not converge (%s): the last run at VTUNE %.4f V ran at f0 %.6f GHz,\
        the closest at VTUNE %.4f V at %.6f GHz, against a target of %.6f GHz within %g %%; nothing is\
        reported from %s" [dict get $ctx corner] [dict get $tr how] $v [expr {$f / 1e9}] \
        [dict get $tr vtune] [expr {[dict get $tr f0] / 1e9}] [expr {$target / 1e9}] \
        [expr {100 * $::heamix::band::trim_tol}] [dict get $ctx corner]] TRIM
}

# ------------------------------------------------------------------------------
# False locks
# ------------------------------------------------------------------------------

# False locks at ratio 3 and 5 (falselock.tcl): each ratio's chase by short runs from
# R f0, then its settled runs, both ratios a round at a time. Returns the count: the
# ratios whose output follows the drive at D and at a side with D/R inside the band's
# output range, and the ratios left undecided. open lists the band's sides whose edge is a
# bound (heamix::band::open_sides): the band reaches past them, so a lock beyond counts.
proc heamix::bench::false_locks {ctx fin_lo fin_hi f0 {open {}}} {
    set c [dict get $ctx corner]
    set ratio [dict get $ctx ratio]
    set chases {}
    foreach r $::heamix::falselock::ratios { dict set chases $r [::heamix::falselock::chase_start $r $f0] }
    set chases [chase $ctx $chases]
    set count 0
    set judged {}
    dict for {r s} $chases {
        if {[dict get $s drive] eq ""} {
            puts [format "false-lock %s ratio %d: undecided, counted: the chase ended: %s" $c $r [dict get $s how]]
            incr count
            continue
        }
        puts [format "false-lock %s ratio %d: chased drive %.6f GHz (%s)" $c $r \
            [expr {[dict get $s drive] / 1e9}] [dict get $s how]]
        dict set judged $r [::heamix::falselock::judge_start $r [dict get $s drive] [expr {$r * $f0}] \
            [::heamix::falselock::lean [dict get $s runs] $r]]
    }
    dict for {r s} [judge $ctx $judged] {
        set inband [in_band [dict get $s centre] $r $fin_lo $fin_hi $ratio $open]
        set words [::heamix::falselock::runs_words $s]
        if {[dict get $s false] && !$inband} {
            puts [format "false-lock %s ratio %d: locked (%s), but at an output of %.6f GHz, outside the band's\
                output range: not counted; settled runs: %s" $c $r [dict get $s why] \
                [expr {[dict get $s centre] / $r / 1e9}] $words]
            continue
        }
        incr count [dict get $s false]
        puts [format "false-lock %s ratio %d: %s: %s; settled runs: %s" $c $r \
            [expr {[dict get $s false] ? "false lock" : "no lock"}] [dict get $s why] $words]
    }
    return $count
}

# Whether a false lock centred at drive D (judged at ratio r) lies inside the band's
# output range, fin_lo/ratio to fin_hi/ratio: an undecided centre ("") counts, and so does
# one past a side whose edge is a bound (open), since the band reaches past it.
proc heamix::bench::in_band {centre r fin_lo fin_hi ratio open} {
    if {$centre eq ""} { return 1 }
    set f [expr {$centre / $r}]
    expr {("lo" in $open || $f >= $fin_lo / $ratio) && ("hi" in $open || $f <= $fin_hi / $ratio)}
}

# Runs the chases' short runs, a round of both ratios at a time, from the bias settled
# at fin; returns the ended chases.
proc heamix::bench::chase {ctx chases} {
    while 1 {
        set pts {}
        set owners {}
        dict for {r s} $chases {
            set d [::heamix::falselock::chase_next $s]
            if {$d eq ""} continue
            lappend pts [point [format "x%d_chase%.6f" $r [expr {$d / 1e9}]] $d $r ic [dict get $ctx ic]]
            lappend owners $r
        }
        if {![llength $pts]} { return $chases }
        foreach r $owners pt $pts p [runs $ctx $pts] {
            set d [dict get $pt fin]
            set f [dict get $p fit]
            puts [format "false-lock %s ratio %d chase: drive %.6f GHz, output %.6f GHz, %+.0f ppm from drive/%d, run %s" \
                [dict get $ctx corner] $r [expr {$d / 1e9}] [expr {$f / 1e9}] \
                [expr {1e6 * [::heamix::falselock::miss $d $f $r]}] $r [dict get $p folder]]
            dict set chases $r [::heamix::falselock::chase_advance [dict get $chases $r] $d $f]
        }
    }
}

# Runs the judgements' settled runs ({ratio state ...}), a round of every ratio's next
# drives at a time, each from the bias settled at fin and settling at its own drive;
# returns the ended judgements.
proc heamix::bench::judge {ctx judged} {
    while 1 {
        set pts {}
        set owners {}
        dict for {r s} $judged {
            foreach d [::heamix::falselock::judge_next $s] {
                lappend pts [point [format "x%d_settled%.6f" $r [expr {$d / 1e9}]] $d $r ic [dict get $ctx ic] \
                    settle [::heamix::falselock::settle $r] window $::heamix::falselock::judged_window]
                lappend owners $r
            }
        }
        if {![llength $pts]} { return $judged }
        set got {}
        foreach r $owners pt $pts p [runs $ctx $pts] {
            set d [dict get $pt fin]
            set f [dict get $p fit]
            puts [format "false-lock %s ratio %d settled: drive %.6f GHz, output %.6f GHz, %+.0f ppm from drive/%d, bias moved %.2f mV, run %s" \
                [dict get $ctx corner] $r [expr {$d / 1e9}] [expr {$f / 1e9}] \
                [expr {1e6 * [::heamix::falselock::miss $d $f $r]}] $r \
                [drift_mv [dict get $ctx ic] [dict get $p bias]] [dict get $p folder]]
            dict lappend got $r [list $d $f]
        }
        dict for {r results} $got {
            dict set judged $r [::heamix::falselock::judge_advance [dict get $judged $r] $results]
        }
    }
}

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

# The figures of a pass as 'name = value' lines. An empty band prints no
# false_locks: none were run. A band with an edge not found (range_bound 1) has a range
# of at least what was found and no known centre. In tclsh (mode tclsh) they print as
# 'range_pct = >= X' and 'centre_err_pct = undetermined'. Under the sign-off command
# (mode signoff), whose figures are 'name = number', the range prints as its bound X, which
# passes the specification's 'at least' row only where X itself meets it, and the centre
# prints no figure, so that its row fails as one that could not be decided; the flag
# range_pct_is_bound goes into the command's results beside them.
proc heamix::bench::figure_lines {p {mode tclsh}} {
    set band [dict get $p band]
    set lines {}
    if {![dict get $band empty]} {
        foreach side {lo hi} {
            set b [expr {$side in [::heamix::band::open_sides $band]}]
            lappend lines [format "fin_%s_ghz = %s%.4f" $side [expr {$b && $mode eq "tclsh" ? ($side eq "lo" ? "<= " : ">= ") : ""}] \
                [expr {[dict get $band $side] / 1e9}]]
        }
    } else {
        lappend lines "fin itself is not locked: the band is empty and no false-lock drive was run"
    }
    set bound [dict get $p range_bound]
    lappend lines [format "range_pct = %s%.3f" [expr {$bound && $mode eq "tclsh" ? ">= " : ""}] [dict get $p range_pct]]
    lappend lines "range_pct_is_bound = $bound"
    if {!$bound} {
        lappend lines [format "centre_err_pct = %.3f" [dict get $p centre_err_pct]]
    } elseif {$mode eq "tclsh"} {
        lappend lines "centre_err_pct = undetermined (an edge lies past the search's grid)"
    } else {
        lappend lines "centre_err_pct is undetermined and not printed: an edge lies past the search's grid"
    }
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
# with $SIGNOFF_HEADER and $SIGNOFF_NETLIST (its parallel transistors merged into a copy
# in $SIGNOFF_DIR: merged_netlist), working in $SIGNOFF_DIR.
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
    ::heamix::spice::need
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
    dict set ctx dir [file normalize $env(SIGNOFF_DIR)]
    set ctx [merged_netlist $ctx [dict get $d kit] [dict get $ctx dir] $env(SIGNOFF_NETLIST)]
    dict set ctx jobs [::heamix::spice::cores]
    progress_start $ctx [planned_runs $ctx 1]
    puts [figure_lines [pass $ctx 1] signoff]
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
