# ==============================================================================
# bench_variant.tcl  A sign-off lock pass again with cheaper counts, against the one run
# ==============================================================================
# tclsh studies/bench_variant.tcl SPECDIR BENCH CORNER VARIANT OUTDIR
# Runs the pass of sign-off bench BENCH (lock4 or lock2) at CORNER as the sign-off command
# ran it in SPECDIR (a sign-off run's spec folder: the same header, extracted netlist and
# .spiceinit, the specification's VDD 1.8 V, fin 4 GHz and 0.3 V drive), with VARIANT's
# settings, in OUTDIR; then compares it run for run with SPECDIR's pass: each run's kind,
# drive, verdict and output frequency side by side in the order run, and the figures.
# Job count: the cores the affinity mask gives (taskset), as under the sign-off command.
#
# Variants, each a set of the bench's own settings (heamix/bench.tcl, falselock.tcl):
#   base       none: the pass as committed
#   unmerged   the netlist as the sign-off command gives it, each finger its own instance,
#              not merged (heamix::bench::merge_parallel 0: the pass before the merge)
#   sparse     ngspice's default solver, Sparse, in place of KLU (the pass before KLU)
#   step20     the largest time step 20 ps for every lock run, not 10 ps
#   tau3       the false-lock judgement's settled runs 3 tau of the narrowest lock, not 4.5
#   step20tau3 both
# The variants step20 and tau3 leave the solver as committed: the runs of the lock bench
# record's section 12 that rejected step20 were made before KLU, with Sparse.

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require heamix

set variants {
    base       {}
    unmerged   {::heamix::bench::merge_parallel 0}
    sparse     {::heamix::bench::spice_options {}}
    step20     {::heamix::bench::tmax 20e-12}
    tau3       {::heamix::falselock::settle_tau 3.0}
    step20tau3 {::heamix::bench::tmax 20e-12 ::heamix::falselock::settle_tau 3.0}
}

if {$argc != 5} {
    puts stderr "usage: tclsh studies/bench_variant.tcl SPECDIR BENCH CORNER VARIANT OUTDIR"
    exit 1
}
# Everything below runs inside one catch: a bad word or a missing file is one line.
if {[catch {
lassign $argv spec bench corner variant out
set spec [file normalize $spec]
if {$bench ni {lock4 lock2}} { heamix::fail "bench '$bench' is not lock4 or lock2" }
if {![dict exists $variants $variant]} {
    heamix::fail "variant '$variant' is none of [join [dict keys $variants] {, }]"
}
set ref [file join $spec $bench $corner]
foreach f [list [file join $ref header.spice] [file join $ref cells.spice] \
        [file join [file dirname $spec] spice .spiceinit]] {
    if {![file readable $f]} { heamix::fail "no file '$f' from the sign-off run" }
}
if {[file exists $out]} { heamix::fail "'$out' exists: a variant runs in a new folder" }
file mkdir $out
set out [file normalize $out]

dict for {var value} [dict get $variants $variant] { set $var $value }
set env(SIGNOFF_DIR) $out
set env(SIGNOFF_HEADER) [file join $ref header.spice]
set env(SIGNOFF_NETLIST) [file join $ref cells.spice]
set env(SIGNOFF_CORNER) $corner
set env(SIGNOFF_VDD) 1.8
set env(SIGNOFF_FIN) 4e9
set env(SIGNOFF_VINJ) 0.3
# the sign-off command's own start-up file for ngspice
set env(SPICE_USERINIT_DIR) [file join [file dirname $spec] spice]

set ratio [string index $bench end]
set d [heamix::read [file join $root designs ilfd4_sky130.dict]]
puts "variant $variant: [expr {[llength [dict get $variants $variant]] ? [dict get $variants $variant] : {as committed}}]"
heamix::bench::signoff $d $ratio

# ------------------------------------------------------------------------------
# Run for run
# ------------------------------------------------------------------------------

proc runs_of {dir} {
    set out {}
    foreach name [lsort -dictionary [glob -nocomplain -types d -tails -directory $dir {[0-9][0-9]_*}]] {
        set f [file join $dir $name]
        set p [heamix::bench::point_result $f]
        regsub {^[0-9]+_} $name {} tag
        lappend out [list $tag [heamix::bench::verdict_words $p] [dict get $p fout] [dict get $p fit] \
            [heamix::spice::cpu_seconds $f]]
    }
    return $out
}

set a [runs_of $ref]
set b [runs_of $out]
puts "\n| # | sign-off run | read | fout GHz | CPU s | $variant | read | fout GHz | CPU s | same verdict |"
puts "|---|---|---|---|---|---|---|---|---|---|"
set n [expr {max([llength $a], [llength $b])}]
set same 0
set differ 0
set ca 0.0
set cb 0.0
for {set i 0} {$i < $n} {incr i} {
    set ra [lindex $a $i]
    set rb [lindex $b $i]
    set cells {}
    foreach r [list $ra $rb] {
        if {$r eq ""} { lappend cells - - - -; continue }
        lassign $r tag v fout fit cpu
        lappend cells $tag $v [format %.6f [expr {$fout / 1e9}]] [format %.1f $cpu]
    }
    if {$ra ne ""} { set ca [expr {$ca + [lindex $ra 4]}] }
    if {$rb ne ""} { set cb [expr {$cb + [lindex $rb 4]}] }
    set verdict -
    if {$ra ne "" && $rb ne ""} {
        set verdict [expr {[lindex $ra 1] eq [lindex $rb 1] ? "yes" : "NO"}]
        if {$verdict eq "yes"} { incr same } else { incr differ }
    }
    puts "| [expr {$i + 1}] | [join $cells { | }] | $verdict |"
}
puts [format "\nruns: %d and %d; verdicts paired in order: %d the same, %d not; CPU %.1f s and %.1f s (%.1f %%)" \
    [llength $a] [llength $b] $same $differ $ca $cb [expr {100 * $cb / $ca}]]

# The sign-off run's figures of this pass, from its log, beside the lines printed above.
set fh [open [file join $ref command.log] r]
set lines [lsearch -all -inline -regexp [split [read $fh] \n] {^[a-z_0-9]+ = }]
close $fh
puts "\nthe sign-off run's figures: [join $lines {; }]"
} msg]} {
    puts stderr $msg
    exit 1
}
