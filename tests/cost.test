# ==============================================================================
# cost.test  Tests of the benches' cost table and of the run-for-run comparison
# ==============================================================================
# studies/bench_cost.tcl and studies/bench_compare.tcl on made-up sign-off spec folders
# whose sums are known by hand: run folders with a deck's .tran line, a CPU record and,
# for lock runs, the lock detectors' fixture files (tests/cases/fixture_*.out).

package require tcltest 2
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require heamix
source [file join $root tests helpers.tcl]

# One run folder: a deck whose .tran stops at stop with largest step 10 ps (a lock deck,
# with fin and ratio, or a free-running one, with fo), its CPU record of cpu seconds of
# user time, and for a lock run the fixture 'locked' or 'beat' as lock.out with every
# edge time scaled by (1 + skew), and a bias file.
proc run_folder {dir stop cpu {fixture ""} {skew 0}} {
    file mkdir $dir
    set deck ".tran 10e-12 $stop 0 10e-12\n"
    if {$fixture eq ""} {
        append deck "let fo = 1e9\n"
    } else {
        append deck "let fin = 4e9\nlet ratio = 4\n"
    }
    set f [open [file join $dir deck.sp] w]
    puts -nonewline $f $deck
    close $f
    set f [open [file join $dir cpu.txt] w]
    puts $f "0m0.000000s 0m0.000000s\n0m${cpu}s 0m0.000000s"
    close $f
    if {$fixture eq ""} return
    set f [open [file join $::root tests cases fixture_$fixture.out] r]
    set lines [split [read $f] \n]
    close $f
    set lines [lmap l $lines {
        if {[regexp {^edge = (\S+)$} $l -> t]} { format "edge = %.12e" [expr {$t * (1 + $skew)}] } else { set l }
    }]
    set f [open [file join $dir lock.out] w]
    puts -nonewline $f [join $lines \n]
    close $f
    set f [open [file join $dir bias.out] w]
    puts $f "heamix bias means 1\nbias_g4p = 0.95\nend"
    close $f
}

# A spec folder: lock4 at tt with a free-running run, the run at fin, an edge check, a chase
# and a settled false-lock run; lock2 at tt with its run at fin; freerun at tt and one sample.
# By hand: lock4's periods are 130 + 688 + 130 + 130 + 688 (stop times of 130 and 688 ns at
# fo 1 GHz), its CPU 20 + 100 + 20 + 20 + 100 = 260 s; lock2 100 s; freerun 10 + 5 s;
# 375 s in all, so a 20 s run is 5.3 % of it and a 100 s run 26.7 %; 130 periods for 20 s
# is 15.38 s per 100 periods, 688 for 100 s 14.53.
# skews: {RUN skew ...} for the edges of named lock4 runs.
proc spec_folder {dir {skews {}}} {
    set l4 [file join $dir lock4 tt]
    foreach {name stop cpu fix} {
        01_f0_vtune0.6023 1.3e-7 20 locked 02_fin 6.88e-7 100 locked 03_fin3.8400 1.3e-7 20 locked
        04_x3_chase2.900000 1.3e-7 20 beat 05_x3_settled2.900000 6.88e-7 100 locked
    } {
        set sk [expr {[dict exists $skews $name] ? [dict get $skews $name] : 0}]
        run_folder [file join $l4 $name] $stop $cpu $fix $sk
    }
    run_folder [file join $dir lock2 tt 02_fin] 5.88e-7 100 locked
    run_folder [file join $dir freerun tt freerun] 6e-8 10
    run_folder [file join $dir freerun tt_sample_1 freerun] 4e-8 5
    foreach b {lock4 lock2 freerun freerun} c {tt tt tt tt_sample_1} {
        set f [open [file join $dir $b $c command.log] w]
        puts $f "some line\nrange_pct = 22.893\ncpu_s = 1.0"
        close $f
    }
    return $dir
}

# Runs a study: {exit-code output}, without the line that exec adds on a non-zero exit.
proc study {name args} {
    set rc [catch {exec tclsh [file join $::root studies $name.tcl] {*}$args 2>@1} out]
    list $rc [string trimright [regsub {\nchild process exited abnormally$} $out {}]]
}

# ------------------------------------------------------------------------------
# The cost table
# ------------------------------------------------------------------------------

test cost-1.kinds {the table by kind: runs, periods and CPU as summed by hand} -body {
    set dir [spec_folder [scratch cost-kinds]]
    lassign [study bench_cost $dir kinds] rc out
    set rows {}
    foreach k {free-running fin {edge check} chase {settled false}} {
        lappend rows [lindex [regexp -inline -line "^\\| lock4 \\| $k \\| .*$" $out] 0]
    }
    list $rc {*}$rows [lindex [regexp -inline -line {^all runs: .*$} $out] 0]
} -cleanup {
    file delete -force $dir
} -result [list 0 \
    {| lock4 | free-running | 1 | 130 | 20.0 | 15.38 | 5.3 % |} \
    {| lock4 | fin | 1 | 688 | 100.0 | 14.53 | 26.7 % |} \
    {| lock4 | edge check | 1 | 130 | 20.0 | 15.38 | 5.3 % |} \
    {| lock4 | chase | 1 | 130 | 20.0 | 15.38 | 5.3 % |} \
    {| lock4 | settled false | 1 | 688 | 100.0 | 14.53 | 26.7 % |} \
    {all runs: 8, 375.0 CPU s (6.2 CPU-min)}]

test cost-1.runs {the table of every run: a free-running run reads f0, a lock run its verdict} -body {
    set dir [spec_folder [scratch cost-runs]]
    lassign [study bench_cost $dir runs] rc out
    list $rc [regexp -all -line {^\| (?:lock4|lock2|freerun) \|} $out] \
        [string match "*| 01_f0_vtune0.6023 | free-running | 130 | 10e-12 | 20.0 | f0 *" $out] \
        [string match "*| 04_x3_chase2.900000 | chase | 130 | 10e-12 | 20.0 | unlocked, *" $out] \
        [string match "*| freerun | tt_sample_1 | freerun | sample | 40 | 10e-12 | 5.0 |  |*" $out]
} -cleanup {
    file delete -force $dir
} -result {0 8 1 1 1}

foreach {tag what words} {
    no_cpu    {file delete [file join $dir lock4 tt 03_fin3.8400 cpu.txt]}   {cpu.txt 03_fin3.8400}
    no_tran   {set f [open [file join $dir lock2 tt 02_fin deck.sp] w]; puts $f "* no analysis"; close $f} {deck.sp {.tran}}
    unknown   {file mkdir [file join $dir lock4 tt 06_sweep4.0]}              {06_sweep4.0 {no known kind}}
    no_bench  {file delete -force [file join $dir freerun]}                   {freerun}
    garbled   {set f [open [file join $dir lock4 tt 02_fin lock.out] w]; puts $f "heamix lock results 1\ngarbage"; close $f} {lock.out}
} {
    test cost-2.$tag "the cost table fails, one line naming what is wrong: $tag" -body {
        set dir [spec_folder [scratch cost-$tag]]
        eval $what
        lassign [study bench_cost $dir kinds] rc out
        list $rc [error_names [string trim $out] $words]
    } -cleanup {
        file delete -force $dir
    } -result {1 ok}
}

test cost-2.word {a word other than runs, kinds or all fails} -body {
    study bench_cost /nowhere sums
} -result {1 {bench_cost: 'sums' is not runs, kinds or all}}

# ------------------------------------------------------------------------------
# Run for run
# ------------------------------------------------------------------------------

test cost-3.same {two copies of one spec folder: every verdict and figure the same, no difference} -body {
    set a [spec_folder [scratch cmp-a]]
    set b [spec_folder [scratch cmp-b]]
    lassign [study bench_compare $a $b] rc out
    list $rc [regexp -inline -line {^lock runs paired.*$} $out] [regexp -inline -line {^largest.*$} $out] \
        [regexp -inline -line {^figures.*$} $out]
} -cleanup {
    file delete -force $a $b
} -result {0 {{lock runs paired: 6, of them 0 by number and kind with drives apart by at most 0 (relative); the same verdict: 6; another: 0}} {{largest relative difference of a paired run's fout: 0; of its fitted output frequency: 0}} {{figures printed alike: 8; other than cpu_s, differing or in one only: 0}}}

# The largest difference over two runs that differ, each the larger in turn: edges scaled by
# 1e-4 and 3e-4 move fout by about 1e-4 and 3e-4 of itself; the larger must be reported
# whichever run holds it.
foreach {tag skews} {
    fin_larger    {02_fin 3e-4 03_fin3.8400 1e-4}
    check_larger  {02_fin 1e-4 03_fin3.8400 3e-4}
} {
    test cost-3.$tag "the largest relative difference of fout is the larger of two: $tag" -body {
        set a [spec_folder [scratch cmp-a]]
        set b [spec_folder [scratch cmp-b] $skews]
        lassign [study bench_compare $a $b] rc out
        regexp -line {fout: (\S+);} $out -> worst
        list $rc [expr {abs($worst - 3e-4) < 1e-5}]
    } -cleanup {
        file delete -force $a $b
    } -result {0 1}
}

test cost-3.verdict {a run that reads otherwise and a run in one folder only are listed} -body {
    set a [spec_folder [scratch cmp-a]]
    set b [spec_folder [scratch cmp-b]]
    run_folder [file join $b lock4 tt 03_fin3.8400] 1.3e-7 20 beat
    run_folder [file join $b lock4 tt 06_x5_settled5.000000] 4.97e-7 70 locked
    set f [open [file join $b lock4 tt command.log] w]
    puts $f "range_pct = 20.000\ncpu_s = 2.0"
    close $f
    lassign [study bench_compare $a $b] rc out
    list $rc [string match "*lock4/tt/03_fin3.8400: locked in A, unlocked in B*" $out] \
        [string match "*lock4/tt/06_x5_settled5.000000 only in B*" $out] \
        [string match "*lock4 tt range_pct: 22.893 in A, 20.000 in B*" $out]
} -cleanup {
    file delete -force $a $b
} -result {0 1 1 1}

# A chase steps from the ring's own frequency, so a second pass's drives may lie a few ppm
# from the first's: the run 04_x3_chase2.900000 renamed to a drive 50 ppm away (2.900145)
# pairs by its number and kind and the pairing reports 5e-5; renamed 150 ppm away (2.900435),
# beyond the 100 ppm pairing tolerance, it is a run of one side only. Another number at the
# same drive (07_x3_chase2.900000) is another run. Each renaming is made in B and in A in
# turn, so that either side may hold the other drive.
foreach {tag side to want} {
    near_b    b 04_x3_chase2.900145 {0 1 0 5e-05}
    near_a    a 04_x3_chase2.900145 {0 1 0 5e-05}
    far_b     b 04_x3_chase2.900435 {0 0 2 0}
    inside_b  b 04_x3_chase2.900287 {0 1 0 9.9e-05}
    past_b    b 04_x3_chase2.900293 {0 0 2 0}
    far_a     a 04_x3_chase2.900435 {0 0 2 0}
    number_b  b 07_x3_chase2.900000 {0 0 2 0}
} {
    test cost-3.pair_$tag "runs paired by number and kind within 100 ppm of drive: $tag" -body {
        set a [spec_folder [scratch cmp-a]]
        set b [spec_folder [scratch cmp-b]]
        set t [file join [set $side] lock4 tt]
        file rename [file join $t 04_x3_chase2.900000] [file join $t $to]
        lassign [study bench_compare $a $b] rc out
        regexp -line {^lock runs paired: \d+, of them (\d+) by number and kind with drives apart by at most (\S+) } $out -> near drive
        regexp -line {^runs in one only: (\d+)$} $out -> only
        list $rc $near $only [format %.2g $drive]
    } -cleanup {
        file delete -force $a $b
    } -result $want
}

# Two candidates for one run: B holds the run at 30 ppm (2.900087) and a second folder of
# the same number and kind at 60 ppm, above it in name (2.900174) and then below it
# (2.899826). The closer pairs, whichever sorts first, and the other is a run of B only.
foreach {tag other} {farther_above 04_x3_chase2.900174 farther_below 04_x3_chase2.899826} {
    test cost-3.pair_closest_$tag "of two candidates the closer drive pairs: $tag" -body {
        set a [spec_folder [scratch cmp-a]]
        set b [spec_folder [scratch cmp-b]]
        set t [file join $b lock4 tt]
        file copy [file join $t 04_x3_chase2.900000] [file join $t $other]
        file rename [file join $t 04_x3_chase2.900000] [file join $t 04_x3_chase2.900087]
        lassign [study bench_compare $a $b] rc out
        regexp -line {with drives apart by at most (\S+) } $out -> drive
        list $rc [format %.2g $drive] [string match "*lock4/tt/$other only in B*" $out]
    } -cleanup {
        file delete -force $a $b
    } -result {0 3e-05 1}
}

test cost-3.missing {a paired run with no CPU record fails naming it} -body {
    set a [spec_folder [scratch cmp-a]]
    set b [spec_folder [scratch cmp-b]]
    file delete [file join $b lock2 tt 02_fin cpu.txt]
    lassign [study bench_compare $a $b] rc out
    list $rc [error_names [string trim $out] {cpu.txt lock2}]
} -cleanup {
    file delete -force $a $b
} -result {1 ok}

cleanupTests
