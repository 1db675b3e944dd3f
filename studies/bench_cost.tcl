# ==============================================================================
# bench_cost.tcl  Where the sign-off benches' CPU goes: every run of one sign-off run
# ==============================================================================
# tclsh studies/bench_cost.tcl SPECDIR ?runs|kinds|all?
# SPECDIR is a sign-off run's spec folder (build/signoff/ilfd4_sky130/spec). For every
# run folder of lock4, lock2 and freerun (each corner, each mismatch sample) it prints
# its kind, its simulated length in output periods, its largest time step, its CPU
# seconds (heamix::spice::cpu_seconds: the cpu.txt that each run writes) and, for a lock
# run, its verdict and output frequency (f0 alone for the free-running run); then the sums by bench, corner and kind, and by
# kind over the corners. Markdown tables, for the lock bench record.
#
# Kinds, from the run folder's name (heamix/lockpass.tcl names them):
#   free-running    NN_f0_vtuneV (lock benches), freerun (the free-running bench)
#   fin             NN_fin, the run at fin that settles the slow bias first
#   edge check      NN_finF, a point of the band's search or of a stored edge's check
#   chase           NN_xR_chaseD, a false-lock chase's short run
#   settled false   NN_xR_settledD, a false-lock judgement's settled run
#   sample          freerun of a mismatch sample (CORNER_sample_N)
#   start-up gain   the free-running bench's operating point (no transient: 0 periods)
# A run folder with no cpu.txt, no deck or no .tran line fails, naming it.

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require heamix

lassign $argv spec what
if {$spec eq "" || [llength $argv] > 2} {
    puts stderr "usage: tclsh studies/bench_cost.tcl SPECDIR ?runs|kinds|all?"
    exit 1
}
if {$what eq ""} { set what all }
if {$what ni {runs kinds all}} {
    puts stderr "bench_cost: '$what' is not runs, kinds or all"
    exit 1
}

proc slurp {path} {
    if {![file readable $path]} { heamix::fail "no file '$path'" }
    set fh [open $path r]
    set t [read $fh]
    close $fh
    return $t
}

# The kind of a run folder's name (see the head of this file).
proc kind_of {bench corner name} {
    regsub {^[0-9]+_} $name {} tag
    if {$bench eq "freerun"} {
        if {$name eq "gain"} { return "start-up gain" }
        if {[string match *_sample_* $corner]} { return sample }
        return free-running
    }
    switch -regexp -- $tag {
        {^f0_vtune}          { return free-running }
        {^fin$}              { return fin }
        {^fin[0-9.]+$}       { return "edge check" }
        {^x[0-9]+_chase}     { return chase }
        {^x[0-9]+_settled}   { return "settled false" }
    }
    heamix::fail "$bench/$corner/$name: a run folder of no known kind"
}

# {periods step}: the .tran's stop time in output periods (fin/ratio of a lock deck,
# fo of a free-running deck) and its largest step; an operating point is {0 -}.
proc length_of {f} {
    set deck [slurp [file join $f deck.sp]]
    if {![regexp -line {^\.tran\s+(\S+)\s+(\S+)\s+\S+\s+(\S+)\s*$} $deck -> step stop tmax]} {
        if {[regexp -line {^op$} $deck]} { return {0 -} }
        heamix::fail "$f/deck.sp: no '.tran STEP STOP 0 TMAX' line"
    }
    if {[regexp -line {^let fin = (\S+)$} $deck -> fin] && [regexp -line {^let ratio = (\S+)$} $deck -> ratio]} {
        set fo [expr {$fin / $ratio}]
    } elseif {[regexp -line {^let fo = (\S+)$} $deck -> fo]} {
    } else {
        heamix::fail "$f/deck.sp: no 'let fin' and 'let ratio', nor 'let fo'"
    }
    list [expr {$stop * $fo}] $tmax
}

proc collect {spec} {
set rows {}
foreach bench {lock4 lock2 freerun} {
    set bdir [file join $spec $bench]
    if {![file isdirectory $bdir]} { heamix::fail "no bench folder '$bdir'" }
    set corners [lsort -dictionary [glob -nocomplain -types d -tails -directory $bdir *]]
    if {![llength $corners]} { heamix::fail "$bdir: no corner folders" }
    foreach c $corners {
        set runs [lsort -dictionary [glob -nocomplain -types d -tails -directory [file join $bdir $c] *]]
        if {![llength $runs]} { heamix::fail "$bdir/$c: no run folders" }
        foreach name $runs {
            set f [file join $bdir $c $name]
            set kind [kind_of $bench $c $name]
            lassign [length_of $f] periods step
            set cpu [heamix::spice::cpu_seconds $f]
            set read ""
            if {$bench ne "freerun"} {
                set p [heamix::bench::point_result $f]
                # a free-running run's verdict against its reference sine means nothing: f0 alone
                set read [expr {$kind eq "free-running"
                    ? [format "f0 %.6f GHz" [expr {[dict get $p fout] / 1e9}]]
                    : [format "%s, %.6f GHz" [heamix::bench::verdict_words $p] [expr {[dict get $p fout] / 1e9}]]}]
            }
            lappend rows [list $bench $c $name $kind $periods $step $cpu $read]
        }
    }
}
return $rows
}

# A missing or garbled file is one line on stderr and exit 1.
if {[catch {collect $spec} rows]} {
    puts stderr $rows
    exit 1
}

if {$what in {runs all}} {
    puts "| bench | corner | run | kind | periods | step | CPU s | read |"
    puts "|---|---|---|---|---|---|---|---|"
    foreach r $rows {
        lassign $r b c n k per st cpu read
        puts [format "| %s | %s | %s | %s | %.0f | %s | %.1f | %s |" $b $c $n $k $per $st $cpu $read]
    }
    puts ""
}

if {$what in {kinds all}} {
    # by bench, corner (mismatch samples together) and kind
    set sum {}
    set total 0.0
    foreach r $rows {
        lassign $r b c n k per st cpu
        if {[string match *_sample_* $c]} { regsub {_sample_[0-9]+$} $c {} base; set c "$base samples" }
        set key [list $b $c $k]
        if {![dict exists $sum $key]} { dict set sum $key {0 0.0 0.0} }
        lassign [dict get $sum $key] n0 p0 c0
        dict set sum $key [list [incr n0] [expr {$p0 + $per}] [expr {$c0 + $cpu}]]
        set total [expr {$total + $cpu}]
    }
    puts "| bench | corner | kind | runs | periods | CPU s | share |"
    puts "|---|---|---|---|---|---|---|"
    dict for {key v} $sum {
        lassign $key b c k
        lassign $v n per cpu
        puts [format "| %s | %s | %s | %d | %.0f | %.1f | %.1f %% |" $b $c $k $n $per $cpu [expr {100 * $cpu / $total}]]
    }
    puts ""
    # by bench and kind over the corners
    set byk {}
    dict for {key v} $sum {
        lassign $key b c k
        lassign $v n per cpu
        set kk [list $b $k]
        if {![dict exists $byk $kk]} { dict set byk $kk {0 0.0 0.0} }
        lassign [dict get $byk $kk] n0 p0 c0
        dict set byk $kk [list [expr {$n0 + $n}] [expr {$p0 + $per}] [expr {$c0 + $cpu}]]
    }
    puts "| bench | kind | runs | periods | CPU s | CPU s per 100 periods | share |"
    puts "|---|---|---|---|---|---|---|"
    dict for {kk v} $byk {
        lassign $kk b k
        lassign $v n per cpu
        set rate -
        if {$per > 0} { set rate [format %.2f [expr {100 * $cpu / $per}]] }
        puts [format "| %s | %s | %d | %.0f | %.1f | %s | %.1f %% |" $b $k $n $per $cpu $rate [expr {100 * $cpu / $total}]]
    }
    puts [format "\nall runs: %d, %.1f CPU s (%.1f CPU-min)" [llength $rows] $total [expr {$total / 60}]]
}
