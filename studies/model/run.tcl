# ==============================================================================
# run.tcl  The sizing model against the lock bench: one design's predictions and runs
# ==============================================================================
# tclsh studies/model/run.tcl NAME ?JOBS?
# NAME is one of the designs below. A sized design is first written by heamix::size
# into studies/model/NAME.dict (the same request writes the same bytes, so the
# committed copy is the one the runs read; the script stops if they differ); the
# signed-off design is designs/ilfd4_sky130.dict, sized by hand. Then, at tt and ss_hot:
#   - the model's figures for the design (heamix::size::predict): trim, f0, bands, current;
#   - heamix::bench freerun at the model's trims: f0 at the stored trim, start-up gain;
#   - heamix::bench lock -ratio 4 and -ratio 2 on a copy with no trims and no edges, so
#     the bench trims the ring itself and searches both edges from fin.
# Every bench runs the schematic netlist written from the dict, with the ring nodes'
# wiring as stand-in capacitors in the bench deck (-wiring), each node's total on the
# signed-off cell's extraction (build/extracted/heamix_ilfd4.spice, 'make extract'),
# read here by heamix::layout::ring_caps. Runs go to build/study_model/NAME; the
# figures to studies/model/results/NAME.txt, with the commit they ran on.

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path $root
package require heamix

# The designs: the signed-off cell and three requests away from it (the issue's examples).
set designs {
    ilfd4_sky130 {}
    f3G_i3m      {-ratio 4 -fin 3e9 -idd 3m}
    f4p5G_i2m    {-ratio 4 -fin 4.5e9 -idd 2m}
    r2_f2G_i2m   {-ratio 2 -fin 2e9 -idd 2m}
}
set corners {tt ss_hot}

lassign $argv name jobs
if {$jobs eq ""} { set jobs 2 }
if {[catch {
    if {![dict exists $designs $name]} {
        heamix::fail "unknown design '$name' (designs: [join [dict keys $designs] {, }])"
    }
    set jobs [heamix::spice::jobs $jobs]
    set ext [file join $root build extracted heamix_ilfd4.spice]
    if {![file readable $ext]} { heamix::fail "no extraction '$ext': run 'make extract'" }
    set caps [heamix::layout::ring_caps $ext]
    set wiring {}
    dict for {n c} $caps { lappend wiring $n [dict get $c total] }
} e]} {
    puts stderr $e
    exit 1
}

set dir [file join $root build study_model $name]
file mkdir $dir
set req [dict get $designs $name]
if {$req eq ""} {
    set d [heamix::read [file join $root designs ilfd4_sky130.dict]]
} else {
    set path [file join $root studies model $name.dict]
    set fresh [file join $dir $name.dict]
    set d [heamix::size -kit sky130 {*}$req -name $name -o $fresh]
    set a [open $fresh r]; set new [read $a]; close $a
    if {[file exists $path]} {
        set a [open $path r]; set old [read $a]; close $a
        if {$old ne $new} {
            puts stderr "studies/model/$name.dict differs from what heamix::size writes now: commit the new one first"
            exit 1
        }
    } else {
        heamix::write_file $path $new
        puts "wrote studies/model/$name.dict: commit it, then run again"
        exit 1
    }
}

if {[catch {
    set commit [exec git -C $root rev-parse --short HEAD]
    if {[exec git -C $root status --porcelain --untracked-files=no] ne ""} {
        heamix::fail "the work tree has changes: the study runs on a commit"
    }
} e]} {
    puts stderr $e
    exit 1
}

# the model's figures, at the model's own trims
set facts [heamix::kit sky130]
set tables [heamix::char::tables sky130 {tt ss_hot ff_cold}]
set fo [expr {[heamix::value [dict get $d fin] fin Hz] / [dict get $d ratio]}]
set pred [heamix::size::predict $facts $tables [dict get $d sizes] [heamix::value [dict get $d bias ibias] ibias A] $fo]

set netlist [file join $dir heamix_ilfd4.spice]
heamix::netlist::write $d $netlist
set lines [list "# studies/model/run.tcl $name on commit $commit; generated, do not edit" \
    "design = $name" "commit = $commit" "fo_hz = $fo"]
foreach {n c} $wiring { lappend lines [format "wiring.%s_ff = %.3f" $n [expr {$c * 1e15}]] }
foreach c $corners {
    set e [dict get $pred corner $c]
    lappend lines [format "%s.model.trim_v = %.4f" $c [dict get $e trim]] \
        [format "%s.model.f0_hz = %.6g" $c [dict get $e op f0]] \
        [format "%s.model.gain = %.3f" $c [dict get $e op gain]] \
        [format "%s.model.lock4_pct = %.3f" $c [dict get $e lock4 range_pct]] \
        [format "%s.model.lock2_pct = %.3f" $c [dict get $e lock2 range_pct]] \
        [format "%s.model.idd_ma = %.4f" $c [expr {1e3 * [dict get $e op idd]}]]
}

# free-running at the model's trims
set dm $d
dict set dm bias trim [dict map {c e} [dict get $pred corner] { format %.4f [dict get $e trim] }]
dict unset dm edges
set fr [heamix::bench freerun $dm -corners $corners -netlist $netlist -wiring $wiring \
    -dir [file join $dir freerun] -jobs $jobs]
foreach c $corners {
    lappend lines [format "%s.bench.f0_at_model_trim_hz = %.6g" $c [dict get $fr $c f0]] \
        [format "%s.bench.gain_at_model_trim = %.3f" $c [dict get $fr $c startup_gain]]
}

# the lock passes with no trim and no edges: the bench trims and searches itself
set dl $d
dict set dl bias trim {}
dict unset dl edges
foreach r {4 2} {
    set lk [heamix::bench lock $dl -ratio $r -corners $corners -netlist $netlist -wiring $wiring \
        -dir [file join $dir lock$r] -jobs $jobs]
    foreach c $corners {
        set p [dict get $lk $c]
        if {$r == 4} {
            lappend lines [format "%s.bench.trim_v = %.4f" $c [dict get $p trim vtune]] \
                [format "%s.bench.trim_how = %s" $c [string map {" " _} [dict get $p trim how]]] \
                [format "%s.bench.f0_at_trim_hz = %.6g" $c [dict get $p f0]] \
                [format "%s.bench.idd_ma = %.4f" $c [expr {1e3 * [dict get $p idd]}]] \
                [format "%s.bench.false_locks = %s" $c [dict get $p false_locks]]
        }
        # a band whose search reached its grid's end is a lower bound: the flag says so
        lappend lines [format "%s.bench.lock%d_pct = %.3f" $c $r [dict get $p range_pct]] \
            [format "%s.bench.lock%d_pct_is_bound = %d" $c $r [dict get $p range_bound]] \
            [format "%s.bench.lock%d_transients = %d" $c $r [dict get $p transients]]
    }
}
file mkdir [file join $root studies model results]
heamix::write_file [file join $root studies model results $name.txt] "[join $lines \n]\n"
puts "wrote studies/model/results/$name.txt"
