# ==============================================================================
# detect.test  Tests of the lock detectors and the results reader
# ==============================================================================

# The fixtures tests/cases/fixture_*.out were written by ngspice from plain sources
# (tests/cases/lock_fixtures.sp), through the bench's own heamix/lock_measure.spice.
package require tcltest 2
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require heamix
source [file join $root tests helpers.tcl]

set cases [file join $root tests cases]

proc fixture {name} { heamix::detect::read [file join $::cases fixture_$name.out] }

# ------------------------------------------------------------------------------
# Fixtures
# ------------------------------------------------------------------------------

# {fixture period-and-phase fourier}
foreach {name d1 d2} {
    locked 1 1
    beat   0 0
    slip   0 0
    dead   0 0
    am     1 0
    late   0 1
} {
    test detect-1.$name "fixture $name: period and phase $d1, fourier $d2" -body {
        set r [fixture $name]
        list [dict get [heamix::detect::period_phase $r] locked] [dict get [heamix::detect::fourier $r] locked]
    } -result [list $d1 $d2]
}

# The disagreement fixtures, one in each order of verdict: never locked, always counted.
foreach {name} {am late} {
    test detect-2.$name "fixture $name: both detectors give locked 0, agree 0" -body {
        set b [heamix::detect::both [fixture $name]]
        list [dict get $b locked] [dict get $b agree]
    } -result {0 0}
}
test detect-2.locked {fixture locked: both give locked 1, agree 1} -body {
    set b [heamix::detect::both [fixture locked]]
    list [dict get $b locked] [dict get $b agree]
} -result {1 1}
test detect-2.dead {fixture dead: both give locked 0, agree 1} -body {
    set b [heamix::detect::both [fixture dead]]
    list [dict get $b locked] [dict get $b agree]
} -result {0 1}

# Hand checks. late: one slip of a whole turn in the window, output slower, so
# +360 deg, and 76 edges span 75 periods plus one, a period error of 1/75.
test detect-3.late_slip {late fixture: slip +360 deg and period error 1/75, by hand} -body {
    set p [heamix::detect::period_phase [fixture late]]
    list [expr {abs([dict get $p slip] - 360) < 0.5}] \
        [expr {abs([dict get $p period_err] - 1.0 / 75) < 1e-5}]
} -result {1 1}
# slip: the waveform loses a turn every 30 ns, so its phase against fin/4 grows.
test detect-3.slip_sign {slip fixture: the slower output gives a positive slip} -body {
    expr {[dict get [heamix::detect::period_phase [fixture slip]] slip] > 360}
} -result 1
# am: carrier 0.6 V, two sidebands of 0.15 V: 0.36 / (0.36 + 2 x 0.0225) = 0.889.
test detect-3.am_share {am fixture: the harmonics' share is 0.889 within 0.01, by hand} -body {
    expr {abs([dict get [heamix::detect::fourier [fixture am]] share] - 0.36 / 0.405) < 0.01}
} -result 1
test detect-3.locked_fout {locked fixture: fout 1 GHz within 1e-5 and amplitude 0.6 V at fo} -body {
    set r [fixture locked]
    list [expr {abs([dict get [heamix::detect::period_phase $r] fout] / 1e9 - 1) < 1e-5}] \
        [expr {abs([dict get [heamix::detect::fourier $r] amp] - 0.6) < 0.005}]
} -result {1 1}

# The generator still writes the committed fixtures: it runs in a scratch copy.
test detect-4.regenerate {lock_fixtures.sp rewrites the committed fixtures, within 1e-9} -body {
    set dir [scratch fixtures]
    file mkdir [file join $dir tests cases] [file join $dir heamix]
    file copy [file join $::cases lock_fixtures.sp] [file join $dir tests cases]
    file copy [file join $::root heamix lock_measure.spice] [file join $dir heamix]
    exec sh -c {cd "$1" && ngspice -b -o gen.log lock_fixtures.sp} sh [file join $dir tests cases] >& /dev/null
    set diff {}
    foreach name {locked beat slip dead am late} {
        set a [fixture $name]
        set b [heamix::detect::read [file join $dir tests cases fixture_$name.out]]
        foreach key {fin tw tend kp pp tin edges} {
            if {abs([dict get $a $key] - [dict get $b $key]) > 1e-9 * abs([dict get $a $key])} {
                lappend diff $name.$key
            }
        }
        foreach x [dict get $a edge] y [dict get $b edge] {
            if {$x eq "" || $y eq "" || abs($x - $y) > 1e-18} { lappend diff $name.edge; break }
        }
        foreach x [dict get $a fourier] y [dict get $b fourier] {
            if {abs([lindex $x 2] - [lindex $y 2]) > 1e-9 * max(abs([lindex $x 2]), 1e-6)} {
                lappend diff $name.fourier; break
            }
        }
    }
    set diff
} -cleanup {
    file delete -force $dir
} -result {}

# ------------------------------------------------------------------------------
# Tolerances, each just inside and just past its limit
# ------------------------------------------------------------------------------

# A results dict made here: fin 4 GHz, ratio 4, window 52 to 130 ns, 77 edges from
# 52.5 ns with each period P (1 + err), plus a triangle of bump_deg (peak at the
# middle edge, zero at both ends, so the mean period is untouched); a fourier
# table with kp 4 whose harmonics of fo are 'harm' and the others 'other'.
proc synth {args} {
    set o [dict merge {err 0 bump 0 pp 1.0 n 77 first 0.5 harm 0.6 other 0 nh 13 tend 130e-9} $args]
    set P 1e-9
    set n [dict get $o n]
    set edges {}
    for {set k 0} {$k < $n} {incr k} {
        set tri [expr {1 - abs(2.0 * $k / ($n - 1) - 1)}]
        lappend edges [expr {52e-9 + [dict get $o first] * $P + $k * $P * (1 + [dict get $o err]) \
            + [dict get $o bump] / 360.0 * $P * $tri}]
    }
    set four {}
    for {set h 0} {$h < [dict get $o nh]} {incr h} {
        set m [expr {$h == 0 ? 0.9 : ($h % 4 == 0 ? [dict get $o harm] : [dict get $o other])}]
        lappend four [list $h [expr {$h * 2.5e8}] $m]
    }
    dict create fin 4e9 ratio 4 tw 52e-9 tend [dict get $o tend] tlast [dict get $o tend] kp 4 \
        pp [dict get $o pp] idd 2e-3 tin 52.25e-9 edges $n edge $edges fourier $four
}

proc d1 {args} { dict get [heamix::detect::period_phase [synth {*}$args]] locked }
proc d2 {args} { dict get [heamix::detect::fourier [synth {*}$args]] locked }

# Mean period: 1e-3 of N/fin either way (the ramp stays under 30 deg of phase).
foreach {tag err want} {
    fast_in  -0.99e-3 1   fast_out -1.01e-3 0
    slow_in   0.99e-3 1   slow_out  1.01e-3 0
} {
    test detect-5.period_$tag "mean period off by $err: locked $want" -body {
        d1 err $err
    } -result $want
}
# Total excursion: below 30 deg passes; a bump either way is the same excursion.
foreach {tag bump want} {
    up_in    29.9 1   up_out   30.1 0
    down_in -29.9 1   down_out -30.1 0
} {
    test detect-5.excursion_$tag "phase bump of $bump deg: locked $want" -body {
        d1 bump $bump
    } -result $want
}
# The bump's excursion is read as max less min, whichever comes first.
test detect-5.excursion_value {a 20 deg bump reads 20 deg either way} -body {
    list [format %.3f [dict get [heamix::detect::period_phase [synth bump 20]] excursion]] \
        [format %.3f [dict get [heamix::detect::period_phase [synth bump -20]] excursion]]
} -result {20.000 20.000}
# Swing: 0.1 V peak-to-peak differential.
foreach {tag pp want} {in 0.1001 1 out 0.0999 0} {
    test detect-5.swing_$tag "pp $pp V: locked $want" -body { d1 pp $pp } -result $want
}
# Edges must reach both ends of the window (within 2 periods). With 77 edges from
# 0.5 periods in, the last edge is at 128.5 ns.
foreach {tag first tend want} {
    start_in  1.9 130.0e-9 1   start_out 2.1 130.0e-9 0
    end_in    0.5 130.4e-9 1   end_out   0.5 130.6e-9 0
} {
    test detect-5.span_$tag "first edge $first periods in, window to $tend s: locked $want" -body {
        d1 first $first tend $tend
    } -result $want
}
# Share of the harmonics of fo: 0.98. Three harmonics of 0.6 V hold 1.08 V^2, so the
# nine other bins each get other^2 = 1.08 (1/share - 1) / 9.
foreach {tag share want} {in 0.9801 1 out 0.9799 0} {
    test detect-5.share_$tag "share $share: locked $want" -body {
        set p [heamix::detect::fourier [synth other [expr {sqrt(1.08 * (1 / $share - 1) / 9)}]]]
        list [dict get $p locked] [format %.4f [dict get $p share]]
    } -result [list $want $share]
}
# Amplitude at fo: 0.05 V.
foreach {tag amp want} {in 0.0501 1 out 0.0499 0} {
    test detect-5.amp_$tag "amplitude $amp V at fo: locked $want" -body { d2 harm $amp } -result $want
}

# A dead ring: no edges and no swing is a measured 'unlocked', not an error.
test detect-5.no_edges {no edges at all: unlocked with fout 0, no error} -body {
    set p [heamix::detect::period_phase [synth n 0 pp 0.001]]
    list [dict get $p locked] [dict get $p fout]
} -result {0 0}

# The dead rule, one copy for detector 1 and the false-lock output frequency: under 0.1 V
# peak-to-peak or fewer than three edges, each just inside and just past.
foreach {tag pp n want} {swing_in 0.1001 77 0 swing_out 0.0999 77 1 edges_in 0.5 3 0 edges_out 0.5 2 1} {
    test detect-5.dead_$tag "pp $pp V and $n edges: dead $want, and no false-lock frequency when dead" -body {
        set r [synth pp $pp n $n]
        list [heamix::detect::dead $r] [expr {[heamix::falselock::output_frequency $r] == 0}]
    } -result [list $want $want]
}

# The verdicts say what was measured, with units. By hand: 194 edges 0.4 ns apart are
# 2.5 GHz against fo 1 GHz, a mean period 60 % short; a 1 mV harmonic at fo is under
# the 50 mV floor while the edges show 2.5 GHz.
test detect-5.words_fast {a ring at 2.5 GHz, fo 1 GHz: both detectors say so in GHz and %} -body {
    set r [synth err -0.6 n 194 harm 0.001]
    list [dict get [heamix::detect::period_phase $r] why] [dict get [heamix::detect::fourier $r] why]
} -result {{output at 2.5000 GHz, not at fo 1.0000 GHz: mean period -60.000 % off, limit 0.1 %} {1.0 mV at fo 1.0000 GHz, under 50 mV; the output runs at 2.5000 GHz}}

# ------------------------------------------------------------------------------
# Results files that must fail
# ------------------------------------------------------------------------------

# The locked fixture with one change, written to a scratch file and read back.
proc read_edited {tag script} {
    set f [open [file join $::cases fixture_locked.out] r]
    set lines [split [string trimright [read $f] \n] \n]
    close $f
    set lines [apply [list lines $script] $lines]
    set dir [scratch $tag]
    set path [file join $dir lock.out]
    set f [open $path w]
    puts $f [join $lines \n]
    close $f
    try {
        if {[catch {heamix::detect::read $path} msg]} { return $msg }
        return "read: no error"
    } finally {
        file delete -force $dir
    }
}

test detect-6.missing {a missing results file fails naming it} -body {
    set msg [catch {heamix::detect::read [file join $::root build tests nothing lock.out]} e]
    list $msg [error_names $e {{no results file} nothing}]
} -result {1 ok}

# {tag script words}: each script edits the list 'lines' of the locked fixture.
foreach {tag script words} {
    header       {lset lines 0 "heamix lock results 2"; set lines}                {{line 1}}
    no_source    {lreplace $lines 1 1}                                            {{line 2} generated}
    garbled_key  {lset lines 8 "pp = 1.2.3"; set lines}                           {{line 9} pp}
    garbled_edge {lset lines 20 "edge = 5.9e-08x"; set lines}                     {{line 21} edge}
    extra_line   {linsert $lines 15 "warning: something"}                         {{line 16}}
    few_edges    {lreplace $lines 11 12}                                          {edge}
    truncated    {lset lines 6 "tlast = 1.000000000000e-07"; set lines}           {truncated 1e-7 1.3e-7}
    no_fourier   {concat [lrange $lines 0 [expr {[lsearch $lines Fourier*] - 1}]] end} {fourier}
    short_table  {set i [lsearch $lines { 156 *}]; lreplace $lines $i $i}         {harmonic 156}
    garbled_row  {set i [lsearch $lines { 52 *}]; lset lines $i " 52 1e9 0.5x 0 1 0"; set lines} {{harmonic 52}}
    edges_half   {lset lines 11 "edges = 7.750000000000e+01"; set lines}          {edges '77.5'}
    no_end       {lrange $lines 0 end-1}                                          {end}
    after_end    {concat $lines [list "edge = 1e-9"]}                             {end}
} {
    test detect-6.$tag "results file edited ($tag) fails naming [join $words {, }]" -body {
        error_names [read_edited $tag $script] $words
    } -result ok
}

# Truncation: the data must reach the window's end within 1e-9 of it.
foreach {tag short want} {in 0.5e-9 {read: no error} out 2e-9 truncated} {
    test detect-6.tlast_$tag "data ending $short short of the window's end: $want" -body {
        set msg [read_edited tlast_$tag [list lset lines 6 \
            [format "tlast = %.12e" [expr {1.3e-7 * (1 - $short)}]]]\n[list set lines]]
        string match *$want* $msg
    } -result 1
}

# A table whose fundamental is not fo/kp, or with too few harmonics, is refused.
test detect-6.fundamental {a fourier table at the wrong fundamental fails} -body {
    set r [synth]
    dict set r fourier [lreplace [dict get $r fourier] 1 1 {1 2.6e8 0}]
    list [catch {heamix::detect::fourier $r} e] [error_names $e {fundamental}]
} -result {1 ok}
# The fundamental must be fo/kp within 1e-8 (ngspice prints it to 12 digits).
foreach {tag rel want} {in 0.9e-8 0 out 1.1e-8 1} {
    test detect-6.fundamental_$tag "fundamental off by $rel: error $want" -body {
        set r [synth]
        dict set r fourier [lreplace [dict get $r fourier] 1 1 [list 1 [expr {2.5e8 * (1 + $rel)}] 0]]
        catch {heamix::detect::fourier $r}
    } -result $want
}
test detect-6.nfreqs {a fourier table of 3 kp rows fails: nfreqs must exceed 3 kp} -body {
    list [catch {heamix::detect::fourier [synth nh 12]} e] [error_names $e {12 {3 x 4}}]
} -result {1 ok}

cleanupTests
