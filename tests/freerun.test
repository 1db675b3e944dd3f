# ==============================================================================
# freerun.test  Tests of the free-running bench: phases, growth, files, options, gain
# ==============================================================================

package require tcltest 2
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require heamix
source [file join $root tests helpers.tcl]

testConstraint ngspice [expr {[auto_execok ngspice] ne ""}]
set cases [file join $root tests cases]
set design [heamix::read [file join $root designs ilfd4_sky130.dict]]
# The first design's dict: the stand-in tests read its current, levels and trims.
set firstpath [file join $root tests cases design_first_sky130.dict]
set firstdesign [heamix::read $firstpath]

# A results dict of a ring at full swing (3 V peak-to-peak) whose stage i crosses
# zero rising at t0 + k T + phase_i / 360 T, k = 0 .. n-1, and falling high3 degrees
# later for stage 3 (180 unless given), half a period later for the others: the form
# freerun::read returns.
proc ring {phases {n 30} {T 1e-9} {t0 20.3e-9} {high3 180}} {
    set r [dict create fo [expr {1 / $T}] tw 20e-9 tend [expr {20e-9 + $n * $T}] idd 2e-3]
    foreach s {0 1 2 3} ph $phases {
        set high [expr {$s == 3 ? $high3 : 180}]
        set rise {}
        set fall {}
        for {set k 0} {$k < $n} {incr k} {
            lappend rise [expr {$t0 + ($k + $ph / 360.0) * $T}]
            lappend fall [expr {$t0 + ($k + ($ph + $high) / 360.0) * $T}]
        }
        dict set r stage $s [dict create pp 3.0 pp_first 3.0 pp_last 3.0 rise $rise fall $fall]
    }
    return $r
}

proc fmt3 {xs} { lmap x $xs { format %.3f $x } }

# ------------------------------------------------------------------------------
# 1. Phase error from crossing lists
# ------------------------------------------------------------------------------

# {tag phases of stages 0..3 (lag behind stage 0, degrees) phase_err steps}. A stage
# 6 degrees late or early moves the two steps beside it by 6 in opposite senses; a
# skew on stage 0 moves the first and the closing step (3 to 0, across the crossed
# closing); the two 'unique' rings have their one worst step first and last.
foreach {tag phases err steps} {
    none          {0 45 90 135}   0.000 {45.000 45.000 45.000 45.000}
    stage1_late   {0 51 90 135}   6.000 {51.000 39.000 45.000 45.000}
    stage1_early  {0 39 90 135}   6.000 {39.000 51.000 45.000 45.000}
    stage3_late   {0 45 90 141}   6.000 {45.000 45.000 51.000 39.000}
    stage3_early  {0 45 90 129}   6.000 {45.000 45.000 39.000 51.000}
    stage0_late   {0 39 84 129}   6.000 {39.000 45.000 45.000 51.000}
    worst_first   {0 49 92 136}   4.000 {49.000 43.000 44.000 44.000}
    worst_last    {0 44 89 131}   4.000 {44.000 45.000 42.000 49.000}
    step_across_0 {0 -5 90 135}   50.000 {-5.000 95.000 45.000 45.000}
} {
    test freerun-1.$tag "phase error of a ring with stage phases $phases: $err degrees" -body {
        set fig [heamix::freerun::figures [ring $phases]]
        list [dict get $fig grown] [format %.3f [dict get $fig phase_err]] [fmt3 [dict get $fig steps]] \
            [format %.4f [expr {[dict get $fig f0] / 1e6}]]
    } -result [list 1 $err $steps 1000.0000]
}

# The closing step reads stage 3's falling crossings, which the inverse of stage 3 (stage
# 0's input) rises at: by hand, stage 3 high for 179 degrees puts them at 135 + 179 = 314,
# so the step to stage 0 is 360 - 314 = 46 and the error 1; high for 181, 44. Taken as
# half a period after the rises, both would read 45 (finding B5).
foreach {high err step} {179 1.000 46.000 181 1.000 44.000 180 0.000 45.000} {
    test freerun-1.duty3_$high "stage 3 high for $high degrees: closing step $step, error $err" -body {
        set fig [heamix::freerun::figures [ring {0 45 90 135} 30 1e-9 20.3e-9 $high]]
        list [format %.3f [dict get $fig phase_err]] [format %.3f [lindex [dict get $fig steps] 3]]
    } -result [list $err $step]
}

test freerun-1.no_falls3 {a grown ring whose stage 3 has no falling crossing reads phase error 180} -body {
    set r [ring {0 45 90 135}]
    dict set r stage 3 fall {}
    set fig [heamix::freerun::figures $r]
    list [dict get $fig grown] [dict get $fig phase_err]
} -result {1 180}

# A stage whose crossings fall half a degree either side of stage 0's: each reads
# 0.5 or 359.5 degrees, so an arithmetic mean would read 180; the circular mean 0.
test freerun-1.wrap_mean {crossings straddling the reference's read 0, not 180} -body {
    set ref {}
    set times {}
    for {set k 0} {$k < 20} {incr k} {
        lappend ref [expr {20e-9 + $k * 1e-9}]
        lappend times [expr {20e-9 + ($k + ($k % 2 ? -0.5 : 0.5) / 360.0) * 1e-9}]
    }
    set p [heamix::freerun::phase $ref $times 1e-9]
    expr {abs([heamix::freerun::wrap $p]) < 1e-6}
} -result 1

test freerun-1.wrap {angles wrap into (-180, 180]} -body {
    lmap d {359 -181 180 -180 540 45 -45} { format %.1f [heamix::freerun::wrap $d] }
} -result {-1.0 179.0 180.0 180.0 180.0 45.0 -45.0}

# Crossings of a stage before stage 0's first have no reference crossing and are
# left out: stage 0's list starts one period late here.
test freerun-1.early_crossings {crossings before stage 0's first are left out} -body {
    set r [ring {0 51 90 135}]
    dict set r stage 0 rise [lrange [dict get $r stage 0 rise] 1 end]
    format %.3f [dict get [heamix::freerun::figures $r] phase_err]
} -result 6.000

test freerun-1.f0 {f0 is (count - 1) over the first-to-last span of stage 0's crossings} -body {
    format %.4f [expr {[dict get [heamix::freerun::figures [ring {0 45 90 135} 11 1.25e-9]] f0] / 1e6}]
} -result 800.0000

# ------------------------------------------------------------------------------
# 2. Growth rule
# ------------------------------------------------------------------------------

# {tag edit grown}: the dead-ring swing 0.1 V, three crossings, and the window's first
# period at least 0.95 of its last.
foreach {tag edit grown} {
    full        {}                                                    1
    first_095   {dict set r stage 2 pp_first 2.85}                    1
    first_094   {dict set r stage 2 pp_first 2.82}                    0
    swing_low   {dict set r stage 3 pp 0.099}                         0
    swing_01    {dict set r stage 3 pp 0.1}                           1
    two_rises   {dict set r stage 1 rise [lrange [dict get $r stage 1 rise] 0 1]} 0
    three_rises {dict set r stage 1 rise [lrange [dict get $r stage 1 rise] 0 2]} 1
} {
    test freerun-2.rule_$tag "growth rule, $tag: grown $grown" -body {
        set r [ring {0 45 90 135}]
        eval $edit
        set fig [heamix::freerun::figures $r]
        list [heamix::freerun::grown $r] [dict get $fig grown] \
            [expr {$grown ? 1 : [dict get $fig f0] == 0 && [dict get $fig phase_err] == 180}]
    } -result [list $grown $grown 1]
}

test freerun-2.counts {start-up 20, window 40, sample window 20 periods; the kick 40 aC, 1 mV on 40 fF} -body {
    namespace eval heamix::freerun {
        lassign $kick ik tk
        list $startup_cycles $window_cycles $sample_cycles \
            [format %.1f [expr {$ik * ($tk + 10e-12) * 1e18}]] [format %.2f [expr {$ik * ($tk + 10e-12) / 40e-15 * 1e3}]]
    }
} -result {20 40 20 40.0 1.00}

# Sign-off mode through benches/freerun.tcl with a stand-in as the cell; seed "" is
# a corner run, a number a mismatch sample. The header is plain '.temp 27' unless
# real is 1, which writes the kit's tt header and a .spiceinit, as the sign-off
# command gives them, so that the gain run's schematic finds its models.
# Returns {exit-code stdout stderr}.
proc freerun_signoff {dir netlist {seed 1} {real 0} {unset {}} {extra {}}} {
    set hdr [file join $dir header.spice]
    set f [open $hdr w]
    puts $f [expr {$real ? [heamix::spice::header sky130 tt] : "* freerun.test header\n.temp 27"}]
    close $f
    set envs [list SIGNOFF_DIR=$dir SIGNOFF_HEADER=$hdr SIGNOFF_NETLIST=$netlist \
        SIGNOFF_CORNER=tt SIGNOFF_VDD=1.8 SIGNOFF_SEED=$seed]
    if {$real} {
        heamix::write_file [file join $dir init .spiceinit] "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"
        lappend envs SPICE_USERINIT_DIR=[file join $dir init]
    }
    set envs [concat [lsearch -all -inline -not -glob $envs $unset=*] $extra]
    set rc [catch {exec env -u SIGNOFF_DIR -u SIGNOFF_SEED {*}$envs tclsh [file join $::root benches freerun.tcl] \
        $::firstpath 2> [file join $dir stderr]} out]
    set f [open [file join $dir stderr] r]
    set err [string trim [read $f]]
    close $f
    list $rc $out $err
}

proc freerun_figures {out} {
    set r {}
    foreach {- name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $out] { lappend r $name $value }
    return $r
}

# By hand (tests/cases/standin_freerun_*.spice): the ring saturates one period inside
# the start-up count (grown) or one past it (late: the window's first period holds
# about 0.62 of full swing); at 1 GHz, 3 V differential peak-to-peak, stages 45
# degrees apart; idd 1.8 V / 900 ohm plus IBIAS's 0.25 mA, 2.25 mA.
foreach {name grown f0 err} {grown 1 1000.0 0.0 late 0 0.0 180} {
    test freerun-2.standin_$name "sign-off sample run on stand-in '$name': grown $grown, f0_mhz $f0, phase_err_deg $err" -constraints ngspice -body {
        set dir [scratch freerun-$name]
        lassign [freerun_signoff $dir [file join $::cases standin_freerun_$name.spice]] rc out err
        set fig [freerun_figures $out]
        list $rc [dict get $fig grown] [format %.1f [dict get $fig f0_mhz]] \
            [format %.1f [dict get $fig phase_err_deg]] [expr {abs([dict get $fig swing_mv] - 3000) < 5}] \
            [expr {abs([dict get $fig idd_ma] - 2.25) < 0.01}] [dict exists $fig startup_gain] \
            [dict exists $fig phase_01_deg]
    } -cleanup {
        file delete -force $dir
    } -result [list 0 $grown $f0 [format %.1f $err] 1 1 0 $grown]
}

# Stage 2 lags 96 degrees in place of 90: steps 45, 51, 39, 45, phase error 6, read
# within 0.5 degree.
test freerun-2.standin_skew {sign-off sample run on stand-in 'skew': phase error 6 degrees, steps 45 51 39 45} -constraints ngspice -body {
    set dir [scratch freerun-skew]
    lassign [freerun_signoff $dir [file join $::cases standin_freerun_skew.spice]] rc out err
    set fig [freerun_figures $out]
    list $rc [expr {abs([dict get $fig phase_err_deg] - 6) < 0.5}] \
        {*}[lmap k {phase_01_deg phase_12_deg phase_23_deg phase_30_deg} want {45 51 39 45} {
            expr {abs([dict get $fig $k] - $want) < 0.5} }]
} -cleanup {
    file delete -force $dir
} -result {0 1 1 1 1 1}

# The command in tclsh on the skew stand-in at tt: the kit's header, the stand-in's
# transient and the schematic's gain run (stage gain 7.22 at tt, 2026-12-23), each in its
# own folder under the corner's.
test freerun-2.command {heamix::bench::freerun on a stand-in: figures by corner, a folder per run} -constraints ngspice -body {
    set dir [scratch freerun-cmd]
    set out [heamix::bench::freerun $firstdesign -netlist [file join $::cases standin_freerun_skew.spice] -dir $dir -jobs 2]
    set fig [dict get $out tt]
    list [dict keys $out] [expr {abs([dict get $fig phase_err] - 6) < 0.5}] \
        [format %.2f [dict get $fig startup_gain]] [dict get $fig transients] \
        [file isfile [file join $dir tt freerun freerun.out]] [file isfile [file join $dir tt gain gain.out]] \
        [file isfile [file join $dir tt gain .spiceinit]]
} -cleanup {
    file delete -force $dir
} -output {freerun tt: netlist *standin_freerun_skew.spice, runs in *, 2 runs planned
*phase_30_deg = *} -match glob -result {tt 1 7.22 1 1 1 1}

# A -dir given relative to the working folder: the gain run's deck names the schematic it
# writes by full path (it named it relative, and ngspice, which runs in the run folder,
# could not find it).
test freerun-2.relative_dir {bench freerun with a relative -dir: both runs read their files} -constraints ngspice -setup {
    set dir [scratch freerun-rel]
    set here [pwd]
    cd $dir
} -body {
    set out [heamix::bench::freerun $firstdesign -netlist [file join $::cases standin_freerun_skew.spice] -dir rel -jobs 2]
    list [file isfile [file join $dir rel tt gain gain.out]] [format %.2f [dict get $out tt startup_gain]]
} -cleanup {
    cd $here
    file delete -force $dir
} -output * -match glob -result {1 7.22}

# ------------------------------------------------------------------------------
# 3. A dead ring: measured, not a failure
# ------------------------------------------------------------------------------

test freerun-3.dead_sample {a dead ring, sample run: f0_mhz 0, phase_err_deg 180, exit 0} -constraints ngspice -body {
    set dir [scratch freerun-dead]
    lassign [freerun_signoff $dir [file join $::cases standin_freerun_dead.spice]] rc out err
    set fig [freerun_figures $out]
    list $rc [dict get $fig f0_mhz] [dict get $fig phase_err_deg] [dict get $fig grown] [dict get $fig swing_mv] $err
} -cleanup {
    file delete -force $dir
} -result {0 0 180 0 0.0 {}}

# A corner run: the 40-period window (to 60 ns), and the start-up gain of the
# schematic at the tt trim (7.22, 2026-12-23), with the lines of progress.
test freerun-3.dead_corner {a dead ring, corner run: f0_mhz 0, phase_err_deg 180, startup_gain 7.22, exit 0} -constraints ngspice -body {
    set dir [scratch freerun-deadc]
    lassign [freerun_signoff $dir [file join $::cases standin_freerun_dead.spice] "" 1] rc out err
    set fig [freerun_figures $out]
    set r [heamix::freerun::read [file join $dir freerun freerun.out]]
    set lines [split $out \n]
    list $rc [dict get $fig f0_mhz] [dict get $fig phase_err_deg] [format %.2f [dict get $fig startup_gain]] \
        [format %.3g [dict get $r tend]] \
        [regexp {^freerun tt: netlist \S+standin_freerun_dead.spice, runs in \S+, 2 runs planned$} [lindex $lines 0]] \
        [llength [lsearch -all -regexp $lines {^  run (freerun|gain) ended: .* \([12] of 2\)$}]]
} -cleanup {
    file delete -force $dir
} -result {0 0 180 7.22 6e-08 1 2}

# ------------------------------------------------------------------------------
# 4. Results files
# ------------------------------------------------------------------------------

# A whole results file: three crossings a stage, the stages 45 degrees apart.
proc good_results {} {
    set lines {"heamix freerun results 2" "generated by freerun.test" "fo = 1e9" "tw = 2e-08" \
        "tend = 2.4e-08" "tlast = 2.4e-08"}
    foreach s {0 1 2 3} {
        lappend lines "pp_$s = 3.0" "pp_first_$s = 3.0" "pp_last_$s = 3.0" "rises_$s = 3"
        foreach k {0 1 2} { lappend lines [format "rise_%d = %.6e" $s [expr {(20.1 + $k + 0.125 * $s) * 1e-9}]] }
        lappend lines "falls_$s = 3"
        foreach k {0 1 2} { lappend lines [format "fall_%d = %.6e" $s [expr {(20.6 + $k + 0.125 * $s) * 1e-9}]] }
    }
    lappend lines "idd = 2.25e-3" "end"
    join $lines \n
}

proc good_gain {} {
    set lines {"heamix startup gain 1" "generated by freerun.test"}
    foreach s {0 1 2 3} {
        lappend lines "gm_m1_$s = 2.05e-3" "gds_m1_$s = 1.21e-4" "gds_l1_$s = 1.69e-4" "gm_c1_$s = 7.2e-6" \
            "gds_c1_$s = 9.0e-7" "g_out_$s = 2.84e-4" "gain_$s = 7.2$s"
    }
    lappend lines "end"
    join $lines \n
}

proc write_text {path text} {
    set f [open $path w]
    puts $f $text
    close $f
    return $path
}

test freerun-4.read {a whole results file reads: counts, f0 1 GHz, steps of 45} -body {
    set dir [scratch fr-read]
    set r [heamix::freerun::read [write_text [file join $dir freerun.out] [good_results]]]
    set fig [heamix::freerun::figures $r]
    list [lmap s {0 1 2 3} { llength [dict get $r stage $s rise] }] [dict get $r idd] \
        [format %.4f [expr {[dict get $fig f0] / 1e6}]] [fmt3 [dict get $fig steps]]
} -cleanup {
    file delete -force $dir
} -result {{3 3 3 3} 0.00225 1000.0000 {45.000 45.000 45.000 45.000}}

test freerun-4.read_gain {a whole gain file reads, and its least stage gain is 7.20} -body {
    set dir [scratch fr-gain]
    set g [heamix::freerun::read_gain [write_text [file join $dir gain.out] [good_gain]]]
    list [dict get $g 2 gm_m1] [heamix::freerun::startup_gain $g]
} -cleanup {
    file delete -force $dir
} -result {0.00205 7.2}

# {tag from to words}: the good file with one edit (regsub), each an error naming the file.
foreach {tag from to words} {
    first_line  {^heamix freerun results 2}  {heamix lock results 1}   {{line 1}}
    old_format  {^heamix freerun results 2}  {heamix freerun results 1} {{line 1} {heamix freerun results 2}}
    fall_count  {\nfalls_1 = 3\n}           "\nfalls_1 = 4\n"         {{falling crossing 4 of 4 of stage 1}}
    no_by       {\ngenerated by [^\n]*}      {}                        {{line 2}}
    garbled     {\npp_1 = 3.0\n}             "\npp_1 = 3.0x\n"         {pp_1 3.0x}
    count_high  {\nrises_0 = 3\n}            "\nrises_0 = 4\n"         {{crossing 4 of 4 of stage 0}}
    count_low   {\nrises_2 = 3\n}            "\nrises_2 = 2\n"         {falls_2 rise_2}
    not_count   {\nrises_0 = 3\n}            "\nrises_0 = 2.5\n"       {rises_0 2.5 count}
    no_end      {\nend$}                     {}                        {end}
    no_idd      {\nidd = [^\n]*}             {}                        {idd}
    extra_line  {\nend$}                     "\nidd = 1e-3\nend"       {{closing 'end'}}
    truncated   {\ntlast = 2.4e-08}          "\ntlast = 2.3e-08"       {truncated}
} {
    test freerun-4.bad_$tag "a results file with $tag fails naming it" -body {
        set dir [scratch fr-bad-$tag]
        set text [good_results]
        if {![regsub $from $text $to text]} { error "edit $tag did not apply" }
        set path [write_text [file join $dir freerun.out] $text]
        list [catch {heamix::freerun::read $path} e] [error_names $e [concat [list $path] $words]]
    } -cleanup {
        file delete -force $dir
    } -result {1 ok}
}

foreach {tag from to words} {
    first_line  {^heamix startup gain 1}     {heamix freerun results 2} {{line 1}}
    garbled     {\ngds_l1_2 = [^\n]*}        "\ngds_l1_2 = 1.69e-4e"    {gds_l1_2}
    missing     {\ngm_c1_3 = [^\n]*}         {}                         {gm_c1_3}
    no_end      {\nend$}                     {}                         {end}
} {
    test freerun-4.bad_gain_$tag "a gain file with $tag fails naming it" -body {
        set dir [scratch fr-badg-$tag]
        set text [good_gain]
        if {![regsub $from $text $to text]} { error "edit $tag did not apply" }
        set path [write_text [file join $dir gain.out] $text]
        list [catch {heamix::freerun::read_gain $path} e] [error_names $e [concat [list $path] $words]]
    } -cleanup {
        file delete -force $dir
    } -result {1 ok}
}

foreach {tag proc} {results read gain read_gain} {
    test freerun-4.missing_$tag "a missing $tag file fails naming it" -body {
        list [catch {heamix::freerun::$proc /nonexistent/x.out} e] [error_names $e {/nonexistent/x.out}]
    } -result {1 ok}
}

test freerun-4.ngspice_error {sign-off mode: an ngspice error exits 1 with one line naming the run folder} -constraints ngspice -body {
    set dir [scratch freerun-err]
    lassign [freerun_signoff $dir [file join $::cases ilfd4_unknown_model.spice]] rc out err
    list $rc [error_names $err [list $dir no_such_model]]
} -cleanup {
    file delete -force $dir
} -result {1 ok}

# ------------------------------------------------------------------------------
# 5. Bad requests: a one-line error, and no run folder written
# ------------------------------------------------------------------------------

foreach {tag edit opts words} {
    option        {}                               {-corner tt}                     {-corner}
    odd           {}                               {-corners}                       {-corners {no value}}
    corner        {}                               {-corners {tt ss}}               {'ss'}
    corners_twice {}                               {-corners {tt tt}}               {'tt' twice}
    corners_none  {}                               {-corners {}}                    {-corners {no corner}}
    no_netlist    {}                               {-netlist nothing.spice}         {nothing.spice}
    no_trim       {dict unset d bias trim ff_cold} {-corners all}                   {ff_cold trim}
    no_input      {dict unset d bias input}        {}                               {input}
    jobs          {}                               {-jobs 0}                        {'0'}
    nokit         {dict set d kit nokit}           {}                               {nokit}
    ratio_opt     {}                               {-ratio 4}                       {-ratio}
} {
    test freerun-5.$tag "bench freerun ($tag) fails naming [join $words {, }]; writes nothing" -body {
        set d $design
        eval $edit
        set dir [file join $root build tests frbad-$tag-[pid]]
        set r [catch {heamix::bench::freerun $d -dir $dir {*}$opts} e]
        list $r [error_names $e $words] [file exists $dir]
    } -cleanup {
        file delete -force $dir
    } -result {1 ok 0}
}

# The default folder is not made either: the corner with no trim stops first.
test freerun-5.default_dir {a corner with no trim leaves no default folder} -body {
    set d $design
    dict set d name frtest[pid]
    dict unset d bias trim tt
    set dir [file join $root build bench frtest[pid]]
    list [catch {heamix::bench::freerun $d} e] [error_names $e {trim tt}] [file exists $dir]
} -result {1 ok 0}

# Sign-off mode's inputs, each a one-line error on stderr and exit 1, before any run.
foreach {tag unset extra words} {
    no_corner   SIGNOFF_CORNER  {}                     {SIGNOFF_CORNER}
    no_netlist  {}              {SIGNOFF_NETLIST=/nonexistent/cell.spice} {/nonexistent/cell.spice SIGNOFF_NETLIST}
    bad_corner  {}              {SIGNOFF_CORNER=ss}    {'ss'}
    bad_seed    {}              {SIGNOFF_SEED=x}       {SIGNOFF_SEED 'x'}
    hex_seed    {}              {SIGNOFF_SEED=0x10}    {SIGNOFF_SEED '0x10'}
    octal_seed  {}              {SIGNOFF_SEED=010}     {SIGNOFF_SEED '010'}
    bad_vdd     {}              {SIGNOFF_VDD=1.8q}     {SIGNOFF_VDD '1.8q'}
} {
    test freerun-5.signoff_$tag "sign-off mode, $tag: exit 1 naming [join $words {, }]" -body {
        set dir [scratch freerun-so-$tag]
        lassign [freerun_signoff $dir [file join $::cases standin_freerun_dead.spice] 1 0 $unset $extra] rc out err
        list $rc [error_names $err $words] [file exists [file join $dir freerun]]
    } -cleanup {
        file delete -force $dir
    } -result {1 ok 0}
}

# ------------------------------------------------------------------------------
# 6. Start-up gain, decks
# ------------------------------------------------------------------------------

# The least of four, with the least first and last.
foreach {tag gains least} {least_first {6.05 7.2 7.3 8.5} 6.05 least_last {7.2 8.5 7.3 6.05} 6.05
                           least_mid {7.2 1.61 7.3 8.5} 1.61} {
    test freerun-6.$tag "start-up gain of stages $gains: $least" -body {
        set g {}
        foreach s {0 1 2 3} x $gains { dict set g $s [dict create g_out 2.8e-4 gain $x] }
        heamix::freerun::startup_gain $g
    } -result $least
}

# A stage that regenerates at balance (output conductance not positive) has gain to spare:
# the least is taken over the others, in both orders of unequal gains, and the stage listed.
foreach {tag gout regen gains least} {
    negative -1.5e-6 2 {7.2 6.1 0 8.5} 6.1
    zero     0.0     2 {7.2 6.1 0 8.5} 6.1
    first    -2e-6   0 {0 8.5 6.1 7.2} 6.1
    last     -2e-6   3 {6.1 8.5 7.2 0} 6.1
} {
    test freerun-6.regenerates_$tag "stage $regen with $tag output conductance: left out of the least and listed" -body {
        set g {}
        foreach s {0 1 2 3} x $gains { dict set g $s [dict create g_out 2.8e-4 gain $x] }
        dict set g $regen [dict create g_out $gout gain 0]
        list [heamix::freerun::startup_gain $g gain.out] [heamix::freerun::regenerating $g]
    } -result [list $least $regen]
}
test freerun-6.regenerates_all {every stage regenerating: no start-up gain applies, an error naming them} -body {
    set g {}
    foreach s {0 1 2 3} { dict set g $s [dict create g_out -1e-6 gain 0] }
    list [catch {heamix::freerun::startup_gain $g gain.out} e] [error_names $e {gain.out {every stage} regenerates}]
} -result {1 ok}
test freerun-6.figure_regenerating {the corner's figures count the regenerating stages} -body {
    set fig {grown 1 f0 1e9 swing 2.8 steps {45 45 45 45} phase_err 0.0 idd 1.5e-3 startup_gain 6.1
        regenerating {1} transients 1 cpu 9.0}
    regexp -all -inline {(?:startup_gain|stages_regenerating) = \S+} [heamix::freerun::figure_lines $fig]
} -result {{startup_gain = 6.100} {stages_regenerating = 1}}

set ctx [heamix::freerun::context $firstdesign ss_hot 1.8]
dict set ctx header /h.spice
dict set ctx netlist /n.spice
set tran [heamix::freerun::deck $ctx 40 ""]
set sample [heamix::freerun::deck $ctx 20 7]
set op [heamix::freerun::gain_deck $ctx /g/heamix_ilfd4.spice]

foreach {tag text pattern} {
    trim      tran   {\nVTUNE\s+VTUNE\s+0\s+0.35\n}
    in4       tran   {\nV4P\s+IN4P\s+0\s+dc 1.7\nV4N\s+IN4N\s+0\s+dc 1.7\n}
    in2       tran   {\nV2P\s+IN2P\s+0\s+dc 1.8\nV2N\s+IN2N\s+0\s+dc 1.8\n}
    ibias     tran   {\nIBIAS\s+VDD\s+IBIAS\s+0.00025\n}
    cell      tran   {\nX1 IN4P IN4N IN2P IN2N VTUNE IBIAS OUTP OUTN OUTQP OUTQN VDD 0 heamix_ilfd4\n}
    load      tran   {\nCLQN\s+OUTQN\s+0\s+10e-15\n}
    kick      tran   {40 aC[^\n]*\nIKICK\s+0\s+x1.out0p\s+pulse\(0 1e-6 0 10p 10p 30e-12 1\)\n}
    tran      tran   {\n\.tran 10e-12 6.000000000000e-08 0 10e-12\n}
    window    tran   {\nset window_start = "2.0+e-08"\nset window_end = "6.0+e-08"\nset first_end = "2.10+e-08"\nset last_start = "5.90+e-08"\n}
    ring3     tran   {\nlet ring3 = v\(x1.out3p\) - v\(x1.out3n\)\n}
    rusage    tran   {\nrusage time\n\.endc\n}
    sample    sample {mismatch sample 7.*\n\.tran 10e-12 4.000000000000e-08 0 10e-12\n}
    op        op     {\n\.control\nset num_threads=1\nop\n}
    op_net    op     {\n\.include /h.spice\n\.include /g/heamix_ilfd4.spice\n}
    gm_m1     op     {\nlet gm_m1_2 = @m.x1.xm1_2.msky130_fd_pr__nfet_01v8\[gm\]\n}
    gds_l1    op     {\nlet gds_l1_0 = @m.x1.xl1_0.msky130_fd_pr__pfet_01v8\[gds\]\n}
    gm_c1     op     {\nlet gm_c1_3 = @m.x1.xc1_3.msky130_fd_pr__pfet_01v8\[gm\]\n}
    g_out     op     {\nlet g_out_1 = gds_m1_1 \+ gds_l1_1 \+ gds_c1_1 - gm_c1_1\n}
    op_trim   op     {\nVTUNE\s+VTUNE\s+0\s+0.35\n}
} {
    test freerun-6.deck_$tag "ss_hot $text deck: $tag" -body {
        regexp $pattern [set $text]
    } -result 1
}

# From balance (SR3): no .ic card and no uic on the .tran line.
test freerun-6.no_ic {the transient deck sets no node apart} -body {
    regexp {\n\.ic\s|\n\.tran[^\n]*uic} $tran
} -result 0

test freerun-6.no_tran_in_op {the gain deck runs no transient} -body {
    regexp {\.tran|\nrun\n} $op
} -result 0

# At fo 1.125 GHz the window ends at 53.3333 ns: the transient must end there to the
# window's 12 digits (a 6-digit end, 5.33333e-08, fell 3 fs short and read as truncated).
test freerun-7.tend {the transient ends at the window's end to 12 digits at fo 1.125 GHz} -body {
    set d $firstdesign
    dict set d fin 4.5e9
    set c [heamix::freerun::context $d tt 1.8]
    dict set c header /h.spice
    dict set c netlist /n.spice
    set text [heamix::freerun::deck $c 40 ""]
    regexp {\n\.tran \S+ (\S+) 0} $text -> tend
    regexp {set window_end = "(\S+)"} $text -> wend
    list $tend [expr {$tend eq $wend}]
} -result {5.333333333333e-08 1}

# -wiring: stand-in capacitors in the free-running deck, beside the cell, a line each.
test freerun-7.wiring {the free-running deck carries the -wiring stand-ins} -body {
    set c $ctx
    dict set c wiring {OUT0P 16e-15 X02 2e-15}
    regexp -all -inline -line {^CW_\S+ +\S+ +0 +\S+$} [heamix::freerun::deck $c 40 ""]
} -result {{CW_OUT0P  x1.out0p  0      1.6e-14} {CW_X02    x1.x02    0      2e-15}}

cleanupTests
