# ==============================================================================
# freerun.tcl  Free-running bench of the ring: f0, swing, phase error, start-up gain
# ==============================================================================
# The plan, sections 4.2, 5.1 and 5.3 (bench 'freerun'), and the design review,
# DR5, DR7, DR18, SR3 and SR4. No injection, VTUNE at the corner's own stored trim,
# the ring started from its balanced DC operating point with a small kick.

namespace eval heamix::freerun {
    # Counts, in periods of the design's output frequency fo.
    # Start-up: the ring must reach full swing within it, or it reads as not grown.
    # From the kick below the extracted cell reached full swing within 2 periods at tt,
    # ss_hot and ff_cold (its swing over the second nanosecond within 0.1 % of the later
    # swing; runs of 2026-12-23 at the stored trims), each stage's small-signal gain at
    # balance being 6.1 to 8.1; 20 periods leave room for a ring whose gain falls toward
    # the plan's 1.6 (DR18).
    variable startup_cycles 20
    # Window of a corner run: the phase of each stage is a mean over about 40 crossings.
    variable window_cycles  40
    # Window of a mismatch sample: start-up plus about 20 cycles, enough for f0 (plan 5.3).
    variable sample_cycles  20
    # Start-up kick into OUT0P: 1 uA, 30 ps flat with 10 ps edges, 40 aC, about 1 mV
    # on the ring node's ~40 fF: small enough that a ring which cannot start by itself
    # shows it (SR3), where the lock runs use 8 fC to save start-up cycles. The solver's
    # own disturbance of the balanced point also starts the ring: with no kick the
    # extracted cell at tt swung 0.51 V over the first nanosecond and 2.94 V over the
    # second, against 2.53 and 3.07 V with it (runs of 2026-12-23).
    variable kick           {1e-6 30e-12}
    # Largest time step of the free-running runs: 10 ps, the step that the bench's phase
    # error, swing and f0 were read at (the lock runs' own step is heamix::bench::tmax).
    variable tmax           10e-12
    # A ring has grown when each stage swings at least the lock detectors' dead-ring
    # level ($::heamix::detect::swing_min) with at least crossings_min rising crossings,
    # and its first window period holds grown_share of its last period's swing: a ring
    # still growing at the window's start did not reach full swing in the start-up count.
    variable crossings_min  3
    variable grown_share    0.95
    # The ring's four stages: adjacent stages sit 360 / (2 x 4) = 45 degrees apart at fo.
    variable stages         {0 1 2 3}
    variable step_deg       45.0
    # What a ring that has not grown prints (DR5): measured results, not failures.
    variable dead_f0        0
    variable dead_phase     180
}

# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

# heamix::bench freerun $d ?-corners tt|all|LIST? ?-netlist FILE? ?-dir DIR? ?-jobs N?
# Per corner: the transient from balance and the start-up gain's operating point,
# run together; prints the figures and returns {corner figures ...}.
proc heamix::bench::freerun {d args} {
    set d [::heamix::check $d]
    set opt [::heamix::options $args [dict create -corners tt -netlist "" -dir "" -jobs "" -wiring ""]]
    set facts [::heamix::kit [dict get $d kit]]
    set jobs [::heamix::spice::jobs [dict get $opt -jobs]]
    set corners [check_corners [dict get $opt -corners] $facts]
    set plan [netlist_plan $d [dict get $opt -netlist] [dict get $opt -wiring]]
    set dir [dict get $opt -dir]
    if {$dir eq ""} {
        set dir [file join $::heamix::root build bench [dict get $d name] freerun [dict get $plan source]]
    }
    ::heamix::writable_dir $dir -dir
    # by full path: ngspice runs in each run folder, where a relative path would not resolve
    set dir [file normalize $dir]
    # Everything is checked before the first file is written.
    ::heamix::spice::need
    set ctxs {}
    foreach c $corners {
        ::heamix::spice::header [dict get $d kit] $c
        set ctx [::heamix::freerun::context $d $c [dict get $facts vdd] 1]
        dict set ctx wiring [dict get $plan wiring]
        dict set ctx jobs $jobs
        dict set ctx tclsh 1
        lappend ctxs $ctx
    }
    set netlist [place_netlist $d $dir $plan]
    set out {}
    set failed {}
    foreach c $corners ctx $ctxs {
        set ctx [attach $ctx [dict get $d kit] $dir $netlist]
        dict set ctx dir [file join $dir $c]
        # Only the model's trim: the ring is trimmed first; a trim that does not converge
        # reports nothing from its corner, and the others go on.
        if {[dict get $ctx trim] eq "" && [trim_failed {::heamix::freerun::trim_first $ctx} ctx]} {
            lappend failed $c
            continue
        }
        set fig [::heamix::freerun::corner $ctx ""]
        if {[dict exists $ctx trim_tally]} {
            # the trim's runs count with the corner's
            dict incr fig transients [dict get $ctx trim_tally transients]
            dict set fig cpu [expr {[dict get $fig cpu] + [dict get $ctx trim_tally cpu]}]
        }
        dict set fig trim [dict get $ctx trim]
        puts [::heamix::freerun::figure_lines $fig]
        lappend out $c $fig
    }
    if {[llength $failed]} { fail_trims $failed }
    return $out
}

# What a corner's runs need: the lock bench's context (levels, current, the
# corner's trim), the schematic netlist for the gain run and the kit's device models.
# The bench runs at the corner's own stored trim (SR4); with search 1 a dict that holds
# only the model's predicted trim is trimmed first (trim_first), else a corner with no
# stored trim is an error.
proc heamix::freerun::context {d corner vdd {search 0}} {
    set ctx [::heamix::bench::context $d $corner $vdd [dict get $d ratio] 0]
    if {[dict get $ctx trim] eq "" && !($search && [dict get $ctx trim_start] ne "")} {
        ::heamix::fail "design [dict get $d name] has no measured VTUNE trim for corner '$corner'[expr {[dict get $ctx trim_start] eq "" ? "" : " (only the model's prediction)"}];\
            the free-running bench [expr {$search ? "runs at the corner's own stored trim" : "in sign-off runs at the corner's own stored trim, fixed over the mismatch samples"}]"
    }
    set facts [::heamix::kit [dict get $d kit]]
    dict merge $ctx [dict create schematic [::heamix::netlist::spice $d] \
        nfet [dict get $facts nfet] pfet [dict get $facts pfet]]
}

# A corner of a dict with only the model's trim: the lock bench's trim search from it
# (free-running runs in the corner's folder 'trim'), then the corner's ctx at the trim
# found; a search that does not converge is the corner's error (HEAMIX TRIM).
proc heamix::freerun::trim_first {ctx} {
    set t [dict replace $ctx dir [file join [dict get $ctx dir] trim]]
    ::heamix::bench::reset_tally
    ::heamix::bench::progress_start $t [list $::heamix::band::trim_steps \
        "at most $::heamix::band::trim_steps free-running runs to trim VTUNE"] "freerun [dict get $ctx corner] trim"
    set tr [::heamix::bench::trim_ring $t]
    ::heamix::bench::check_trim $t $tr
    puts [format "trim %s: VTUNE %.4f V (%s, %d runs), f0 %.6f GHz; the free-running run follows at it" \
        [dict get $ctx corner] [dict get $tr vtune] [dict get $tr how] [dict get $tr steps] [expr {[dict get $tr f0] / 1e9}]]
    dict set ctx trim [dict get $tr vtune]
    dict set ctx trim_tally [dict filter $::heamix::bench::tally key transients cpu]
    return $ctx
}

# One corner or one mismatch sample (seed): the transient and, on a corner run, the
# gain run, each in its own folder under the ctx's dir. Returns the figures.
proc heamix::freerun::corner {ctx seed} {
    variable window_cycles
    variable sample_cycles
    set dir [dict get $ctx dir]
    set tran [file join $dir freerun]
    set cycles [expr {$seed eq "" ? $window_cycles : $sample_cycles}]
    prepare $tran [deck $ctx $cycles $seed] [dict get $ctx tclsh]
    set folders [list $tran]
    if {$seed eq ""} {
        set gain [file join $dir gain]
        ::heamix::write_file [file join $gain $::heamix::bench::cell.spice] [dict get $ctx schematic]
        prepare $gain [gain_deck $ctx [file join $gain $::heamix::bench::cell.spice]] [dict get $ctx tclsh]
        lappend folders $gain
    }
    progress_start $ctx $seed [llength $folders]
    ::heamix::spice::run $folders [dict get $ctx jobs] \
        [list ::heamix::bench::progress_report [namespace current]::said]
    set fig [figures [read [file join $tran freerun.out]]]
    set cpu [::heamix::bench::cpu_seconds $tran]
    dict set fig startup_gain ""
    dict set fig regenerating ""
    if {$seed eq ""} {
        set g [file join $gain gain.out]
        set stages [read_gain $g]
        dict set fig startup_gain [startup_gain $stages $g]
        dict set fig regenerating [regenerating $stages]
        set cpu [expr {$cpu + [::heamix::bench::cpu_seconds $gain]}]
    }
    dict merge $fig [dict create transients 1 cpu $cpu folder $tran]
}

# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

# Writes one run folder: deck.sp, and in tclsh a .spiceinit with one thread (the
# sign-off command gives its own).
proc heamix::freerun::prepare {f text tclsh} {
    file mkdir $f
    file delete [file join $f freerun.out] [file join $f gain.out]
    ::heamix::write_file [file join $f deck.sp] $text
    if {$tclsh} {
        ::heamix::spice::write_init $f
    }
}

# The cell at its bias with no injection, as both runs see it.
proc heamix::freerun::cell_lines {ctx} {
    set conn [lmap p $::heamix::netlist::ports { expr {$p eq "VSS" ? 0 : $p} }]
    set dc [dict get $ctx vin_dc]
    set idle [dict get $ctx vidle]
    set cload $::heamix::bench::cload
    subst {* supplies and bias; IBIAS is drawn from VDD, so the supply current includes it;
* VTUNE at the corner's own stored trim
VDD    VDD    0      [dict get $ctx vdd]
IBIAS  VDD    IBIAS  [dict get $ctx ibias]
VTUNE  VTUNE  0      [dict get $ctx trim]

* no injection: IN4P and IN4N at the input DC level $dc V, IN2P and IN2N idle at $idle V
V4P    IN4P   0      dc $dc
V4N    IN4N   0      dc $dc
V2P    IN2P   0      dc $idle
V2N    IN2N   0      dc $idle

X1 $conn $::heamix::bench::cell
[::heamix::bench::wiring_lines [dict get $ctx wiring]]
* output load
CLP    OUTP   0      $cload
CLN    OUTN   0      $cload
CLQP   OUTQP  0      $cload
CLQN   OUTQN  0      $cload
}
}

# The transient: start-up, then a window of cycles periods of fo, from the balanced
# DC operating point (no .ic and no uic, SR3) with the small kick into OUT0P.
proc heamix::freerun::deck {ctx cycles seed} {
    variable startup_cycles
    variable kick
    set fo [dict get $ctx fo]
    set tw [expr {$startup_cycles / $fo}]
    set tend [expr {($startup_cycles + $cycles) / $fo}]
    variable tmax
    lassign $kick ik tk
    set q [expr {$ik * ($tk + 10e-12)}]
    set what [expr {$seed eq "" ? [dict get $ctx corner] : "[dict get $ctx corner], mismatch sample $seed"}]
    set rings [join [lmap i {0 1 2 3} { format "let ring%d = v(x1.out%dp) - v(x1.out%dn)" $i $i $i }] \n]
    subst {* $::heamix::bench::cell free-running run, $what, window $cycles periods of fo
* Written by heamix::freerun; one run of heamix::bench freerun.
.include [dict get $ctx header]
[::heamix::bench::netlist_comment $ctx].include [dict get $ctx netlist]

[cell_lines $ctx]
* start-up kick into OUT0P, [format %.3g [expr {$q * 1e18}]] aC (10 ps edges), about 1 mV on the ring node
IKICK  0      x1.out0p  pulse(0 $ik 0 10p 10p $tk 1)

* from the balanced DC operating point: no .ic, no uic
$::heamix::bench::spice_options
.tran $tmax [format %.12e $tend] 0 $tmax

.control
set num_threads=1
run
$rings
let isup = -i(vdd)
let fo = $fo
set window_start = "[format %.12e $tw]"
set window_end = "[format %.12e $tend]"
set first_end = "[format %.12e [expr {$tw + 1 / $fo}]]"
set last_start = "[format %.12e [expr {$tend - 1 / $fo}]]"
set resfile = freerun.out
set results_by = "heamix::freerun, $what"
.include [file join $::heamix::root heamix freerun_measure.spice]
rusage time
.endc
.end
}
}

# The start-up gain's operating point (plan 4.2): the schematic netlist, whose
# device names the operating-point probes can name (the extraction renumbers them;
# at DC its wiring capacitance does not matter). Per stage: gm and gds of M1, gds of
# the triode load L1, gm and gds of the cross-coupled C1, the output conductance
# g_out = gds(M1) + gds(L1) + gds(C1) - gm(C1) (the cross-coupled pair's negative
# conductance in parallel with the load) and the gain gm(M1) / g_out at balance,
# written 0 when g_out is not positive (the reader then fails naming the stage).
proc heamix::freerun::gain_deck {ctx schematic} {
    set n m[dict get $ctx nfet]
    set p m[dict get $ctx pfet]
    set probes {}
    foreach i {0 1 2 3} {
        foreach {name dev model par} [list gm_m1 xm1 $n gm gds_m1 xm1 $n gds gds_l1 xl1 $p gds \
                gm_c1 xc1 $p gm gds_c1 xc1 $p gds] {
            append probes "let ${name}_$i = @m.x1.${dev}_$i.$model\[$par\]\nprint ${name}_$i >> gain.out\n"
        }
        append probes "let g_out_$i = gds_m1_$i + gds_l1_$i + gds_c1_$i - gm_c1_$i\nprint g_out_$i >> gain.out\n"
        append probes "if g_out_$i > 0\n  let gain_$i = gm_m1_$i / g_out_$i\nelse\n  let gain_$i = 0\nend\n"
        append probes "print gain_$i >> gain.out\n"
    }
    subst {* $::heamix::bench::cell start-up gain at balance, [dict get $ctx corner]
* Written by heamix::freerun; the operating point of heamix::bench freerun.
.include [dict get $ctx header]
.include $schematic

[cell_lines $ctx]
.control
set num_threads=1
op
set numdgt=12
echo "heamix startup gain 1" > gain.out
echo "generated by heamix::freerun, [dict get $ctx corner], operating point at trim [dict get $ctx trim] V" >> gain.out
${probes}echo "end" >> gain.out
rusage time
.endc
.end
}
}

# ------------------------------------------------------------------------------
# Results files
# ------------------------------------------------------------------------------

# The lines of a results file between its two head lines and its closing 'end'.
# A missing file, another first line or no closing 'end' is an error naming the file.
proc heamix::freerun::body {path head} {
    if {![file exists $path]} { ::heamix::fail "no results file '$path'" }
    set f [open $path r]
    set lines [split [string trimright [::read $f] \n] \n]
    close $f
    if {[lindex $lines 0] ne $head} { ::heamix::fail "$path: line 1 is not '$head'" }
    if {![regexp {^generated by \S} [lindex $lines 1]]} {
        ::heamix::fail "$path: line 2 does not say what generated it"
    }
    if {[lindex $lines end] ne "end" || [llength $lines] < 3} {
        ::heamix::fail "$path: no closing 'end' line: the run stopped before it"
    }
    lrange $lines 2 end-1
}

# The next line of lines, which must be 'name = number'; ivar counts the lines read.
proc heamix::freerun::take {path lines ivar name {what ""}} {
    upvar 1 $ivar i
    set line [lindex $lines $i]
    incr i
    if {![regexp "^$name = ($::heamix::number)\$" $line -> x]} {
        ::heamix::fail "$path: line [expr {$i + 2}] is not '$name = number'$what: '$line'"
    }
    expr {double($x)}
}

# Every line read, and none left before the 'end'.
proc heamix::freerun::done {path lines i} {
    if {$i != [llength $lines]} {
        ::heamix::fail "$path: line [expr {$i + 3}] is not the closing 'end': '[lindex $lines $i]'"
    }
}

# A free-running results file (freerun_measure.spice) into a dict: fo tw tend tlast,
# stage {0 {pp pp_first pp_last rise {times} fall {times}} ...} and idd.
proc heamix::freerun::read {path} {
    variable stages
    set lines [body $path "heamix freerun results 2"]
    set i 0
    set r {}
    foreach k {fo tw tend tlast} { dict set r $k [take $path $lines i $k] }
    foreach s $stages {
        foreach k {pp pp_first pp_last} { dict set r stage $s $k [take $path $lines i ${k}_$s] }
        foreach {count one key sense} {rises_ rise_ rise rising falls_ fall_ fall falling} {
            set n [take $path $lines i $count$s]
            if {$n != int($n) || $n < 0} { ::heamix::fail "$path: $count$s '$n' is not a count" }
            set times {}
            for {set k 1} {$k <= $n} {incr k} {
                lappend times [take $path $lines i $one$s " ($sense crossing $k of [expr {int($n)}] of stage $s)"]
            }
            dict set r stage $s $key $times
        }
    }
    dict set r idd [take $path $lines i idd]
    done $path $lines $i
    # Data that end before the window does mean ngspice stopped early.
    if {[dict get $r tlast] < [dict get $r tend] * (1 - 1e-9)} {
        ::heamix::fail "$path: truncated run: data end at [dict get $r tlast] s,\
            before the window's end [dict get $r tend] s"
    }
    return $r
}

# A start-up gain file (gain_deck) into {stage {gm_m1 .. gain} ...}.
proc heamix::freerun::read_gain {path} {
    variable stages
    set lines [body $path "heamix startup gain 1"]
    set i 0
    set g {}
    foreach s $stages {
        foreach k {gm_m1 gds_m1 gds_l1 gm_c1 gds_c1 g_out gain} {
            dict set g $s $k [take $path $lines i ${k}_$s]
        }
    }
    done $path $lines $i
    return $g
}

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

# Full swing within the start-up count (DR5, DR18): every stage at least the
# dead-ring swing, with crossings_min rising crossings, and no longer growing.
proc heamix::freerun::grown {r} {
    variable crossings_min
    variable grown_share
    dict for {s st} [dict get $r stage] {
        if {[dict get $st pp] < $::heamix::detect::swing_min} { return 0 }
        if {[llength [dict get $st rise]] < $crossings_min} { return 0 }
        if {[dict get $st pp_first] < $grown_share * [dict get $st pp_last]} { return 0 }
    }
    return 1
}

# The mean period of rising crossings: (last - first) / (count - 1).
proc heamix::freerun::period {times} {
    expr {([lindex $times end] - [lindex $times 0]) / ([llength $times] - 1)}
}

# A stage's phase lag behind the reference stage, in degrees (0 to 360): the
# circular mean over its crossings t of 360 (t - t0) / T, t0 the latest reference
# crossing at or before t, T the mean period. Crossings before the first reference
# crossing are left out; "" when none is left.
proc heamix::freerun::phase {ref times T} {
    set c 0.0
    set s 0.0
    set n 0
    set j 0
    foreach t $times {
        while {$j + 1 < [llength $ref] && [lindex $ref $j+1] <= $t} { incr j }
        if {[lindex $ref $j] > $t} continue
        set x [expr {2 * acos(-1) * ($t - [lindex $ref $j]) / $T}]
        set c [expr {$c + cos($x)}]
        set s [expr {$s + sin($x)}]
        incr n
    }
    if {!$n} { return "" }
    set deg [expr {atan2($s, $c) * 180 / acos(-1)}]
    expr {$deg < 0 ? $deg + 360 : $deg}
}

# An angle in degrees, into (-180, 180].
proc heamix::freerun::wrap {deg} {
    set x [expr {fmod($deg, 360.0)}]
    if {$x > 180} { set x [expr {$x - 360}] }
    if {$x <= -180} { set x [expr {$x + 360}] }
    return $x
}

# The four adjacent steps from the stages' phases (rising crossings) and stage 3's
# falling crossings' phase p3f: 0 to 1, 1 to 2, 2 to 3, and 3 to 0, where the ring
# closes crossed, so stage 0 follows the inverse of stage 3, whose rising crossings
# are stage 3's falling ones. p3f is read, not taken as p3 + 180: stage 3 of the
# extracted cell is high for 178.8 to 179.3 degrees a period, which moved the
# closing step by 0.7 to 1.2 degrees (the free-running bench record, section 3).
proc heamix::freerun::steps {phases p3f} {
    lassign $phases p0 p1 p2 p3
    lmap d [list [expr {$p1 - $p0}] [expr {$p2 - $p1}] [expr {$p3 - $p2}] [expr {$p0 - $p3f}]] {
        wrap $d
    }
}

# The specification's figure: the largest departure of an adjacent step from 45 degrees.
proc heamix::freerun::phase_err {steps} {
    variable step_deg
    tcl::mathfunc::max {*}[lmap d $steps { expr {abs($d - $step_deg)} }]
}

# The phases of the four stages' rising crossings against stage 0's, then that of
# stage 3's falling crossings; "" where a stage has none.
proc heamix::freerun::phases {r} {
    set ref [dict get $r stage 0 rise]
    set T [period $ref]
    set out [lmap s [dict keys [dict get $r stage]] { phase $ref [dict get $r stage $s rise] $T }]
    lappend out [phase $ref [dict get $r stage 3 fall] $T]
}

# The figures of a free-running results dict: grown, f0 (Hz), swing (least stage's
# window peak-to-peak, V), phase_err and steps (degrees), idd (A). A ring that has
# not grown reads f0 0 and phase error 180 (DR5).
proc heamix::freerun::figures {r} {
    variable dead_f0
    variable dead_phase
    set swing [tcl::mathfunc::min {*}[lmap s [dict keys [dict get $r stage]] { dict get $r stage $s pp }]]
    set out [dict create grown 0 f0 $dead_f0 swing $swing phase_err $dead_phase steps {} idd [dict get $r idd]]
    if {![grown $r]} { return $out }
    set ph [phases $r]
    dict set out grown 1
    dict set out f0 [expr {1 / [period [dict get $r stage 0 rise]]}]
    # A stage with no crossing after stage 0's first has no phase: undecided, so 180.
    if {"" in $ph} { return $out }
    set st [steps [lrange $ph 0 3] [lindex $ph 4]]
    dict merge $out [dict create phase_err [phase_err $st] steps $st]
}

# The plan's start-up figure (4.2): the least stage gain g_m R at balance. A stage
# whose output conductance is not positive regenerates on its own: it has gain to spare
# and does not bound the ring's start-up, so the least is taken over the other stages
# (regenerating lists them). When every stage regenerates no g_m R applies: an error
# naming the stages, never a pass.
proc heamix::freerun::startup_gain {g {where "start-up gain"}} {
    set least ""
    dict for {s v} $g {
        if {[dict get $v g_out] <= 0} continue
        if {$least eq "" || [dict get $v gain] < $least} { set least [dict get $v gain] }
    }
    if {$least eq ""} {
        ::heamix::fail [format "%s: every stage (%s) has an output conductance that is not positive: each\
            regenerates on its own, so the start-up gain g_m R is undecided" $where [join [dict keys $g] {, }]]
    }
    return $least
}

# The stages whose output conductance at balance is not positive, in order.
proc heamix::freerun::regenerating {g} {
    set out {}
    dict for {s v} $g { if {[dict get $v g_out] <= 0} { lappend out $s } }
    return $out
}

# The figures as 'name = value' lines: a ring that has not grown prints f0_mhz 0 and
# phase_err_deg 180 and no steps; startup_gain on corner runs only.
proc heamix::freerun::figure_lines {fig} {
    set lines {}
    if {[dict get $fig grown]} {
        lappend lines [format "f0_mhz = %.4f" [expr {[dict get $fig f0] / 1e6}]]
    } else {
        lappend lines "f0_mhz = [dict get $fig f0]"
    }
    lappend lines [format "swing_mv = %.1f" [expr {[dict get $fig swing] * 1e3}]]
    if {[llength [dict get $fig steps]]} {
        lappend lines [format "phase_err_deg = %.3f" [dict get $fig phase_err]]
    } else {
        lappend lines "phase_err_deg = [dict get $fig phase_err]"
    }
    lappend lines [format "idd_ma = %.4f" [expr {[dict get $fig idd] * 1e3}]]
    if {[dict get $fig startup_gain] ne ""} {
        lappend lines [format "startup_gain = %.3f" [dict get $fig startup_gain]]
        lappend lines "stages_regenerating = [llength [dict get $fig regenerating]]"
    }
    lappend lines "grown = [dict get $fig grown]"
    lappend lines "transients = [dict get $fig transients]"
    lappend lines [format "cpu_s = %.1f" [dict get $fig cpu]]
    foreach name {01 12 23 30} d [dict get $fig steps] {
        if {$d ne ""} { lappend lines [format "phase_%s_deg = %.3f" $name $d] }
    }
    join $lines \n
}

# ------------------------------------------------------------------------------
# Progress
# ------------------------------------------------------------------------------

# The first line, flushed: corner (and sample), netlist, run folder, runs planned.
proc heamix::freerun::progress_start {ctx seed planned} {
    set what [expr {$seed eq "" ? [dict get $ctx corner] : "[dict get $ctx corner] sample $seed"}]
    ::heamix::bench::progress_start $ctx [list $planned \
        [format "%d run%s planned" $planned [expr {$planned == 1 ? "" : "s"}]]] "freerun $what"
}

# A finished run in words, for the bench's progress line: the gain run's least
# stage gain, or the transient's growth, f0 and phase error.
proc heamix::freerun::said {f} {
    if {[file tail $f] eq "gain"} {
        set g [read_gain [file join $f gain.out]]
        set r [regenerating $g]
        set more [expr {[llength $r] ? ", stage [join $r {, }] regenerating at balance" : ""}]
        return [format "start-up gain %.3f%s" [startup_gain $g] $more]
    }
    set p [figures [read [file join $f freerun.out]]]
    if {![dict get $p grown]} {
        return [format "not grown (least swing %.1f mV)" [expr {[dict get $p swing] * 1e3}]]
    }
    format "grown, f0 %.4f GHz, phase error %.2f deg" [expr {[dict get $p f0] / 1e9}] [dict get $p phase_err]
}

# ------------------------------------------------------------------------------
# Sign-off
# ------------------------------------------------------------------------------

# Bench freerun under the sign-off command: one corner, or one mismatch sample when
# SIGNOFF_SEED holds its number (the header then draws the sample): the transient
# with $SIGNOFF_NETLIST as given (mismatch is drawn once for each instance, so the
# samples read every finger, and the corner runs read the same netlist as its samples;
# the lock benches read a merged copy), and on a corner run the gain run, both with $SIGNOFF_HEADER,
# working in $SIGNOFF_DIR. The trim is the corner's stored one, fixed over samples.
proc heamix::freerun::signoff {d} {
    global env
    set d [::heamix::check $d]
    foreach k {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER SIGNOFF_VDD} {
        if {![info exists env($k)] || $env($k) eq ""} { ::heamix::fail "$k is not set" }
    }
    foreach k {SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![file readable $env($k)]} { ::heamix::fail "no file '$env($k)' ($k)" }
    }
    # The word as given: expr would turn 0x10 into 16 before the check saw it.
    set seed ""
    if {[info exists env(SIGNOFF_SEED)]} { set seed $env(SIGNOFF_SEED) }
    if {$seed ne ""} {
        if {![regexp {^[1-9][0-9]*$} $seed]} {
            ::heamix::fail "SIGNOFF_SEED '$seed' is not a sample number"
        }
        set seed [scan $seed %d]
    }
    set facts [::heamix::kit [dict get $d kit]]
    ::heamix::bench::check_corners [list $env(SIGNOFF_CORNER)] $facts
    ::heamix::spice::need
    set ctx [context $d $env(SIGNOFF_CORNER) [::heamix::positive $env(SIGNOFF_VDD) SIGNOFF_VDD V]]
    dict set ctx header [file normalize $env(SIGNOFF_HEADER)]
    dict set ctx netlist [file normalize $env(SIGNOFF_NETLIST)]
    dict set ctx dir [file normalize $env(SIGNOFF_DIR)]
    dict set ctx jobs [::heamix::spice::cores]
    dict set ctx tclsh 0
    puts [figure_lines [corner $ctx $seed]]
}
