# ==============================================================================
# bench.tcl  Lock bench of the divider: one point at fin
# ==============================================================================

namespace eval heamix::bench {
    # Counts of one lock transient, in output periods, sized by Adler from the
    # planned edge resolution r = 0.25 % of fin and the least half band the
    # specification allows, h = 7.5 % (a 15 % band). One step outside an edge the
    # output beats every 1/sqrt(2 h r) = 51.6 periods; one step inside it settles
    # with tau = 51.6 / (2 pi) = 8.2 periods.
    variable edge_step      0.0025
    variable half_band_min  0.075
    variable startup_cycles 10   ;# the kick grows to full swing (lock bench record, section 4)
    variable settle_cycles  42   ;# at least 5 tau
    variable window_cycles  78   ;# at least 1.5 beat periods, for detector 1
    variable fourier_cycles 52   ;# kp: at least one beat period, for detector 2
    # Largest time step: 10 ps decides as 5 ps does at half the cost (lock bench record,
    # section 4).
    variable tmax           10e-12
    # Start-up kick, a charge into OUT0P: 20 uA for 0.4 ns, about 8 fC. The
    # free-running bench proves start-up from balance; a lock run may start faster.
    variable kick           {20e-6 0.4e-9}
    # Each output port's load, the datasheet's.
    variable cload          10e-15
    # Peak differential drive when the caller names none: the specification's vinj.
    variable vinj           0.3
    variable cell           heamix_ilfd4
}

# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

# heamix::bench lock $d -ratio 4 -fin 4e9 ?-corners {tt ...}? ?-netlist FILE?
#                        ?-vinj 0.3? ?-dir DIR? ?-jobs N?
proc heamix::bench {what d args} {
    switch -- $what {
        lock    { return [bench::lock $d {*}$args] }
        default { fail "unknown bench '$what' (benches: lock)" }
    }
}

proc heamix::bench::lock {d args} {
    variable vinj
    variable cell
    set d [::heamix::check $d]
    set opt [::heamix::options $args [dict create -ratio "" -fin "" \
        -corners tt -netlist "" -vinj $vinj -dir "" -jobs ""]]
    set ratio [dict get $opt -ratio]
    if {$ratio eq ""} { ::heamix::fail "bench lock needs -ratio" }
    if {$ratio ne "4"} {
        ::heamix::fail "bench lock -ratio '$ratio': only the divide-by-4 bench (-ratio 4) is built"
    }
    if {[dict get $opt -fin] eq ""} { ::heamix::fail "bench lock needs -fin" }
    set fin [::heamix::positive [dict get $opt -fin] "-fin" Hz]
    set v [::heamix::positive [dict get $opt -vinj] "-vinj" V]
    set jobs [::heamix::spice::jobs [dict get $opt -jobs]]
    set facts [::heamix::kit [dict get $d kit]]
    set corners [dict get $opt -corners]
    if {$corners eq "all"} { set corners [dict keys [dict get $facts corners]] }
    set dir [dict get $opt -dir]
    if {$dir eq ""} { set dir [file join $::heamix::root build bench [dict get $d name] lock$ratio] }
    set netlist [dict get $opt -netlist]
    # Everything is checked before the first file is written.
    set ctxs {}
    foreach c $corners {
        ::heamix::spice::header [dict get $d kit] $c
        lappend ctxs [context $d $c [dict get $facts vdd] $ratio $v]
    }
    if {$netlist ne "" && ![file readable $netlist]} { ::heamix::fail "no netlist '$netlist'" }
    file mkdir $dir
    if {$netlist eq ""} {
        set netlist [file join $dir $cell.spice]
        ::heamix::write_file $netlist [::heamix::netlist::spice $d]
    }
    set folders {}
    foreach c $corners ctx $ctxs {
        set f [file join $dir [format "%s_fin%.4fGHz" $c [expr {$fin / 1e9}]]]
        prepare $f [attach $ctx [dict get $d kit] $dir $netlist] $fin 1
        lappend folders $f
    }
    ::heamix::spice::run $folders $jobs
    set out {}
    foreach c $corners f $folders {
        set p [point_result $f]
        puts [summary $c $fin $p $f]
        lappend out $c $p
    }
    return $out
}

# What one corner's runs need from the design: levels, trim, current.
proc heamix::bench::context {d corner vdd ratio vinj} {
    set bias [dict get $d bias]
    if {![dict exists $bias trim $corner]} {
        ::heamix::fail "design [dict get $d name] has no VTUNE trim for corner '$corner'"
    }
    if {![dict exists $bias input]} {
        ::heamix::fail "design [dict get $d name] states no input levels (bias input dc and idle)"
    }
    dict create corner $corner vdd $vdd ratio $ratio vinj $vinj \
        trim [::heamix::value [dict get $bias trim $corner] trim V] \
        ibias [::heamix::value [dict get $bias ibias] ibias A] \
        vin_dc [::heamix::value [dict get $bias input dc] "input dc" V] \
        vidle [::heamix::value [dict get $bias input idle] "input idle" V]
}

# The corner's header, written into dir, and the netlist, both by full path.
proc heamix::bench::attach {ctx kit dir netlist} {
    set hdr [file join $dir header_[dict get $ctx corner].spice]
    ::heamix::write_file $hdr [::heamix::spice::header $kit [dict get $ctx corner]]
    dict set ctx header [file normalize $hdr]
    dict set ctx netlist [file normalize $netlist]
    return $ctx
}

# ------------------------------------------------------------------------------
# One point
# ------------------------------------------------------------------------------

# Writes one run folder: deck.sp, and in tclsh a .spiceinit with one thread.
proc heamix::bench::prepare {f ctx fin tclsh} {
    file mkdir $f
    file delete [file join $f lock.out]
    ::heamix::write_file [file join $f deck.sp] [deck $ctx $fin]
    if {$tclsh} {
        ::heamix::write_file [file join $f .spiceinit] \
            [join [lmap l [split [string trim $::heamix::spice::init] \n] {string trim $l}] \n]\n
    }
}

# The deck of one lock point at fin: drive on the ratio's input, the other input
# idle, VTUNE at the corner's trim, a kick into OUT0P, then lock_measure.spice.
proc heamix::bench::deck {ctx fin} {
    variable startup_cycles
    variable settle_cycles
    variable window_cycles
    variable fourier_cycles
    variable tmax
    variable kick
    variable cload
    variable cell
    set ratio [dict get $ctx ratio]
    set fo [expr {$fin / $ratio}]
    set tw [expr {($startup_cycles + $settle_cycles) / $fo}]
    set tend [expr {$tw + $window_cycles / $fo}]
    set kp $fourier_cycles
    set a [expr {[dict get $ctx vinj] / 2}]
    set dc [dict get $ctx vin_dc]
    set idle [dict get $ctx vidle]
    lassign $kick ik tk
    set measure [file join $::heamix::root heamix lock_measure.spice]
    set conn [lmap p $::heamix::netlist::ports { expr {$p eq "VSS" ? 0 : $p} }]
    subst {* $cell lock point, divide-by-$ratio, fin [format %.6g $fin] Hz, [dict get $ctx corner]
* Written by heamix::bench; one run of heamix::bench lock.
.include [dict get $ctx header]
.include [dict get $ctx netlist]

* supplies and bias; IBIAS is drawn from VDD, so the supply current includes it
VDD    VDD    0      [dict get $ctx vdd]
IBIAS  VDD    IBIAS  [dict get $ctx ibias]
VTUNE  VTUNE  0      [dict get $ctx trim]

* divide-by-$ratio drive, [dict get $ctx vinj] V peak differential on $dc V; the other input idle
V4P    IN4P   0      sin($dc $a $fin 0 0 0)
V4N    IN4N   0      sin($dc $a $fin 0 0 180)
V2P    IN2P   0      dc $idle
V2N    IN2N   0      dc $idle

X1 $conn $cell

* output load
CLP    OUTP   0      $cload
CLN    OUTN   0      $cload
CLQP   OUTQP  0      $cload
CLQN   OUTQN  0      $cload

* start-up kick into OUT0P, about [format %.2g [expr {$ik * $tk * 1e15}]] fC
IKICK  0      x1.out0p  pulse(0 $ik 0 10p 10p $tk 1)

.tran $tmax $tend 0 $tmax

.control
set num_threads=1
run
let outd = v(outp) - v(outn)
let vdrive = v(in4p) - v(in4n)
let isup = -i(vdd)
let fin = $fin
let ratio = $ratio
let kp = $kp
set window_start = "[format %.12e $tw]"
set window_end = "[format %.12e $tend]"
set fourier_f = "[format %.12e [expr {$fo / $kp}]]"
set nfreqs = [expr {3 * $kp + 1}]
set fourgridsize = [expr {32 * $kp}]
set resfile = lock.out
set results_by = "heamix::bench, [dict get $ctx corner], fin [format %.6g $fin] Hz"
.include $measure
rusage time tranpoints
.endc
.end
}
}

# Both detectors on a finished run folder.
proc heamix::bench::point_result {f} {
    set r [::heamix::detect::read [file join $f lock.out]]
    set b [::heamix::detect::both $r]
    dict set b idd [dict get $r idd]
    dict set b fout [dict get $b d1 fout]
    dict set b cpu [cpu_seconds $f]
    return $b
}

# ngspice's own analysis time of a run (CPU seconds), from its log; -1 when absent.
proc heamix::bench::cpu_seconds {f} {
    set fh [open [file join $f ngspice.log] r]
    set text [::read $fh]
    close $fh
    if {[regexp -line {^Total analysis time \(seconds\) = (\S+)} $text -> s]
            && [string is double -strict $s]} {
        return $s
    }
    return -1
}

# Two lines: the verdict with each detector's reading, then fout, idd and the run folder.
proc heamix::bench::summary {corner fin p f} {
    set v [lmap k {d1 d2} { expr {[dict get $p $k locked] ? "locked" : "unlocked"} }]
    set verdict [expr {[dict get $p locked] ? "locked"
        : ([dict get $p agree] ? "unlocked" : "detectors disagree")}]
    set line1 [format "lock %s fin %.4f GHz: %s (period and phase %s: %s; fourier %s: %s)" \
        $corner [expr {$fin / 1e9}] $verdict \
        [lindex $v 0] [dict get $p d1 why] [lindex $v 1] [dict get $p d2 why]]
    set line2 [format "  fout %.6f GHz, idd %.3f mA, run %s" \
        [expr {[dict get $p fout] / 1e9}] [expr {[dict get $p idd] * 1e3}] $f]
    return $line1\n$line2
}

# ------------------------------------------------------------------------------
# Sign-off
# ------------------------------------------------------------------------------

# Bench lock4 under the sign-off command: one corner, named by SIGNOFF_CORNER,
# with $SIGNOFF_HEADER and $SIGNOFF_NETLIST, working in $SIGNOFF_DIR.
proc heamix::bench::signoff {d ratio} {
    global env
    set d [::heamix::check $d]
    foreach k {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER SIGNOFF_VDD
               SIGNOFF_FIN SIGNOFF_VINJ} {
        if {![info exists env($k)] || $env($k) eq ""} { ::heamix::fail "$k is not set" }
    }
    foreach k {SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![file readable $env($k)]} { ::heamix::fail "no file '$env($k)' ($k)" }
    }
    set fin [::heamix::positive $env(SIGNOFF_FIN) SIGNOFF_FIN Hz]
    set ctx [context $d $env(SIGNOFF_CORNER) \
        [::heamix::positive $env(SIGNOFF_VDD) SIGNOFF_VDD V] $ratio \
        [::heamix::positive $env(SIGNOFF_VINJ) SIGNOFF_VINJ V]]
    dict set ctx header [file normalize $env(SIGNOFF_HEADER)]
    dict set ctx netlist [file normalize $env(SIGNOFF_NETLIST)]
    set f [file join $env(SIGNOFF_DIR) fin]
    prepare $f $ctx $fin 0
    ::heamix::spice::run [list $f] 1
    set p [point_result $f]
    puts [summary $env(SIGNOFF_CORNER) $fin $p $f]
    # A point where the detectors disagree is taken as unlocked, and counted.
    puts [format "idd_ma = %.4f" [expr {[dict get $p idd] * 1e3}]]
    puts "locked_at_fin = [dict get $p locked]"
    puts [format "fout_ghz = %.6f" [expr {[dict get $p fout] / 1e9}]]
    puts "transients = 1"
    puts "disagreements = [expr {![dict get $p agree]}]"
}
