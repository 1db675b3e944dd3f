# ==============================================================================
# bench.test  Tests of the lock bench: options, counts, deck, sign-off mode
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

# ------------------------------------------------------------------------------
# Bad requests: a one-line error, and no run folder written
# ------------------------------------------------------------------------------

# {tag design-edit options words}
foreach {tag edit opts words} {
    option      {}                                 {-ratio 4 -fin 4e9 -finn 4e9}      {-finn}
    odd         {}                                 {-ratio 4 -fin}                    {-fin {no value}}
    no_ratio    {}                                 {-fin 4e9}                         {-ratio}
    ratio2      {}                                 {-ratio 2 -fin 2e9}                {'2'}
    fin_abc     {}                                 {-ratio 4 -fin 4abc}               {'4abc'}
    fin_neg     {}                                 {-ratio 4 -fin -4e9}               {'-4e9'}
    corner      {}                                 {-ratio 4 -fin 4e9 -corners {tt ss}} {'ss'}
    no_netlist  {}                                 {-ratio 4 -fin 4e9 -netlist nothing.spice} {nothing.spice}
    no_input    {dict unset d bias input}          {-ratio 4 -fin 4e9}                {input}
    no_trim     {dict unset d bias trim ff_cold}   {-ratio 4 -fin 4e9 -corners all}   {ff_cold trim}
    jobs        {}                                 {-ratio 4 -fin 4e9 -jobs 0}        {'0'}
    vinj_zero   {}                                 {-ratio 4 -fin 4e9 -vinj 0}        {-vinj '0'}
    vinj_abc    {}                                 {-ratio 4 -fin 4e9 -vinj 0.3x}     {-vinj '0.3x'}
    nokit       {dict set d kit nokit}             {-ratio 4 -fin 4e9}                {nokit}
} {
    test bench-1.$tag "bench lock ($tag) fails naming [join $words {, }]; writes nothing" -body {
        set d $design
        eval $edit
        set dir [file join $root build tests bad-$tag-[pid]]
        set r [catch {heamix::bench lock $d -dir $dir {*}$opts} e]
        list $r [error_names $e $words] [file exists $dir]
    } -cleanup {
        file delete -force $dir
    } -result {1 ok 0}
}

test bench-1.what {an unknown bench fails naming it} -body {
    list [catch {heamix::bench lok $design} e] [error_names $e {lok}]
} -result {1 ok}

# ------------------------------------------------------------------------------
# Counts and deck
# ------------------------------------------------------------------------------

# Adler, with r = 0.25 % and h = 7.5 %: beat every 1/sqrt(2 h r) periods, tau = beat / 2 pi.
test bench-2.adler {settle >= 5 tau, window >= 1.5 beats, kp >= 1 beat} -body {
    namespace eval heamix::bench {
        set beat [expr {1 / sqrt(2 * $half_band_min * $edge_step)}]
        list [format %.1f $beat] [expr {$settle_cycles >= 5 * $beat / (2 * acos(-1))}] \
            [expr {$window_cycles >= 1.5 * $beat}] [expr {$fourier_cycles >= $beat}] \
            [expr {$fourier_cycles <= $window_cycles}]
    }
} -result {51.6 1 1 1 1}

set ctx [heamix::bench::context $design ss_hot 1.8 4 0.3]
dict set ctx header /h.spice
dict set ctx netlist /n.spice
set deck [heamix::bench::deck $ctx 4e9]

foreach {tag pattern} {
    drive_p   {\nV4P\s+IN4P\s+0\s+sin\(1.7 0.15 4e9 0 0 0\)\n}
    drive_n   {\nV4N\s+IN4N\s+0\s+sin\(1.7 0.15 4e9 0 0 180\)\n}
    idle_p    {\nV2P\s+IN2P\s+0\s+dc 1.8\n}
    idle_n    {\nV2N\s+IN2N\s+0\s+dc 1.8\n}
    trim      {\nVTUNE\s+VTUNE\s+0\s+0.35\n}
    ibias     {\nIBIAS\s+VDD\s+IBIAS\s+0.00025\n}
    vdd       {\nVDD\s+VDD\s+0\s+1.8\n}
    cell      {\nX1 IN4P IN4N IN2P IN2N VTUNE IBIAS OUTP OUTN OUTQP OUTQN VDD 0 heamix_ilfd4\n}
    kick      {\nIKICK\s+0\s+x1.out0p\s+pulse\(0 20e-6 0 10p 10p 0.4e-9 1\)\n}
    thread    {\n\.control\nset num_threads=1\n}
    window    {\nset window_start = "5.2\d*e-08"\nset window_end = "1.3\d*e-07"\n}
    nfreqs    {\nset nfreqs = 157\n}
    fundament {\nset fourier_f = "1.92307692\d*e\+07"\n}
    tran      {\n\.tran 10e-12 1.3e-7 0 10e-12\n}
    includes  {\n\.include /h.spice\n\.include /n.spice\n}
} {
    test bench-3.$tag "ss_hot deck at 4 GHz: $tag line" -body {
        regexp $pattern $deck
    } -result 1
}

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

# The real cell with 1 nA of reference current: its tails carry nothing and the ring
# stays dead. That is a measured 'unlocked' with fout 0, never an error.
test bench-4.dead_ring {the cell starved of bias reads unlocked by both detectors, fout 0} -constraints ngspice -body {
    set d $design
    dict set d bias ibias 1e-9
    set dir [scratch dead]
    set out [heamix::bench lock $d -ratio 4 -fin 4e9 -dir $dir]
    set p [dict get $out tt]
    list [dict get $p locked] [dict get $p d1 locked] [dict get $p d2 locked] [dict get $p fout]
} -cleanup {
    file delete -force $dir
} -output {*unlocked*} -match glob -result {0 0 0 0}

# Listed miss (lock bench record, section 5): the divide-by-4 gate bias settles with
# tau of about 200 ns after the drive starts, so a 130 ns run at 3.72 GHz, tt, reads
# locked while a run twice as long loses lock. The bench should read unlocked here.
# Needs the extracted cell (make all; signoff extract signoff/ilfd4_sky130.toml heamix_ilfd4).
test bench-4.edge_drift {extracted cell at 3.72 GHz, tt: unlocked, as in a run twice as long} -constraints {ngspice knownMiss} -body {
    set dir [scratch drift]
    set out [heamix::bench lock $design -ratio 4 -fin 3.72e9 -dir $dir \
        -netlist [file join $root build extracted heamix_ilfd4.spice]]
    dict get $out tt locked
} -cleanup {
    file delete -force $dir
} -output * -match glob -result 0

# Sign-off mode through benches/lock4.tcl, with a stand-in of plain sources as the
# cell: returns {exit-code stdout stderr}.
proc lock4 {dir netlist {unset {}} {extra {}}} {
    set hdr [file join $dir header.spice]
    set f [open $hdr w]
    puts $f "* bench.test header\n.temp 27"
    close $f
    set envs [list SIGNOFF_DIR=$dir SIGNOFF_HEADER=$hdr SIGNOFF_NETLIST=$netlist \
        SIGNOFF_CORNER=tt SIGNOFF_VDD=1.8 SIGNOFF_FIN=4000000000.0 SIGNOFF_VINJ=0.3]
    set envs [concat [lsearch -all -inline -not -glob $envs $unset=*] $extra]
    set rc [catch {exec env -u SIGNOFF_DIR {*}$envs tclsh [file join $::root benches lock4.tcl] \
        [file join $::root designs ilfd4_sky130.dict] 2> [file join $dir stderr]} out]
    set f [open [file join $dir stderr] r]
    set err [string trim [read $f]]
    close $f
    list $rc $out $err
}

proc figures {out} {
    set r {}
    foreach {- name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $out] { lappend r $name $value }
    return $r
}

# By hand: idd is 1.8 V / 900 ohm in the stand-in plus 0.25 mA of IBIAS from VDD,
# 2.25 mA; 'late' slips one period in the window, so its n edges span n periods
# of 1 ns for n - 1 cycles: fout = (n - 1)/n GHz, 76/77 for the 77 edges it gives.
foreach {name locked disagree fout} {locked 1 0 1.0 am 0 1 1.0 late 0 1 0.987013} {
    test bench-5.$name "sign-off mode on stand-in '$name': locked_at_fin $locked, disagreements $disagree, idd 2.25 mA, fout $fout GHz" -constraints ngspice -body {
        set dir [scratch lock4-$name]
        lassign [lock4 $dir [file join $::cases standin_$name.spice]] rc out err
        set fig [figures $out]
        list $rc [dict get $fig locked_at_fin] [dict get $fig disagreements] [dict get $fig transients] \
            [expr {abs([dict get $fig idd_ma] - 2.25) < 0.01}] [expr {abs([dict get $fig fout_ghz] - $fout) < 1e-4}]
    } -cleanup {
        file delete -force $dir
    } -result [list 0 $locked $disagree 1 1 1]
}

test bench-5.ngspice_error {sign-off mode: an ngspice error exits 1 with one line naming the run folder} -constraints ngspice -body {
    set dir [scratch lock4-err]
    lassign [lock4 $dir [file join $::cases ilfd4_unknown_model.spice]] rc out err
    list $rc [error_names $err [list [file join $dir fin] no_such_model]]
} -cleanup {
    file delete -force $dir
} -result {1 ok}

test bench-5.no_netlist {sign-off mode: a missing netlist file exits 1 naming it} -body {
    set dir [scratch lock4-nonet]
    lassign [lock4 $dir [file join $dir missing.spice]] rc out err
    list $rc [error_names $err [list missing.spice SIGNOFF_NETLIST]]
} -cleanup {
    file delete -force $dir
} -result {1 ok}

test bench-5.no_corner {sign-off mode: SIGNOFF_CORNER unset exits 1 naming it} -body {
    set dir [scratch lock4-nocorner]
    lassign [lock4 $dir [file join $::cases standin_locked.spice] SIGNOFF_CORNER] rc out err
    list $rc [error_names $err [list SIGNOFF_CORNER]]
} -cleanup {
    file delete -force $dir
} -result {1 ok}

test bench-5.garbled_fin {sign-off mode: a garbled SIGNOFF_FIN exits 1 naming it} -body {
    set dir [scratch lock4-fin]
    lassign [lock4 $dir [file join $::cases standin_locked.spice] {} SIGNOFF_FIN=4abc] rc out err
    list $rc [error_names $err [list SIGNOFF_FIN '4abc']]
} -cleanup {
    file delete -force $dir
} -result {1 ok}

cleanupTests
