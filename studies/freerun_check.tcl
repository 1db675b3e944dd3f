# ==============================================================================
# freerun_check.tcl  Second opinions on the free-running bench's f0 and phase steps
# ==============================================================================
# tclsh studies/freerun_check.tcl NETLIST DIR OUT ?CORNERS?
# For designs/ilfd4_sky130.dict on NETLIST, at each corner of CORNERS (tt when none
# is given): the bench's own free-running deck of a corner run (heamix::bench
# freerun), with two additions before its 'rusage' line: ngspice's fourier table of
# ring0 over the window (fundamental fo/K, K the window's count of periods) and the
# four rings linearized to 1 ps over the window and written out. One run a corner,
# in a folder under DIR, read three ways: by the bench's own reader; by hand from
# the saved waveform (zero crossings by linear interpolation, rising and falling,
# none of the bench's phase procs); and f0 from the fourier table. Writes OUT: the
# readings side by side, each difference against its stated tolerance.

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require heamix

# A bad argument or a failed run is one line, not a trace.
proc stop {msg} {
    puts stderr $msg
    exit 1
}

lassign $argv netlist dir out corners
if {$netlist eq "" || $dir eq "" || $out eq "" || [llength $argv] > 4} {
    puts stderr "usage: tclsh studies/freerun_check.tcl NETLIST DIR OUT ?CORNERS?"
    exit 1
}
if {![file readable $netlist]} { stop "heamix: no netlist '$netlist'" }
set d [heamix::read [file join $root designs ilfd4_sky130.dict]]
set facts [heamix::kit [dict get $d kit]]
if {$corners eq ""} { set corners tt }
if {[catch {heamix::bench::check_corners $corners $facts} corners]} { stop $corners }

set fo [heamix::bench::design_fo $d]
# K: the bench's window of a corner run, in periods of fo; fourier's fundamental
# fo/K puts fo on harmonic K and reads the whole window (its last period of fo/K).
set K $heamix::freerun::window_cycles
set f1 [expr {$fo / $K}]
set tw [expr {$heamix::freerun::startup_cycles / $fo}]
set tend [expr {($heamix::freerun::startup_cycles + $K) / $fo}]
# The hand reading: the saved waveform's step, and f0 over the window's last periods.
set lin_step 1e-12
set f0_cycles 20
# Tolerances of the differences.
set tol_f0_pct 0.2
set tol_step_deg 0.5

# ------------------------------------------------------------------------------
# The run
# ------------------------------------------------------------------------------

# The lines added before the deck's 'rusage time': fourier first, on the run's own
# plot; then linearize, whose new plot becomes the current one.
proc opinion_lines {} {
    global K f1 tw tend lin_step
    subst {* second opinions (studies/freerun_check.tcl): fourier of ring0 with fundamental
* fo/$K, so over the window's last $K periods of fo, harmonics up to 2 fo
set nfreqs = [expr {2 * $K + 1}]
set fourgridsize = [expr {32 * $K}]
fourier [format %.12e $f1] ring0 > fourier.txt
* the four rings at a fixed step over the window, for the hand reading
let lin-tstart = [format %.12e $tw]
let lin-tstop = [format %.12e $tend]
let lin-tstep = [format %.6e $lin_step]
linearize ring0 ring1 ring2 ring3
set wr_singlescale
set wr_vecnames
wrdata rings.txt ring0 ring1 ring2 ring3
}
}

# The bench's deck with those lines; a deck without the line fails in one line.
proc with_opinions {deck} {
    set mark "\nrusage time\n"
    if {[string first $mark $deck] < 0} {
        stop "heamix: the bench's free-running deck has no 'rusage time' line to add the second opinions before"
    }
    string map [list $mark "\n[opinion_lines]rusage time\n"] $deck
}

file mkdir $dir
set folders {}
set trims {}
foreach c $corners {
    if {[catch {heamix::freerun::context $d $c [dict get $facts vdd]} ctx]} { stop $ctx }
    set ctx [heamix::bench::attach $ctx [dict get $d kit] $dir $netlist]
    set f [file join $dir $c freerun]
    heamix::freerun::prepare $f [with_opinions [heamix::freerun::deck $ctx $K ""]] 1
    lappend folders $f
    dict set trims $c [dict get $ctx trim]
}
if {[catch {heamix::spice::run $folders} msg]} { stop $msg }

# ------------------------------------------------------------------------------
# Hand reading of the saved waveform
# ------------------------------------------------------------------------------

# The wrdata file: {time {..} ring0 {..} .. ring3 {..}}, checked to span the window.
proc saved_rings {path} {
    global tw tend lin_step
    if {![file readable $path]} { stop "heamix: no saved waveform '$path'" }
    set fh [open $path r]
    set rows [split [string trim [read $fh]] \n]
    close $fh
    set names {time ring0 ring1 ring2 ring3}
    if {[lrange [lindex $rows 0] 0 end] ne $names} {
        stop "heamix: $path: line 1 is not the heading '$names'"
    }
    set w [dict create]
    foreach k $names { dict set w $k {} }
    set i 1
    foreach row [lrange $rows 1 end] {
        incr i
        if {[llength $row] != 5} { stop "heamix: $path: line $i does not hold 5 numbers" }
        foreach k $names x $row { dict lappend w $k $x }
    }
    set t [dict get $w time]
    if {[llength $t] < 3 || abs([lindex $t 0] - $tw) > $lin_step || abs([lindex $t end] - $tend) > $lin_step} {
        stop "heamix: $path: the samples do not span the window $tw to $tend s"
    }
    return $w
}

# The times where v crosses zero in one sense (rise or fall), each by linear
# interpolation between the two samples either side of zero.
proc crossings {t v sense} {
    set s [expr {$sense eq "rise" ? 1.0 : -1.0}]
    set out {}
    set ta [lindex $t 0]
    set va [expr {$s * [lindex $v 0]}]
    foreach tb [lrange $t 1 end] x [lrange $v 1 end] {
        set vb [expr {$s * $x}]
        if {$va < 0 && $vb >= 0} { lappend out [expr {$ta + ($tb - $ta) * $va / ($va - $vb)}] }
        set ta $tb
        set va $vb
    }
    return $out
}

# The mean lag from each time of 'from' to the first time of 'to' after it, and
# how many cycles it averages; a time with no later one in 'to' is left out.
proc mean_lag {from to} {
    set j 0
    set n 0
    set sum 0.0
    foreach t $from {
        while {$j < [llength $to] && [lindex $to $j] <= $t} { incr j }
        if {$j == [llength $to]} break
        set sum [expr {$sum + [lindex $to $j] - $t}]
        incr n
    }
    list [expr {$n ? $sum / $n : 0.0}] $n
}

# f0 from ring0's rising crossings in the window's last f0_cycles periods of fo:
# their count less one over their span.
proc hand_f0 {rises} {
    global fo tend f0_cycles
    set late {}
    foreach x $rises { if {$x >= $tend - $f0_cycles / $fo} { lappend late $x } }
    if {[llength $late] < 2} { return [list 0.0 [llength $late]] }
    list [expr {([llength $late] - 1) / ([lindex $late end] - [lindex $late 0])}] [llength $late]
}

# The four adjacent steps in degrees, one crossing sense: stage i to i+1 alike, and
# stage 3 to stage 0 from the other sense, since the ring closes crossed.
proc hand_steps {x sense f0} {
    set other [expr {$sense eq "rise" ? "fall" : "rise"}]
    set pairs [list [list 0 $sense 1 $sense] [list 1 $sense 2 $sense] [list 2 $sense 3 $sense] \
        [list 3 $other 0 $sense]]
    set steps {}
    set least ""
    foreach p $pairs {
        lassign $p a sa b sb
        lassign [mean_lag [dict get $x $a $sa] [dict get $x $b $sb]] lag n
        lappend steps [expr {360.0 * $f0 * $lag}]
        if {$least eq "" || $n < $least} { set least $n }
    }
    list $steps $least
}

# The largest departure of the steps from 45 degrees, as the specification's figure.
proc departure {steps} {
    tcl::mathfunc::max {*}[lmap s $steps { expr {abs($s - 45.0)} }]
}

# The hand reading: f0 and the steps from rising and from falling crossings. A ring
# with fewer than 3 crossings a stage in either sense reads as not grown.
proc hand_reading {w} {
    set x {}
    foreach s {0 1 2 3} {
        foreach sense {rise fall} {
            set c [crossings [dict get $w time] [dict get $w ring$s] $sense]
            if {[llength $c] < 3} { return [dict create grown 0] }
            dict set x $s $sense $c
        }
    }
    lassign [hand_f0 [dict get $x 0 rise]] f0 n
    if {$n < 2} { return [dict create grown 0] }
    lassign [hand_steps $x rise $f0] rise nr
    lassign [hand_steps $x fall $f0] fall nf
    # Each stage's time above zero a period: 180 degrees when its falling crossing
    # lies half a period after its rising one.
    set high [lmap s {0 1 2 3} {
        expr {360.0 * $f0 * [lindex [mean_lag [dict get $x $s rise] [dict get $x $s fall]] 0]}
    }]
    dict create grown 1 f0 $f0 f0_count $n rise $rise fall $fall cycles [expr {min($nr, $nf)}] \
        err_rise [departure $rise] err_fall [departure $fall] high $high
}

# ------------------------------------------------------------------------------
# fourier
# ------------------------------------------------------------------------------

# The rows {harmonic frequency magnitude} of ngspice's fourier table of ring0.
proc fourier_table {path} {
    global K
    if {![file readable $path]} { stop "heamix: no fourier table '$path'" }
    set fh [open $path r]
    set lines [split [read $fh] \n]
    close $fh
    if {[lsearch -exact $lines "Fourier analysis for ring0:"] < 0} {
        stop "heamix: $path: no line 'Fourier analysis for ring0:'"
    }
    set num $::heamix::number
    set rows {}
    foreach line $lines {
        if {[regexp "^\\s*(\[0-9\]+)\\s+($num)\\s+($num)\\s+\\S+\\s+\\S+\\s+\\S+\\s*\$" $line -> h f m]} {
            if {$h != [llength $rows]} { stop "heamix: $path: harmonic $h out of order" }
            lappend rows [list $h [expr {double($f)}] [expr {double($m)}]]
        }
    }
    if {[llength $rows] != 2 * $K + 1} {
        stop "heamix: $path: [llength $rows] harmonics, not [expr {2 * $K + 1}]"
    }
    return $rows
}

# The harmonic of largest magnitude (DC aside): its number, f0 = its number times
# fo/K, and the magnitudes of it and its two neighbours.
proc fourier_reading {rows} {
    global f1
    set best 1
    foreach r [lrange $rows 1 end] {
        if {[lindex $r 2] > [lindex $rows $best 2]} { set best [lindex $r 0] }
    }
    set mags [lmap k [list [expr {$best - 1}] $best [expr {$best + 1}]] {
        expr {$k < [llength $rows] ? [lindex $rows $k 2] : ""}
    }]
    dict create h $best f0 [expr {$best * $f1}] mags $mags
}

# ------------------------------------------------------------------------------
# Readings side by side
# ------------------------------------------------------------------------------

# An angle difference, into (-180, 180].
proc angle_diff {a b} {
    set x [expr {fmod($a - $b, 360.0)}]
    if {$x > 180} { set x [expr {$x - 360}] }
    if {$x <= -180} { set x [expr {$x + 360}] }
    return $x
}

proc verdict {ok} { expr {$ok ? "within" : "**outside**"} }

# The hand reading's rows beside the bench's: f0, the four steps, their sum and the
# phase error; beyond, the variable named, gets each difference outside its tolerance.
proc hand_rows {c bench hand beyondvar} {
    global tol_f0_pct tol_step_deg
    upvar 1 $beyondvar beyond
    set lines [list "| figure | bench | hand, rising | hand, falling | hand - bench, rising | hand - bench, falling | tolerance | verdict |" \
        "|---|---|---|---|---|---|---|---|"]
    set fb [dict get $bench f0]
    set fh [dict get $hand f0]
    set df [expr {100 * ($fh - $fb) / $fb}]
    set ok [expr {abs($df) <= $tol_f0_pct}]
    if {!$ok} { lappend beyond [format "%s f0: hand %+.4f %% from the bench" $c $df] }
    lappend lines [format "| f0 MHz | %.4f | %.4f | | %+.4f %% | | %.1f %% | %s |" \
        [expr {$fb / 1e6}] [expr {$fh / 1e6}] $df $tol_f0_pct [verdict $ok]]
    set names {"step 0 to 1" "step 1 to 2" "step 2 to 3" "step 3 to 0 (crossed)"}
    lappend names "phase error (largest departure from 45)"
    set b [concat [dict get $bench steps] [dict get $bench phase_err]]
    set r [concat [dict get $hand rise] [dict get $hand err_rise]]
    set l [concat [dict get $hand fall] [dict get $hand err_fall]]
    foreach name $names xb $b xr $r xl $l {
        set dr [angle_diff $xr $xb]
        set dl [angle_diff $xl $xb]
        set ok [list [expr {abs($dr) <= $tol_step_deg}] [expr {abs($dl) <= $tol_step_deg}]]
        foreach o $ok sense {rising falling} x [list $dr $dl] {
            if {!$o} { lappend beyond [format "%s %s: hand, %s, %+.3f deg from the bench" $c $name $sense $x] }
        }
        if {[string match phase* $name]} {
            lappend lines [format "| sum of the four steps deg | %.3f | %.3f | %.3f | | | | |" \
                [expr [join [lrange $b 0 3] +]] [expr [join [lrange $r 0 3] +]] [expr [join [lrange $l 0 3] +]]]
        }
        lappend lines [format "| %s deg | %.3f | %.3f | %.3f | %+.3f | %+.3f | %.1f deg | %s, %s |" \
            $name $xb $xr $xl $dr $dl $tol_step_deg [verdict [lindex $ok 0]] [verdict [lindex $ok 1]]]
    }
    return $lines
}

# The fourier reading beside the bench's f0, judged within one harmonic of fo/K.
proc fourier_rows {c bench four beyondvar} {
    global f1
    upvar 1 $beyondvar beyond
    set h [dict get $four h]
    set dfo [expr {[dict get $bench f0] - [dict get $four f0]}]
    set ok [expr {abs($dfo) <= $f1 * (1 + 1e-9)}]
    if {!$ok} { lappend beyond [format "%s f0: the bench %+.4f MHz from fourier" $c [expr {$dfo / 1e6}]] }
    set mags [join [lmap m [dict get $four mags] { expr {$m eq "" ? "-" : [format %.4g $m]} }] " / "]
    list "| fourier of ring0 | largest harmonic | its f MHz | magnitude V, harmonics [expr {$h - 1}] / $h / [expr {$h + 1}] | bench - fourier MHz | tolerance | verdict |" \
        "|---|---|---|---|---|---|---|" \
        [format "| fundamental %.0f MHz | %d | %.4f | %s | %+.4f | %.0f MHz (one harmonic) | %s |" \
            [expr {$f1 / 1e6}] $h [expr {[dict get $four f0] / 1e6}] $mags [expr {$dfo / 1e6}] \
            [expr {$f1 / 1e6}] [verdict $ok]]
}

# One corner's section of OUT: the run, the hand reading's rows, its counts and each
# stage's time above zero, then the fourier reading's row.
proc corner_lines {c bench hand four cpu beyondvar} {
    global f0_cycles trims
    upvar 1 $beyondvar beyond
    set lines [list "## $c" "" [format "VTUNE at the stored trim %.2f V; run folder \`%s\`, %.1f CPU-s\
        (cpu.txt)." [dict get $trims $c] [file join DIR $c freerun] $cpu] ""]
    if {![dict get $bench grown] || ![dict get $hand grown] || ![llength [dict get $bench steps]]} {
        lappend lines [format "Not compared: the bench reads grown %s (least swing %.1f mV), the hand\
            reading %s." [dict get $bench grown] [expr {1e3 * [dict get $bench swing]}] \
            [expr {[dict get $hand grown] ? "grown" : "not grown"}]] ""
        lappend beyond "$c: not compared (a ring that has not grown)"
        return $lines
    }
    lappend lines {*}[hand_rows $c $bench $hand beyond]
    lappend lines "" [format "The hand f0 is over %d rising crossings of ring0 in the window's last %d periods;\
        each step is a mean over at least %d cycles. Each stage's time above zero a period, from the\
        saved waveform (180 degrees when its falling crossing lies half a period after its rising one):\
        stage 0 %.3f, stage 1 %.3f, stage 2 %.3f, stage 3 %.3f degrees." \
        [dict get $hand f0_count] $f0_cycles [dict get $hand cycles] {*}[dict get $hand high]] ""
    lappend lines {*}[fourier_rows $c $bench $four beyond] ""
    return $lines
}

set results {}
foreach c $corners f $folders {
    if {[catch {
        set bench [heamix::freerun::figures [heamix::freerun::read [file join $f freerun.out]]]
        set cpu [heamix::bench::cpu_seconds $f]
    } msg]} { stop $msg }
    set hand [hand_reading [saved_rings [file join $f rings.txt]]]
    set four [fourier_reading [fourier_table [file join $f fourier.txt]]]
    dict set results $c [list $bench $hand $four $cpu]
    puts [format "%s: bench f0 %.4f MHz, steps %s; hand f0 %.4f MHz, steps %s (rising) %s (falling);\
        fourier harmonic %d, %.4f MHz" $c [expr {[dict get $bench f0] / 1e6}] \
        [join [lmap x [dict get $bench steps] { format %.3f $x }] /] \
        [expr {[dict get $hand grown] ? [dict get $hand f0] / 1e6 : 0}] \
        [join [lmap x [expr {[dict get $hand grown] ? [dict get $hand rise] : {}}] { format %.3f $x }] /] \
        [join [lmap x [expr {[dict get $hand grown] ? [dict get $hand fall] : {}}] { format %.3f $x }] /] \
        [dict get $four h] [expr {[dict get $four f0] / 1e6}]]
}

# ------------------------------------------------------------------------------
# OUT
# ------------------------------------------------------------------------------

# The simulator's name and version, as its banner gives them.
proc ngspice_version {} {
    catch {exec ngspice -v} banner
    expr {[regexp {ngspice-[0-9]+} $banner v] ? $v : "ngspice of unknown version"}
}

set commit [string trim [exec git -C $root rev-parse --short HEAD]]
# Changes to the code that makes the figures; the studies' own records under doc/ aside.
set changed [string trim [exec git -C $root status --porcelain --untracked-files=no -- heamix studies designs benches]]
set tracked [string trim [exec git -C $root ls-files studies/freerun_check.tcl]]
set args [list [heamix::project_path $netlist] DIR [heamix::project_path $out]]
if {[llength $argv] > 3} { lappend args [expr {[llength $corners] > 1 ? "\"$corners\"" : $corners}] }
set lines [list \
    "<!-- Generated by studies/freerun_check.tcl; do not edit, run it again. -->" \
    "# Second opinions on the free-running bench's f0 and phase steps" "" \
    "The free-running run of \`designs/ilfd4_sky130.dict\` on \`[heamix::project_path $netlist]\`, one a corner:\
        the bench's own deck of a corner run (\`heamix::freerun::deck\`: start-up\
        $heamix::freerun::startup_cycles and window $K periods of fo, from the balanced operating point\
        with the 40 aC kick, VTUNE at the corner's stored trim), with two additions before its\
        \`rusage\` line. Each run is read three ways:" "" \
    "- bench: \`heamix::freerun::read\` and \`heamix::freerun::figures\` on the run's \`freerun.out\`, as\
        \`heamix::bench freerun\` prints them: f0 from stage 0's rising crossings over the window,\
        (last - first) / (count - 1); each stage's phase the circular mean of its rising crossings'\
        lag behind stage 0's; the step 3 to 0 from the phase of stage 3's falling crossings, which the\
        inverse of stage 3 (stage 0's input) rises at." \
    [format "- hand: ring0 to ring3 linearized by ngspice to a %.0f ps step over the window and written out\
        (\`rings.txt\`), read by the study's own code: zero crossings by linear interpolation between\
        samples, rising and falling; f0 from ring0's rising crossings in the window's last %d periods,\
        their count less one over their span; the step from stage i to i+1 the mean over cycles of the\
        lag from a crossing of stage i to the next like crossing of stage i+1, times 360 f0; the step 3\
        to 0 from stage 3's falling crossing to stage 0's next rising one (rising column), and from\
        stage 3's rising crossing to stage 0's next falling one (falling column), since the ring\
        closes crossed. Together the two columns are the eight spacings round a period of the ring's\
        eight phases (each stage's rising and falling crossing): the bench reads the rising column's\
        crossings." \
        [expr {$lin_step * 1e12}] $f0_cycles] \
    [format "- fourier: ngspice's \`fourier\` of ring0 with fundamental fo/%d = %.0f MHz, so over the\
        window's last %d periods of fo (the whole window), %d harmonics, grid %d points; f0 is the\
        harmonic of largest magnitude times %.0f MHz." $K [expr {$f1 / 1e6}] $K [expr {2 * $K + 1}] \
        [expr {32 * $K}] [expr {$f1 / 1e6}]] "" \
    [format "Tolerances: the hand f0 within %.1f %% of the bench's; the bench's f0 within one harmonic\
        (%.0f MHz, %.1f %% of fo) of the fourier reading; each step and the phase error within %.1f degree\
        of the bench's (differences of angles taken into -180 to 180 degrees)." $tol_f0_pct \
        [expr {$f1 / 1e6}] [expr {100.0 / $K}] $tol_step_deg] "" \
    [format "What each check resolves. Both other readings read the same run as the bench, so they check\
        its reading, not the simulation. The hand reading reads the waveform as sampled at %.0f ps, not the\
        solver's own points, and its steps come from pairs of crossings, not from phases against stage 0:\
        a swapped edge moves a step by 180 degrees, a swapped stage order turns a 45-degree step into 315\
        or 90, and a factor of 2 in f0 doubles or halves f0 and every step. The fourier reading places f0\
        on the harmonic of fo/%d nearest it, within half a harmonic (%.1f MHz): a bench f0 off by more\
        than 1.5 harmonics (%.1f %%) always fails the check, so a factor of 2 or a 5 %% error is caught;\
        one off by less than half a harmonic (%.2f %%) always passes, so a 0.1 %% error is not." \
        [expr {$lin_step * 1e12}] $K [expr {$f1 / 2e6}] [expr {150.0 / $K}] [expr {50.0 / $K}]] "" \
    "Run: \`tclsh studies/freerun_check.tcl [join $args]\` on commit $commit[expr {$changed eq "" ? ""
        : ", with changes to its code"}][expr {$tracked ne "" ? "" : ", the study not yet committed"}];\
        [ngspice_version]." ""]
set beyond {}
dict for {c r} $results {
    lassign $r bench hand four cpu
    lappend lines {*}[corner_lines $c $bench $hand $four $cpu beyond]
}
lappend lines "## Beyond tolerance" ""
if {![llength $beyond]} {
    lappend lines "None: every difference lies within its tolerance at [join $corners {, }]."
} else {
    foreach x $beyond { lappend lines "- $x" }
}
heamix::write_file $out [join $lines \n]\n
puts "wrote $out"
if {[llength $beyond]} { puts "beyond tolerance:\n[join $beyond \n]" }
