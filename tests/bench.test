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
# The first design's dict: the stand-in tests read its levels, trims and edges.
set firstpath [file join $root tests cases design_first_sky130.dict]
set firstdesign [heamix::read $firstpath]

# ------------------------------------------------------------------------------
# Bad requests: a one-line error, and no run folder written
# ------------------------------------------------------------------------------

# {tag design-edit options words}
foreach {tag edit opts words} {
    option      {}                                 {-ratio 4 -fin 4e9 -finn 4e9}      {-finn}
    odd         {}                                 {-ratio 4 -fin}                    {-fin {no value}}
    no_ratio    {}                                 {-fin 4e9}                         {-ratio}
    ratio8      {}                                 {-ratio 8 -fin 8e9}                {'8' {-ratio 4 and -ratio 2} unbuilt:ilfd8_sky130}
    ratio3      {}                                 {-ratio 3 -fin 3e9}                {'3' {-ratio 4 and -ratio 2}}
    fin2_noscale {}                                {-ratio 2 -fin 2}                  {-fin '2' {1 to 3 GHz}}
    fin2_above  {}                                 {-ratio 2 -fin 3.01e9}             {-fin '3.01e9' {1 to 3 GHz}}
    fin_abc     {}                                 {-ratio 4 -fin 4abc}               {'4abc'}
    fin_neg     {}                                 {-ratio 4 -fin -4e9}               {'-4e9'}
    fin_noscale {}                                 {-ratio 4 -fin 4}                  {-fin '4' {2 to 6 GHz}}
    fin_huge    {}                                 {-ratio 4 -fin 4e99}               {-fin '4e99' {2 to 6 GHz}}
    fin_below   {}                                 {-ratio 4 -fin 1.99e9}             {-fin '1.99e9' {2 to 6 GHz}}
    fin_above   {}                                 {-ratio 4 -fin 6.01e9}             {-fin '6.01e9' {2 to 6 GHz}}
    corner      {}                                 {-ratio 4 -fin 4e9 -corners {tt ss}} {'ss'}
    corners_none {}                                {-ratio 4 -corners {}}             {-corners {no corner}}
    corners_twice {}                               {-ratio 4 -fin 4e9 -corners {tt tt}} {'tt' twice}
    corners_garbled {}                             {-ratio 4 -corners "tt \{"}        {-corners}
    vinj_over   {}                                 {-ratio 4 -fin 4e9 -vinj 1.81}     {-vinj '1.81' VDD}
    no_netlist  {}                                 {-ratio 4 -fin 4e9 -netlist nothing.spice} {nothing.spice}
    dir_netlist {}                                 {-ratio 4 -fin 4e9 -netlist /tmp}  {/tmp}
    no_input    {dict unset d bias input}          {-ratio 4 -fin 4e9}                {input}
    no_trim     {dict unset d bias trim ff_cold}   {-ratio 4 -fin 4e9 -corners all}   {ff_cold trim}
    jobs        {}                                 {-ratio 4 -fin 4e9 -jobs 0}        {'0'}
    jobs_hex    {}                                 {-ratio 4 -fin 4e9 -jobs 0x10}     {'0x10'}
    jobs_octal  {}                                 {-ratio 4 -fin 4e9 -jobs 010}      {'010'}
    vinj_zero   {}                                 {-ratio 4 -fin 4e9 -vinj 0}        {-vinj '0'}
    vinj_abc    {}                                 {-ratio 4 -fin 4e9 -vinj 0.3x}     {-vinj '0.3x'}
    nokit       {dict set d kit nokit}             {-ratio 4 -fin 4e9}                {nokit}
    long_fin    {}                                 {-ratio 4 -fin 4e9 -long x.dict}   {-long -fin}
    edges_bad   {dict set d edges {4 {tt {lo 4.2e9 hi 3.8e9}}}} {-ratio 4}              {edges lo hi}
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

# A -dir that cannot be made (a plain file stands where its parent should be): one
# line in heamix's form naming it, not Tcl's "can't create directory".
test bench-1.dir_unmakeable {a -dir under a plain file fails in one heamix line naming it} -body {
    set top [scratch dir-bad]
    close [open [file join $top plain] w]
    set dir [file join $top plain sub]
    set r [catch {heamix::bench lock $design -ratio 4 -fin 4e9 -dir $dir -netlist [file join $::cases standin_locked.spice]} e]
    list $r [error_names $e [list -dir $dir {cannot be made}]]
} -cleanup {
    file delete -force $top
} -result {1 ok}

# Without ngspice on PATH the bench stops before its first folder, naming ngspice (it
# used to fail later with "no ngspice.log"). auto_execok keeps what it found, so its
# cache is emptied around the case.
proc without_ngspice {script} {
    set path $::env(PATH)
    set ::env(PATH) [file join $::root build tests]
    unset -nocomplain ::auto_execs
    set r [catch {uplevel 1 $script} e]
    set ::env(PATH) $path
    unset -nocomplain ::auto_execs
    list $r $e
}
foreach kind {lock freerun} opts {{-ratio 4 -fin 4e9} {}} {
    test bench-1.no_ngspice_$kind "bench $kind with no ngspice on PATH fails naming it; writes nothing" -body {
        set dir [file join $root build tests nongspice-$kind-[pid]]
        lassign [without_ngspice { heamix::bench $kind $design -dir $dir {*}$opts }] r e
        list $r [error_names $e {ngspice PATH}] [file exists $dir]
    } -result {1 ok 0}
}

test bench-1.no_ngspice_signoff {sign-off mode with no ngspice on PATH exits 1 naming it, no run folder} -body {
    set dir [scratch lock4-nongspice]
    set tclsh [info nameofexecutable]
    set hdr [file join $dir header.spice]
    close [open $hdr w]
    set rc [catch {exec env PATH=[file join $dir nothing] SIGNOFF_DIR=$dir SIGNOFF_HEADER=$hdr \
        SIGNOFF_NETLIST=[file join $::cases standin_locked.spice] SIGNOFF_CORNER=tt SIGNOFF_VDD=1.8 \
        SIGNOFF_FIN=4e9 SIGNOFF_VINJ=0.3 $tclsh [file join $root benches lock4.tcl] $::firstpath} out]
    list $rc [error_names [lindex [split [string trim $out] \n] 0] {ngspice PATH}] \
        [llength [glob -nocomplain -directory $dir -type d *]]
} -cleanup {
    file delete -force $dir
} -result {1 ok 0}

test bench-1.what {an unknown bench fails naming it} -body {
    list [catch {heamix::bench lok $design} e] [error_names $e {lok}]
} -result {1 ok}

# The -fin range's ends, 2 and 6 GHz for the divide-by-4 input of a 4 GHz design, are
# inside it: checked with a dict whose corner has no trim, which fails after the range.
foreach f {2e9 6e9} {
    test bench-1.fin_edge_$f "-fin $f, at an end of the range, passes the range check" -body {
        set d $design
        dict unset d bias trim tt
        catch {heamix::bench lock $d -ratio 4 -fin $f -dir [file join $root build tests edge-[pid]]} e
        error_names $e {trim tt}
    } -result ok
}

# fin written with a scale word and unit, as the reader takes it: the bench reads it as
# a number (it once failed with Tcl's "non-numeric string"). By hand, 4GHz / 4 is fo 1 GHz,
# so the -fin range is still 2 to 6 GHz, and the long form's asymmetry is unchanged.
test bench-1.fin_with_unit {a dict with fin 4GHz: fo 1 GHz, and -fin 1.99e9 fails naming 2 to 6 GHz} -body {
    set d $design
    dict set d fin 4GHz
    set dir [file join $root build tests fin-unit-[pid]]
    set r [catch {heamix::bench lock $d -ratio 4 -fin 1.99e9 -dir $dir} e]
    list [heamix::bench::design_fo $d] [dict get [heamix::bench::context $d tt 1.8 4 0.3] fo] \
        $r [error_names $e {-fin {2 to 6 GHz}}] [file exists $dir]
} -result {1000000000.0 1000000000.0 1 ok 0}

test bench-1.lock_no_dict {bench lock with no dict fails in one line} -body {
    list [catch {heamix::bench lock} e] [error_names $e {lock dict}]
} -result {1 ok}

# Kinds and commands of the plan not built yet answer in one line, naming their row.
foreach {kind row} {supply unbuilt:heamix_bench falselock unbuilt:heamix_bench
                    sens unbuilt:heamix_bench} {
    test bench-1.unbuilt_$kind "bench $kind is not built: one line naming $row" -body {
        list [catch {heamix::bench $kind $design} e] [error_names $e [list $kind {not built} $row]]
    } -result {1 ok}
}
# heamix::size is built (tests/size.test); its kit and block not built yet answer there.
foreach {cmd row} {schematic unbuilt:heamix_schematic
                   layout unbuilt:heamix_layout sheet unbuilt:heamix_sheet} {
    test bench-1.unbuilt_$cmd "heamix::$cmd is not built: one line naming $row" -body {
        list [catch {heamix::$cmd $design} e] [error_names $e [list heamix::$cmd {not built} $row]]
    } -result {1 ok}
}

test bench-1.bare {bare heamix::bench prints its kinds and options, and fails nothing} -body {
    list [catch {heamix::bench} e] $e
} -match glob -output "heamix::bench KIND DICT*lock*-ratio 4 or 2*-fin F*-corners*-netlist*-vinj*-dir*-jobs*-long*freerun*phase error*supply, falselock, sens: not built yet*" -result {0 {}}

test bench-1.freerun_no_dict {bench freerun with no dict fails in one line} -body {
    list [catch {heamix::bench freerun} e] [error_names $e {freerun dict}]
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

# The deck tests read a bias of their own, so that a new trim or current in the design
# leaves them as they are.
set deckdesign $design
dict set deckdesign bias {ibias 250e-6 vtune {lo 0.0 hi 1.8} trim {tt 0.36 ss_hot 0.35 ff_cold 0.36}
    input {dc 1.7 idle 1.8}}
set ctx [heamix::bench::context $deckdesign ss_hot 1.8 4 0.3]
dict set ctx header /h.spice
dict set ctx netlist /n.spice
set deck [heamix::bench::deck $ctx [heamix::bench::point fin 4e9 4]]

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

# Other points' decks: {tag point-args pattern}.
foreach {tag args pattern} {
    settled   {fin 4e9 4 settle 1000}                  {\nset window_start = "1.01\d*e-06"\nset window_end = "1.088\d*e-06"\n}
    ic        {e 3.9e9 4 ic {G4P 1.004 G4N 1.0041}}    {\n\.ic v\(x1.g4p\)=1.004000 v\(x1.g4n\)=1.004100\n}
    no_ic     {fin 4e9 4}                              {^(?!.*\n\.ic ).*$}
    ratio3    {x3_chase3.000000 3e9 3}                 {\nlet fin = 3e9\nlet ratio = 3\n.*\nset window_end = "1.3\d*e-07"\n}
    kick_late {x3_kick 3e9 3 kick_delay 2.5e-10}       {\nIKICK\s+0\s+x1.out0p\s+pulse\(0 20e-6 2.5e-10 10p 10p 0.4e-9 1\)\n}
    judged    {x3_judged_at3.000000 3e9 3 settle 478 window 200} {\nset window_start = "4.88\d*e-07"\nset window_end = "6.88\d*e-07"\n}
    kp        {x3_kp 3e9 3 window 156 kp 104}          {\nset window_end = "2.08\d*e-07"\n.*\nset nfreqs = 313\n}
    free_ref  {f0 4e9 4 vinj 0 vtune 0.5}              {\nVTUNE\s+VTUNE\s+0\s+0.5\n.*\nV4P\s+IN4P\s+0\s+sin\(1.7 0 4e9 0 0 0\)\n.*\nlet vdrive = sin\(2 \* 3.14159\d* \* 4e9 \* time\)\n}
    bias_read {fin 4e9 4}                              {\nmeas tran bias_g4p avg v\(x1.g4p\) from=\$window_start to=\$window_end\nprint bias_g4p >> bias.out\n}
} {
    test bench-3.point_$tag "ss_hot deck of point $tag" -body {
        regexp $pattern [heamix::bench::deck $ctx [heamix::bench::point {*}$args]]
    } -result 1
}

# The divide-by-2 deck: the drive on IN2 at 2 fo, IN4 idle at the dict's idle level, the
# ring at the same stored trim, the phase read against IN2, the settled bias at GT0 and GT2.
set ctx2 [heamix::bench::context $deckdesign ss_hot 1.8 2 0.3]
dict set ctx2 header /h.spice
dict set ctx2 netlist /n.spice
set deck2 [heamix::bench::deck $ctx2 [heamix::bench::point fin 2e9 2]]
foreach {tag pattern} {
    drive_p   {\nV2P\s+IN2P\s+0\s+sin\(1.7 0.15 2e9 0 0 0\)\n}
    drive_n   {\nV2N\s+IN2N\s+0\s+sin\(1.7 0.15 2e9 0 0 180\)\n}
    idle_p    {\nV4P\s+IN4P\s+0\s+dc 1.8\n}
    idle_n    {\nV4N\s+IN4N\s+0\s+dc 1.8\n}
    trim      {\nVTUNE\s+VTUNE\s+0\s+0.35\n}
    vdrive    {\nlet vdrive = v\(in2p\) - v\(in2n\)\n}
    ratio     {\nlet fin = 2e9\nlet ratio = 2\n}
    bias_gt0  {\nmeas tran bias_gt0 avg v\(x1.gt0\) from=\$window_start to=\$window_end\n}
    bias_gt2  {\nmeas tran bias_gt2 avg v\(x1.gt2\) from=\$window_start to=\$window_end\n}
    no_g4     {^(?!.*bias_g4).*$}
    no_in4_drive {^(?!.*V4P\s+IN4P\s+0\s+sin).*$}
} {
    test bench-3.div2_$tag "ss_hot divide-by-2 deck at 2 GHz: $tag" -body {
        regexp $pattern $deck2
    } -result 1
}

# One trim for both ratios (DR3): the divide-by-2 context keeps the divide-by-4 trim and
# asymmetry, and its own stored edges; its settled run is 500 periods against 600.
test bench-3.div2_context {divide-by-2 context: fo 1 GHz, the stored trim and a of divide-by-4, its own edges} -body {
    set d $deckdesign
    dict set d edges {4 {ss_hot {lo 3.8e9 hi 4.2e9 a -0.02}} 2 {ss_hot {lo 1.8e9 hi 2.3e9}}}
    set c2 [heamix::bench::context $d ss_hot 1.8 2 0.3]
    set c4 [heamix::bench::context $d ss_hot 1.8 4 0.3]
    list [dict get $c2 fo] [dict get $c2 trim] [dict get $c2 asym] [dict get $c2 stored] \
        [dict get $c4 stored] [heamix::bench::bias_settle $c2] [heamix::bench::bias_settle $c4]
} -result {1000000000.0 0.35 -0.02 {lo 1.8e9 hi 2.3e9} {lo 3.8e9 hi 4.2e9} 500 600}

# Planned runs with both edges stored at a third steps: by hand, the divide-by-4 pass is 2 +
# 8 checks + 2 ratios x (3 chase runs + 3 judged runs) = 22; the divide-by-2 pass runs no
# false-lock drive, 10.
test bench-3.div2_planned {runs planned: 22 for divide-by-4, 10 for divide-by-2, both edges stored} -body {
    set d $design
    dict set d edges {4 {tt {lo 3.8e9 hi 4.2e9}} 2 {tt {lo 1.8e9 hi 2.2e9}}}
    lmap r {4 2} { lindex [heamix::bench::planned_runs [heamix::bench::context $d tt 1.8 $r 0.3] 1] 0 }
} -result {22 10}

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

# The real cell with 1 uA of reference current, the least the reader takes: its tails
# carry 2 uA and the ring stays dead, its output the solver's noise about 0 V (6e-14 V
# peak-to-peak), where ngspice's edge measure once voided the run. That is a measured
# 'unlocked' with fout 0, never an error.
test bench-4.dead_ring {the cell starved of bias reads unlocked by both detectors, fout 0} -constraints ngspice -body {
    set d $design
    dict set d bias ibias 1e-6
    set dir [scratch dead]
    set out [heamix::bench lock $d -ratio 4 -fin 4e9 -dir $dir -netlist [file join $root cells heamix_ilfd4.spice]]
    set p [dict get $out tt]
    list [dict get $p locked] [dict get $p d1 locked] [dict get $p d2 locked] [dict get $p fout]
} -cleanup {
    file delete -force $dir
} -output {*unlocked*} -match glob -result {0 0 0 0}

# Finding P1 (lock bench record, section 5): the divide-by-4 gate bias settles slowly after
# the drive starts (tau about 200 ns on the first cell, about 100 ns on the second: the
# redesign record, section 4), so a 130 ns run from the DC bias can read a point past the
# edge locked. The point at -fin settles that bias first (600 more output periods). On the
# cell of the third false-lock attempt the long form's tt low edge is 3.52 GHz (the redesign
# record, section 9.5), and one step beyond it, 3.51 GHz, the settled point must read
# unlocked. Needs the extracted
# cell, which 'make extract' builds before the tests (make test depends on it); without it
# the case fails.
test bench-4.edge_drift {extracted cell at 3.51 GHz, one step below the tt low edge, tt, bias settled: unlocked} -constraints ngspice -body {
    if {![file readable [file join $root build extracted heamix_ilfd4.spice]]} {
        error "no extraction: run 'make extract'"
    }
    set dir [scratch drift]
    set out [heamix::bench lock $design -ratio 4 -fin 3.51e9 -dir $dir \
        -netlist [file join $root build extracted heamix_ilfd4.spice]]
    dict get $out tt locked
} -cleanup {
    file delete -force $dir
} -output * -match glob -result 0

# Finding P3 (the lock bench record, section 7): on the first cell a bias settled over 600
# periods read the ss_hot band point at 3.82 GHz locked where 1.2 us runs read it unlocked;
# settled over 1000 periods the band's own runs agreed with them. The case holds the band's
# reading at its ss_hot low edge from the settled bias, as the long form read it on the cell
# of the third false-lock attempt (the redesign record, section 9.5): 3.56 GHz unlocked,
# 3.57 GHz locked, as 1.21 us runs from the DC point read them too (doc/edge-long.md, run on
# a7ff996).
test bench-4.edge_settle {extracted cell, ss_hot, from the settled bias: 3.56 GHz unlocked, 3.57 GHz locked} -constraints ngspice -body {
    set net [file join $root build extracted heamix_ilfd4.spice]
    if {![file readable $net]} { error "no extraction: run 'make extract'" }
    set dir [scratch settle]
    set ctx [heamix::bench::attach [heamix::bench::context $design ss_hot 1.8 4 0.3] sky130 $dir $net]
    dict set ctx tclsh 1
    dict set ctx jobs [heamix::spice::cores]
    dict set ctx dir [file join $dir ss_hot]
    set p0 [heamix::bench::settle $ctx 4e9]
    puts [format "settled G4P %.2f mV" [expr {1e3 * [dict get $p0 bias G4P]}]]
    dict set ctx ic [dict get $p0 bias]
    heamix::bench::locked_at $ctx {3.56e9 3.57e9}
} -cleanup {
    file delete -force $dir
} -output * -match glob -result {0 1}

# The band points' settling (finding R4-2): 42 periods at or below fin and up to the stored
# high edge's inner check points, 200 at every other point above fin. By hand, with fin 4 GHz
# and a stored high edge of 4.4 GHz the check's grid step is a third of 10 %, so its inner
# points are 4.13333 and 4.26667 GHz: 4.2666 GHz settles 42, 4.2668 GHz 200, and so does
# 4.3 GHz, a point that a bisection after a failed check may ask for. A stored edge 0.5 %
# above fin has no inner points (the step is at least 1 %), and one below fin is not
# looked at: every point above fin settles 200, as with no stored edge. The divide-by-2
# input keeps 42 above fin.
foreach {tag ratio stored f want} {
    below_fin    4 {lo 3.6e9 hi 4.4e9}  3.9e9     42
    first_inner  4 {lo 3.6e9 hi 4.4e9}  4.13333e9 42
    last_inner   4 {lo 3.6e9 hi 4.4e9}  4.2666e9  42
    past_inner   4 {lo 3.6e9 hi 4.4e9}  4.2668e9  200
    bisection    4 {lo 3.6e9 hi 4.4e9}  4.3e9     200
    beyond_edge  4 {lo 3.6e9 hi 4.4e9}  4.41e9    200
    near_edge    4 {lo 3.6e9 hi 4.02e9} 4.01e9    200
    wrong_side   4 {lo 3.6e9 hi 3.9e9}  4.01e9    200
    no_stored    4 {}                   4.01e9    200
    no_stored_lo 4 {}                   3.99e9    42
    div2         2 {lo 1.6e9 hi 2.4e9}  2.39e9    42
} {
    test bench-4.settle_$tag "a band point at $f Hz, ratio $ratio, stored {$stored}: $want periods" -body {
        set c [dict replace [heamix::bench::context $design tt 1.8 $ratio 0.3] stored $stored]
        heamix::bench::band_settle $c $f
    } -result $want
}

# The long form looks at no stored edge, in its search and in its points' settling: 4.2 GHz,
# between the inner check points of the stored edge in sign-off, settles 200 in the long form.
foreach {tag use want} {signoff 1 42 long 0 200} {
    test bench-4.settle_form_$tag "band settling with use_stored $use: $want periods at 4.2 GHz" -body {
        set c [dict replace [heamix::bench::context $design tt 1.8 4 0.3] stored {lo 3.6e9 hi 4.4e9}]
        dict set c stored [heamix::bench::stored_in_use $c $use]
        heamix::bench::band_settle $c 4.2e9
    } -result $want
}

# Finding R4-2 (the fourth design review): near the band's upper edge the ring acquires the
# lock slowly. At tt on the second cell, from the bias settled at fin, runs with 1000
# settled periods lock at 4.45 GHz and not at 4.46 GHz, and with 42 periods the band read
# 4.45 GHz unlocked (doc/edge-settle.md; the lock bench record, section 10). Points above
# fin now settle 200 periods, and read both as the long runs do. On the cell of the third
# false-lock attempt the long form's tt high edge is 4.43 GHz (the redesign record, section
# 9.5): the case reads it and one step beyond, from the divide-by-4 gate bias that the tt
# settled run at fin of that long form left (G4P 948.88 mV, G4N 948.53 mV), written here to
# spare the test that 90 CPU-s run.
test bench-4.edge_high {extracted cell, tt, from the settled bias: 4.43 GHz locked, 4.44 GHz unlocked} -constraints ngspice -body {
    set net [file join $root build extracted heamix_ilfd4.spice]
    if {![file readable $net]} { error "no extraction: run 'make extract'" }
    set dir [scratch high]
    set ctx [heamix::bench::attach [heamix::bench::context $design tt 1.8 4 0.3] sky130 $dir $net]
    dict set ctx tclsh 1
    dict set ctx jobs [heamix::spice::cores]
    dict set ctx dir [file join $dir tt]
    dict set ctx ic {G4P 0.94888 G4N 0.94853}
    heamix::bench::reset_tally
    heamix::bench::locked_at $ctx {4.43e9 4.44e9}
} -cleanup {
    file delete -force $dir
} -output * -match glob -result {1 0}

# Listed miss (the redesign record, section 9.6; finding FL8 of the design review): on the
# cell of the third false-lock attempt, 1.21 us runs from the DC point (doc/edge-long-div2.md)
# lock the divide-by-2 input at ss_hot at 2.460 GHz and not at 2.465 GHz (the output 0.17 %
# off, slipping), where the long form, from the settled bias, read 2.465 GHz locked and stored
# it as the high edge: the bench reads that edge one step wide. The case asks the bench for
# the long runs' reading from the GT0 and GT2 bias that the long form's settled run at fin
# left (976.10 and 974.19 mV); it stays in, off, until the divide-by-2 counts are sized for it.
test bench-4.div2_edge_slip {extracted cell, ss_hot, divide-by-2 from the settled bias: 2.460 GHz locked, 2.465 GHz unlocked, as in 1.21 us runs} -constraints {ngspice knownMiss} -body {
    set net [file join $root build extracted heamix_ilfd4.spice]
    if {![file readable $net]} { error "no extraction: run 'make extract'" }
    set dir [scratch div2slip]
    set ctx [heamix::bench::attach [heamix::bench::context $design ss_hot 1.8 2 0.3] sky130 $dir $net]
    dict set ctx tclsh 1
    dict set ctx jobs [heamix::spice::cores]
    dict set ctx dir [file join $dir ss_hot]
    dict set ctx ic {GT0 0.97610 GT2 0.97419}
    heamix::bench::reset_tally
    heamix::bench::locked_at $ctx {2.46e9 2.465e9}
} -cleanup {
    file delete -force $dir
} -output * -match glob -result {1 0}

# Listed miss (the lock bench record, section 7), written against the first cell: on the
# present cell 3.77 GHz lies inside the tt band (3.52 to 4.43 GHz), so the case as written no
# longer probes an edge; the second cell's stored edges agree with 1.21 us runs at every corner
# (doc/edge-long.md), its upper edges since points above fin settle 200 periods
# (bench-4.edge_high). On the first cell a 1.2 us run from the DC point locked at
# 3.77 GHz at tt (the edge study), but the band's 130-period run from the bias settled over
# 1000 periods reads it unlocked (the output at 0.9484 GHz against 0.9425): so near the edge
# the ring needs longer than the run's 52 periods of start-up and settling to pull in, and
# the bench reads the tt low edge one step narrow. A narrow edge never passes a band that
# misses its row; the case stays in, off, until the counts are sized for it.
test bench-4.edge_acquire {extracted cell, tt, from the settled bias: 3.77 GHz locked, as in a 1.2 us run} -constraints {ngspice knownMiss} -body {
    set net [file join $root build extracted heamix_ilfd4.spice]
    set dir [scratch acquire]
    set ctx [heamix::bench::attach [heamix::bench::context $design tt 1.8 4 0.3] sky130 $dir $net]
    dict set ctx tclsh 1
    dict set ctx jobs [heamix::spice::cores]
    dict set ctx dir [file join $dir tt]
    set p0 [heamix::bench::settle $ctx 4e9]
    dict set ctx ic [dict get $p0 bias]
    heamix::bench::locked_at $ctx {3.77e9}
} -cleanup {
    file delete -force $dir
} -output * -match glob -result 1

# Sign-off mode through benches/lock4.tcl, with a stand-in of plain sources as the
# cell: returns {exit-code stdout stderr}.
proc lock4 {dir netlist {unset {}} {extra {}} {bench lock4}} {
    set hdr [file join $dir header.spice]
    set f [open $hdr w]
    puts $f "* bench.test header\n.temp 27"
    close $f
    set envs [list SIGNOFF_DIR=$dir SIGNOFF_HEADER=$hdr SIGNOFF_NETLIST=$netlist \
        SIGNOFF_CORNER=tt SIGNOFF_VDD=1.8 SIGNOFF_FIN=4000000000.0 SIGNOFF_VINJ=0.3]
    set envs [concat [lsearch -all -inline -not -glob $envs $unset=*] $extra]
    set rc [catch {exec env -u SIGNOFF_DIR {*}$envs tclsh [file join $::root benches $bench.tcl] \
        $::firstpath 2> [file join $dir stderr]} out]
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
# 'am' and 'late' make the detectors disagree at fin: the band is empty after the
# free-running run and the run at fin, two transients, and no false-lock drive runs.
foreach {name locked disagree fout} {am 0 1 1.0 late 0 1 0.987013} {
    test bench-5.$name "sign-off mode on stand-in '$name': locked_at_fin $locked, disagreements $disagree, idd 2.25 mA, fout $fout GHz, empty band" -constraints ngspice -body {
        set dir [scratch lock4-$name]
        lassign [lock4 $dir [file join $::cases standin_$name.spice]] rc out err
        set fig [figures $out]
        list $rc [dict get $fig locked_at_fin] [dict get $fig disagreements] [dict get $fig transients] \
            [expr {abs([dict get $fig idd_ma] - 2.25) < 0.01}] [regexp -line "^  fout $fout" $out] \
            [dict get $fig range_pct] [dict get $fig centre_err_pct] [dict exists $fig false_locks]
    } -cleanup {
        file delete -force $dir
    } -result [list 0 $locked $disagree 2 1 1 0.000 100.000 0]
}

# Bench lock2 reads the specification's fin, the divide-by-4 input's 4 GHz, and drives
# IN2 at 2 GHz; on 'am' the detectors disagree at fin, so the band is empty after two
# transients, and no false_locks line is printed since the divide-by-2 pass runs none.
test bench-5.lock2_am "sign-off mode lock2 on stand-in 'am': fin 2 GHz, empty band, two transients, no false_locks" -constraints ngspice -body {
    set dir [scratch lock2-am]
    lassign [lock4 $dir [file join $::cases standin_am.spice] {} {} lock2] rc out err
    set fig [figures $out]
    list $rc [regexp -line {^lock tt fin 2.0000 GHz: } $out] [dict get $fig locked_at_fin] \
        [dict get $fig transients] [dict get $fig range_pct] [dict exists $fig false_locks] \
        [regexp {10 runs planned \(more if a stored edge fails\)} $out]
} -cleanup {
    file delete -force $dir
} -result {0 1 0 2 0.000 0 1}

test bench-5.lock2_fin "sign-off mode lock2: SIGNOFF_FIN at 2 GHz is not the design's 4 GHz fin, exit 1 naming it" -body {
    set dir [scratch lock2-fin]
    lassign [lock4 $dir [file join $::cases standin_am.spice] SIGNOFF_FIN SIGNOFF_FIN=2e9 lock2] rc out err
    list $rc [error_names $err {SIGNOFF_FIN 4000000000}]
} -cleanup {
    file delete -force $dir
} -result {1 ok}

# The locked stand-in holds 1 GHz whatever the drive, so by hand: the band is fin
# alone, range 0 and centre 0. Each side checks its stored edge at the grid's two
# points inside it (a third of the edge's distance apart: 1.917 % low, 2.083 % high),
# the edge and one step beyond, all unlocked; the first point inside is the first
# unlocked, so the side halves between fin and it to 0.25 % of fin: 3 low, 4 high. The
# last high point, 4.0052 GHz, is 0.13 % off: 24 degrees of phase over detector 2's
# 52 periods, which keeps more than 0.98 of the power at fo, so detector 2 reads a
# lock there and detector 1 does not: one disagreement. The chase at ratio 3 and 5
# starts at R f0, where the ring already runs at drive/R: one run each; the settled run
# there follows the drive. A ring free at exactly drive/R (the project's design review,
# DR2) does not follow the drive a step to either side, where it misses drive/R by the
# step, 250 ppm: no false lock. Transients: 2 + 2 x 4 + 3 + 4 + 2 + 2 x 3 = 25.
test bench-5.locked "sign-off mode on stand-in 'locked': fin alone, a ring free at exactly drive/R, no false lock" -constraints ngspice -body {
    set dir [scratch lock4-locked]
    lassign [lock4 $dir [file join $::cases standin_locked.spice]] rc out err
    set fig [figures $out]
    list $rc [dict get $fig locked_at_fin] [dict get $fig fin_lo_ghz] [dict get $fig fin_hi_ghz] \
        [dict get $fig range_pct] [dict get $fig centre_err_pct] [dict get $fig false_locks] \
        [dict get $fig transients] [dict get $fig disagreements] [expr {abs([dict get $fig f0_ghz] - 1) < 1e-5}] \
        [expr {abs([dict get $fig idd_ma] - 2.25) < 0.01}] \
        [regexp -line {^false-lock tt ratio 3: no lock: the output follows the drive at D but at neither side} $out]
} -cleanup {
    file delete -force $dir
} -result {0 1 4.0000 4.0000 0.000 0.000 0 25 1 1 1 1}

# The fourth design review's stand-ins (R4-1, R4-4): a ring that any drive on IN4 moves
# about 4 % (to 0.9596 GHz under 3 GHz: 2.5 % of its own and 1.5 % of pulling by its
# divide-by-4 coupling), locked at ratio 4 around 3.9 GHz. Without a ratio-3 coupling it
# must read no false lock; with one 0.1 % of the drive wide, one (ratio 3). Each chase
# must end converged, and ratio 5 reads no lock in both.
foreach {name want} {pulled 0 pulled_lock3 1} {
    test bench-5.$name "sign-off mode on stand-in '$name', moved 4 % under drive: false_locks $want" -constraints ngspice -body {
        set dir [scratch lock4-$name]
        lassign [lock4 $dir [file join $::cases standin_$name.spice]] rc out err
        set fig [figures $out]
        list $rc [dict get $fig false_locks] \
            [llength [regexp -all -inline -line {^false-lock tt ratio [35]: chased drive \S+ GHz \(converged} $out]] \
            [regexp -line {^false-lock tt ratio 5: no lock} $out] \
            [regexp -line "^false-lock tt ratio 3: [expr {$want ? {false lock: the output follows} : {no lock}}]" $out]
    } -cleanup {
        file delete -force $dir
    } -result [list 0 $want 2 1 1]
}

# The narrowest lock from several start phases (R4-5): the ratio-3 stand-in with its
# output phase started 0, a quarter, a half and three quarters of a period on, so that
# the drive meets the ring at four phases a quarter turn apart at ratio 3 (3 x 90
# degrees each, modulo 360); the judged runs at the chase's drive, settled from each
# start, read a lock every time. The stand-in's lock is centred where its ring under drive runs
# at drive/3; the chase finds that drive first.
test bench-5.lock3_phases {the 0.1 % lock from four start phases: each reads a false lock} -constraints ngspice -body {
    set dir [scratch lock4-phases]
    set net [file join $::cases standin_pulled_lock3.spice]
    set ctx [heamix::bench::attach [heamix::bench::context $::firstdesign tt 1.8 4 0.3] sky130 $dir $net]
    dict set ctx tclsh 1
    dict set ctx jobs [heamix::spice::cores]
    dict set ctx dir [file join $dir chase]
    dict set ctx ic {}
    heamix::bench::reset_tally
    set s [heamix::bench::chase $ctx [dict create 3 [heamix::falselock::chase_start 3 1e9]]]
    set d [dict get $s 3 drive]
    set f [open $net r]
    set text [read $f]
    close $f
    set out {}
    foreach q {0 1 2 3} {
        set copy [file join $dir phase$q.spice]
        set f [open $copy w]
        puts -nonewline $f [string map [list "time + v(PH))" "time + v(PH) + [expr {$q * acos(-1) / 2}])"] $text]
        close $f
        set c [dict replace [heamix::bench::attach $ctx sky130 $dir $copy] dir [file join $dir judged$q]]
        set j [heamix::bench::judge $c [dict create 3 [heamix::falselock::judge_start 3 $d 3e9]]]
        lappend out [dict get $j 3 false]
    }
    set out
} -cleanup {
    file delete -force $dir
} -output * -match glob -result {1 1 1 1}

# The long form's file (the design's fin written 4G): by hand, f0 1.01 GHz and a band 3.8 to 4.4 GHz (centre 4.1)
# give a = 1.01 x 4 / 4.1 - 1 = -0.0146; a stored trim stays as written, a trimmed
# one is written; fin alone stores no edges; the file's leading comments stay.
test bench-6.write_long {-long writes edges, asymmetry and made trims, keeping the comments} -body {
    set dir [scratch long]
    set path [file join $dir d.dict]
    file copy $firstpath $path
    set passes {
        tt      {trim {vtune 0.36 how stored} f0 1.01e9 band {empty 0 lo 3.8e9 hi 4.4e9}}
        ss_hot  {trim {vtune 0.41234 how trimmed} f0 1e9 band {empty 0 lo 4e9 hi 4e9}}
        ff_cold {trim {vtune 0.36 how stored} f0 0 band {empty 1}}
    }
    set d $firstdesign
    dict set d fin 4G
    heamix::bench::write_long $d $path 4 $passes
    set d [heamix::read $path]
    set f [open $path r]
    set first [gets $f]
    close $f
    list [dict get $d bias trim] [dict keys [dict get $d edges 4]] [dict get $d edges 4 tt] \
        [string match "# ====*" $first]
} -cleanup {
    file delete -force $dir
} -output {wrote *} -match glob -result {{tt 0.36 ss_hot 0.4123 ff_cold 0.36} tt {lo 3.8e+09 hi 4.4e+09 a -0.0146} 1}

# The divide-by-2 long form writes its edges alone: a trimmed VTUNE and the asymmetry
# belong to the divide-by-4 design (one trim per corner, DR3), so neither is written.
test bench-6.write_long_div2 {-long -ratio 2 writes lo and hi only, and no trim} -body {
    set dir [scratch long2]
    set path [file join $dir d.dict]
    file copy $firstpath $path
    set passes {
        tt      {trim {vtune 0.41 how trimmed} f0 1.01e9 band {empty 0 lo 1.8e9 hi 2.3e9}}
    }
    heamix::bench::write_long $firstdesign $path 2 $passes
    set d [heamix::read $path]
    list [dict get $d bias trim tt] [dict get $d edges 2 tt] [dict get $d edges 4 tt] 
} -cleanup {
    file delete -force $dir
} -output {wrote *} -match glob -result [list 0.36 {lo 1.8e+09 hi 2.3e+09} [dict get $firstdesign edges 4 tt]]

# ------------------------------------------------------------------------------
# Bias means: reading bias.out and the largest drift
# ------------------------------------------------------------------------------

proc bias_file {dir text} {
    set path [file join $dir bias.out]
    set f [open $path w]
    puts -nonewline $f $text
    close $f
    return $path
}

test bench-7.read {a whole bias file reads into node means} -body {
    set dir [scratch bias]
    heamix::bench::read_bias [bias_file $dir "heamix bias means 1\nbias_g4p = 1.004352000000e+00\nbias_g4n = 1.004270000000e+00\nend\n"]
} -cleanup {
    file delete -force $dir
} -result {G4P 1.004352 G4N 1.00427}

foreach {tag text words} {
    garbled  "heamix bias means 1\nbias_g4p = 1.00x\nend\n"       {bias.out {'bias_g4p = 1.00x'}}
    no_end   "heamix bias means 1\nbias_g4p = 1.004\n"             {bias.out {whole run}}
    no_head  "bias_g4p = 1.004\nend\n"                             {bias.out {whole run}}
} {
    test bench-7.$tag "a bias file that is $tag fails naming it" -body {
        set dir [scratch bias-$tag]
        list [catch {heamix::bench::read_bias [bias_file $dir $text]} e] [error_names $e $words]
    } -cleanup {
        file delete -force $dir
    } -result {1 ok}
}

test bench-7.missing {a missing bias file fails naming it} -body {
    list [catch {heamix::bench::read_bias /nonexistent/bias.out} e] [error_names $e {/nonexistent/bias.out}]
} -result {1 ok}

# The largest move, in both orders of the nodes' moves: 2 mV against 1 mV.
foreach {tag bias} {g4p_worst {G4P 1.002 G4N 0.999} g4n_worst {G4P 1.001 G4N 0.998}} {
    test bench-7.drift_$tag "drift from a 1 V start, $tag: 2 mV" -body {
        format %.3f [heamix::bench::drift_mv {G4P 1.0 G4N 1.0} $bias]
    } -result 2.000
}

test bench-7.drift_dc {a run started from the DC point moves nothing} -body {
    heamix::bench::drift_mv {} {G4P 1.002}
} -result 0.0

test bench-7.drift_unread {a started node the run did not read fails naming it} -body {
    list [catch {heamix::bench::drift_mv {G4P 1.0 G4N 1.0} {G4P 1.0}} e] [error_names $e {G4N}]
} -result {1 ok}

test bench-7.freerun_counts {the free-running point counts periods of the design's fo, not of a fixed 1 GHz} -body {
    set c [dict replace [heamix::bench::context $design tt 1.8 4 0.3] fo 2e9]
    set pt [heamix::bench::freerun_point $c 0.5]
    list [dict get $pt fin] [dict get $pt ratio] [dict get $pt vinj] [dict get $pt vtune]
} -result {8000000000.0 4 0 0.5}

# Progress: the first line names the corner, netlist, run folder and runs planned; a
# line as each run ends counts up to the transients the pass reports (the 'am' stand-in:
# the free-running run and the run at fin).
test bench-5.progress {sign-off mode prints a first line and a line as each run ends, flushed} -constraints ngspice -body {
    set dir [scratch lock4-progress]
    lassign [lock4 $dir [file join $::cases standin_am.spice]] rc out err
    set lines [split $out \n]
    set ended [lsearch -all -inline -regexp $lines {^  run \S+ ended: }]
    list $rc [regexp {^lock tt: netlist \S+standin_am.spice, runs in \S+, 22 runs planned} [lindex $lines 0]] \
        [llength $ended] [regexp {\(2 of 22\)$} [lindex $ended end]] \
        [regexp {^  run 0[12]_\S+ ended: (locked|unlocked|detectors disagree), fout [0-9.]+ GHz \(1 of 22\)$} [lindex $ended 0]]
} -cleanup {
    file delete -force $dir
} -result {0 1 2 1 1}

test bench-5.ngspice_error {sign-off mode: an ngspice error exits 1 with one line naming the run folder} -constraints ngspice -body {
    set dir [scratch lock4-err]
    lassign [lock4 $dir [file join $::cases ilfd4_unknown_model.spice]] rc out err
    list $rc [error_names $err [list $dir no_such_model]]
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

# ------------------------------------------------------------------------------
# A run's CPU time, from ngspice's log
# ------------------------------------------------------------------------------

proc log_with {dir text} {
    set f [open [file join $dir ngspice.log] w]
    puts -nonewline $f $text
    close $f
    return $dir
}

test bench-8.cpu {the analysis time line reads as seconds} -body {
    set dir [scratch cpu]
    heamix::bench::cpu_seconds [log_with $dir "Note: x\nTotal analysis time (seconds) = 17.25\nTotal elapsed time (seconds) = 18.1 \n"]
} -cleanup {
    file delete -force $dir
} -result 17.25

foreach {tag text words} {
    no_line  "Note: no rusage here\n"                           {ngspice.log {Total analysis time}}
    garbled  "Total analysis time (seconds) = 1.2.3\n"         {ngspice.log '1.2.3'}
    negative "Total analysis time (seconds) = -1\n"            {ngspice.log '-1'}
    empty    ""                                                {ngspice.log {Total analysis time}}
} {
    test bench-8.cpu_$tag "a log whose CPU line is $tag fails naming it" -body {
        set dir [scratch cpu-$tag]
        list [catch {heamix::bench::cpu_seconds [log_with $dir $text]} e] [error_names $e $words]
    } -cleanup {
        file delete -force $dir
    } -result {1 ok}
}

test bench-8.cpu_no_log {a run folder with no log fails naming it} -body {
    set dir [scratch cpu-nolog]
    list [catch {heamix::bench::cpu_seconds $dir} e] [error_names $e [list $dir ngspice.log]]
} -cleanup {
    file delete -force $dir
} -result {1 ok}

# ------------------------------------------------------------------------------
# The netlist a run reads, and its folder
# ------------------------------------------------------------------------------

test bench-9.extracted {no -netlist, with the extraction built: the extraction, folder 'extracted'} -body {
    lassign [heamix::bench::choose_netlist $design ""] n src
    list [expr {$n eq [file join $root build extracted heamix_ilfd4.spice]}] $src
} -result {1 extracted}

test bench-9.schematic {no -netlist and no extraction: the schematic, folder 'schematic'} -setup {
    rename heamix::bench::extraction saved_extraction
    proc heamix::bench::extraction {} { return /nonexistent/heamix_ilfd4.spice }
} -body {
    heamix::bench::choose_netlist $design ""
} -cleanup {
    rename heamix::bench::extraction {}
    rename saved_extraction heamix::bench::extraction
} -result {{} schematic}

test bench-9.given {a netlist given by path runs in a folder named from its folder and name} -body {
    list [lindex [heamix::bench::choose_netlist $design [file join $root cells heamix_ilfd4.spice]] 1] \
        [lindex [heamix::bench::choose_netlist $design [file join $root build extracted heamix_ilfd4.spice]] 1]
} -result {cells_heamix_ilfd4 extracted}

test bench-9.warning {the schematic's warning is one line naming what it lacks and make extract} -body {
    heamix::bench::warn_schematic
} -match glob -output "warning: no extraction*wiring*'make extract'*\n" -result {}

test bench-9.warning_one_line {the warning is a single line} -body {
    set ch [open |[list tclsh << "lappend auto_path [list $root]; package require heamix; heamix::bench::warn_schematic"] r]
    set text [read $ch]
    close $ch
    llength [split [string trim $text] \n]
} -result 1

# ------------------------------------------------------------------------------
# -wiring
# ------------------------------------------------------------------------------

test bench-9.wiring_ok {-wiring reads node and capacitance pairs, case-blind, with scale words} -body {
    heamix::bench::check_wiring {out0p 16.08f OUT0N 16.14fF X02 2e-15}
} -result {OUT0P 1.608e-14 OUT0N 1.614e-14 X02 2e-15}

test bench-9.wiring_bad {-wiring: an odd list, an unknown node, a garbled, a negative, a too large and a repeated value each name the word} -body {
    list [error_names [catch {heamix::bench::check_wiring {OUT0P}} m; set m] {-wiring OUT0P}] \
        [error_names [catch {heamix::bench::check_wiring {OUT9P 16f}} m; set m] {OUT9P}] \
        [error_names [catch {heamix::bench::check_wiring {OUT0P 16fx}} m; set m] {OUT0P 16fx}] \
        [error_names [catch {heamix::bench::check_wiring {OUT0P -16f}} m; set m] {OUT0P -16f}] \
        [error_names [catch {heamix::bench::check_wiring {OUT0P 16u}} m; set m] {OUT0P 16u}] \
        [error_names [catch {heamix::bench::check_wiring {OUT0P 16f out0p 17f}} m; set m] {out0p twice}]
} -result {ok ok ok ok ok ok}

# Each stand-in a line of its own (a first form joined them onto the comment line, where
# ngspice read none of them, and the model study ran with no wiring).
test bench-9.wiring_deck {the lock deck carries each stand-in on a line of its own beside the cell, and none without -wiring} -body {
    set c $ctx
    dict set c wiring {OUT1N 17e-15 X02 2e-15}
    set with [heamix::bench::deck $c [heamix::bench::point fin 4e9 4]]
    list [regexp -all -inline -line {^CW_\S+ +\S+ +0 +\S+$} $with] [regexp {CW_} $deck] \
        [regexp {heamix_ilfd4\n\* stand-in wiring[^\n]*\nCW_OUT1N } $with]
} -result {{{CW_OUT1N  x1.out1n  0      1.7e-14} {CW_X02    x1.x02    0      2e-15}} 0 1}

test bench-9.wiring_lock {bench lock checks -wiring before it writes a folder} -setup {
    set dir [scratch bench-wiring]
    file delete -force $dir
} -body {
    catch {heamix::bench lock $design -ratio 4 -fin 4e9 -wiring {S9 1f} -dir $dir} m
    list [error_names $m {S9}] [file exists $dir]
} -result {ok 0}

cleanupTests
