# ==============================================================================
# bench_compare.tcl  Two sign-off runs of the benches, run for run and figure for figure
# ==============================================================================
# tclsh studies/bench_compare.tcl SPEC_A SPEC_B
# SPEC_A and SPEC_B are two sign-off runs' spec folders (build/signoff/ilfd4_sky130/spec),
# for example before and after a change of the decks that must decide as before. For each
# pass of lock4 and lock2 (each corner) it pairs the runs by their folder's name, which
# holds the order, the kind and the drive, or by order and kind with drives within 100 ppm
# (pair_runs: a chase steps from the ring's own frequency); a run only one side holds is a
# different path and is listed. For each pair it compares the verdict and the output frequencies (detector
# 1's and the false-lock line's), and prints the largest relative difference of each. For
# every corner and sample of the three benches it compares the figures ('name = number'
# lines of the command's log) and prints each one that differs, with both values; a figure
# one side lacks is listed. Then the CPU of each side (heamix::spice::cpu_seconds).
# Exits 1 when a run folder lacks a file the comparison reads.

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require heamix

if {$argc != 2} {
    puts stderr "usage: tclsh studies/bench_compare.tcl SPEC_A SPEC_B"
    exit 1
}

proc figures {log} {
    if {![file readable $log]} { heamix::fail "no log '$log'" }
    set fh [open $log r]
    set out {}
    foreach line [split [read $fh] \n] {
        if {[regexp {^([a-z_0-9]+) = (\S+)$} $line -> k v]} { dict set out $k $v }
    }
    close $fh
    return $out
}

proc rel {a b} {
    if {$a == $b} { return 0.0 }
    expr {abs($a - $b) / max(abs($a), abs($b))}
}

# Pairs two passes' run folders: by name; else a folder of one side with one of the other
# whose name is the same up to its drive (the number that ends it: NN_x3_chase2.999313)
# and whose drive lies within drive_tol of it, the closest first. A chase follows the
# ring's own frequency, so a pass whose ring runs a few ppm apart steps to drives a few
# ppm apart at the same step. Returns {pairs onlyA onlyB}, each pair {nameA nameB
# relative-drive-difference}, sorted by A's name.
set drive_tol 1e-4
proc pair_runs {ra rb} {
    global drive_tol
    set pairs {}
    set la {}
    foreach r [lsort -dictionary $ra] {
        if {$r in $rb} { lappend pairs [list $r $r 0.0] } else { lappend la $r }
    }
    set lb [lmap r [lsort -dictionary $rb] { expr {$r in $ra ? [continue] : $r} }]
    set onlya {}
    foreach r $la {
        set best ""
        if {[regexp {^(.*?)([0-9]+\.[0-9]+)$} $r -> stem drive]} {
            set bestd $drive_tol
            foreach q $lb {
                if {![regexp {^(.*?)([0-9]+\.[0-9]+)$} $q -> qs qd] || $qs ne $stem} continue
                set d [expr {abs($qd - $drive) / $drive}]
                if {$d <= $bestd} { set best $q; set bestd $d }
            }
        }
        if {$best eq ""} { lappend onlya $r; continue }
        lappend pairs [list $r $best $bestd]
        set lb [lsearch -all -inline -not -exact $lb $best]
    }
    list [lsort -dictionary -index 0 $pairs] $onlya $lb
}

proc compare {a b} {
    set only {}
    set verdicts 0
    set differ {}
    set worst_fout 0.0
    set worst_fit 0.0
    set pairs 0
    set cpu_a 0.0
    set cpu_b 0.0
    set figs_same 0
    set figs_differ {}
    set near 0
    set worst_drive 0.0
    foreach bench {lock4 lock2 freerun} {
        set corners [lsort -unique [concat \
            [glob -nocomplain -types d -tails -directory [file join $a $bench] *] \
            [glob -nocomplain -types d -tails -directory [file join $b $bench] *]]]
        if {![llength $corners]} { heamix::fail "no corner folders under $bench" }
        foreach c [lsort -dictionary $corners] {
            set da [file join $a $bench $c]
            set db [file join $b $bench $c]
            set ra [glob -nocomplain -types d -tails -directory $da *]
            set rb [glob -nocomplain -types d -tails -directory $db *]
            lassign [pair_runs $ra $rb] paired ona onb
            foreach r $ona { lappend only "$bench/$c/$r only in A" }
            foreach r $onb { lappend only "$bench/$c/$r only in B" }
            foreach pr $paired {
                lassign $pr r rbn dd
                set fa [file join $da $r]
                set fb [file join $db $rbn]
                if {$r ne $rbn} {
                    incr near
                    set worst_drive [expr {max($worst_drive, $dd)}]
                }
                set cpu_a [expr {$cpu_a + [heamix::spice::cpu_seconds $fa]}]
                set cpu_b [expr {$cpu_b + [heamix::spice::cpu_seconds $fb]}]
                if {$bench eq "freerun"} continue
                set pa [heamix::bench::point_result $fa]
                set pb [heamix::bench::point_result $fb]
                incr pairs
                set va [heamix::bench::verdict_words $pa]
                set vb [heamix::bench::verdict_words $pb]
                if {$va eq $vb} { incr verdicts } else { lappend differ "$bench/$c/$r: $va in A, $vb in B" }
                set worst_fout [expr {max($worst_fout, [rel [dict get $pa fout] [dict get $pb fout]])}]
                set worst_fit [expr {max($worst_fit, [rel [dict get $pa fit] [dict get $pb fit]])}]
            }
            set ga [figures [file join $da command.log]]
            set gb [figures [file join $db command.log]]
            foreach k [lsort -unique [concat [dict keys $ga] [dict keys $gb]]] {
                if {![dict exists $ga $k] || ![dict exists $gb $k]} {
                    lappend figs_differ "$bench $c $k: only in [expr {[dict exists $ga $k] ? "A" : "B"}]"
                } elseif {[dict get $ga $k] eq [dict get $gb $k]} {
                    incr figs_same
                } elseif {$k ne "cpu_s"} {
                    lappend figs_differ "$bench $c $k: [dict get $ga $k] in A, [dict get $gb $k] in B"
                }
            }
        }
    }
    puts "lock runs paired: $pairs, of them $near by number and kind with drives apart by at most [format %.3g $worst_drive] (relative); the same verdict: $verdicts; another: [llength $differ]"
    foreach l $differ { puts "  $l" }
    puts "runs in one only: [llength $only]"
    foreach l $only { puts "  $l" }
    puts [format "largest relative difference of a paired run's fout: %.3g; of its fitted output frequency: %.3g" \
        $worst_fout $worst_fit]
    puts "figures printed alike: $figs_same; other than cpu_s, differing or in one only: [llength $figs_differ]"
    foreach l $figs_differ { puts "  $l" }
    puts [format "CPU of every run: %.1f s in A, %.1f s in B (B/A %.3f)" $cpu_a $cpu_b [expr {$cpu_b / $cpu_a}]]
}

if {[catch {compare [file normalize [lindex $argv 0]] [file normalize [lindex $argv 1]]} msg]} {
    puts stderr $msg
    exit 1
}
