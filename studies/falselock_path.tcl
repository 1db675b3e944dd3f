# ==============================================================================
# falselock_path.tcl  What carries a false lock at ratio 3 or 5: probe copies
# ==============================================================================
# tclsh studies/falselock_path.tcl VARIANT CORNER RATIO VINJ DIR ?JOBS? ?EXTRACTED?
# tclsh studies/falselock_path.tcl caps EXTRACTED ?COUNT?
# The second form runs nothing: it lists the COUNT (default 12) capacitors of EXTRACTED on
# a ring node or a buffer's output that exceed their image under R2 (below) the most,
# each with its image's value, and the root of the sum of squares of every capacitor's
# difference from its image over the orbits of R2 (path::asymmetry).
# A probe copy of the divider's schematic netlist (written from
# designs/ilfd4_sky130.dict) carries the extraction's wiring as stand-in capacitors:
#   ext   every capacitor of EXTRACTED (default build/extracted/heamix_ilfd4.spice)
#   sym4  the same capacitors averaged over the cell's own symmetry: the ring's
#         stages taken two on (stage 0 to 2, 2 to 0 with P and N exchanged, and 1 and 3
#         alike), which maps the schematic onto itself and the ring onto itself a
#         quarter period later
#   sym8  averaged over the ring taken one stage on as well (X02 to X13, G4P to G4N),
#         with the idle IN2 pins counted as VDD (both sit at 1.8 V) and 10 fF on the
#         dummy buffers' outputs as on the real outputs, so that every stage sees the
#         same load
#   pn    averaged over P and N exchanged only (stage 0 and 2 keep their own wiring)
#   sym4_ring  as sym4 for the capacitors on a ring node or a buffer's output only,
#         the others as extracted
#   sym4_tail  as sym4 for the capacitors on a tail, its gate or X02 and X13 only
#   cut_drive  as ext, but each capacitor between a net that carries the drive (G4P,
#         G4N, IN4P, IN4N, X02, X13) and a ring node or a buffer's output goes to VSS
#         at both ends: the same loads, no coupling of the drive into the ring
#   sym4_ring_drive  as sym4_ring, but the capacitors between a net that carries the
#         drive and a ring node or a buffer's output stay as extracted
#   sym4_ring_gnd, sym4_ring_ring, sym4_ring_tail  as sym4 for one class of the
#         capacitors on a ring node or a buffer's output only: those to a supply, VTUNE
#         or IBIAS (gnd); those to another ring node or buffer output (ring); those to a
#         tail, its gate, X02, X13, G4P or G4N (tail)
# and zero-volt sources that read the divide-by-4 device's and each tail's current
# into X02 and X13. VTUNE is trimmed for f0 = fo by the bench's own secant steps
# from the stored trim.
# Then with the lock bench's points and detectors, every run from the bias settled
# at fin: the bench's chase for the drive D where the output under drive meets
# drive/RATIO; settled runs at D (1 + k s), k = -3 .. 3, s = 2.5e-4 (VINJ / 0.3 V),
# extended outward while the runs that follow reach the last one, and each edge
# of the run of following drives halved twice; a run follows where its output lies
# within the bench's follow_tol of drive/RATIO. Settled runs settle the bench's
# judged count times 0.3 V / VINJ (at least once), since a weaker drive pulls in
# more slowly. Last, one settled run at the interval's middle (or at D) whose
# currents' spectra at the output frequency's harmonics are printed.

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require heamix

namespace eval path {
    variable variants {ext sym4 sym8 pn sym4_ring sym4_tail cut_drive sym4_ring_drive sym4_ring_gnd
        sym4_ring_ring sym4_ring_tail}
    variable drive_nodes {G4P G4N IN4P IN4N X02 X13}
    variable ring_nodes {OUT0P OUT0N OUT1P OUT1N OUT2P OUT2N OUT3P OUT3N OUTP OUTN OUTQP OUTQN D1P D1N D3P D3N}
    variable tail_nodes {S0 S1 S2 S3 GT0 GT1 GT2 GT3 X02 X13 G4P G4N}
    variable base_step 2.5e-4
    variable probes {VPI4P VPI4N VPT0 VPT1 VPT2 VPT3}
    variable harmonics 6
}

# The cell's symmetries as node maps: R2 takes the ring two stages on, R1 one.
proc path::map {which} {
    set ring {OUT0P OUT1N OUT2P OUT3N OUT0N OUT1P OUT2N OUT3P}
    set buf {OUT0P OUTP OUT0N OUTN OUT2P OUTQP OUT2N OUTQN OUT1P D1P OUT1N D1N OUT3P D3P OUT3N D3N}
    set n [expr {$which eq "R1" ? 1 : 2}]
    set m {}
    foreach a $ring i {0 1 2 3 4 5 6 7} {
        set b [lindex $ring [expr {($i + $n) % 8}]]
        dict set m $a $b
        dict set m [dict get $buf $a] [dict get $buf $b]
    }
    foreach k {0 1 2 3} {
        set j [expr {($k + $n) % 4}]
        dict set m S$k S$j
        dict set m GT$k GT$j
    }
    if {$n == 1} {
        dict set m X02 X13; dict set m X13 X02
        dict set m G4P G4N; dict set m G4N G4P
        dict set m IN4P IN4N; dict set m IN4N IN4P
    } else {
        dict set m IN2P IN2N; dict set m IN2N IN2P
    }
    return $m
}

proc path::image {m node} { expr {[dict exists $m $node] ? [dict get $m $node] : $node} }

# The extraction's capacitors: {a b farad ...}, nodes upper case.
proc path::caps {extracted} {
    set out [heamix::layout::capacitors $extracted falselock_path]
    if {![llength $out]} { heamix::fail "falselock_path: '$extracted' holds no capacitor" }
    return $out
}

# The capacitors averaged over a group's images: each image carries 1/n of the value.
proc path::average {caps maps} {
    set n [llength $maps]
    set sum {}
    foreach {a b v} $caps {
        foreach m $maps {
            set key [lsort [list [image $m $a] [image $m $b]]]
            dict set sum $key [expr {([dict exists $sum $key] ? [dict get $sum $key] : 0.0) + $v / $n}]
        }
    }
    set out {}
    dict for {key v} $sum { lappend out {*}$key $v }
    return $out
}

# The composed map: first a, then b.
proc path::compose {a b} {
    set m {}
    foreach n [lsort -unique [concat [dict keys $a] [dict keys $b] [dict values $a]]] {
        dict set m $n [image $b [image $a $n]]
    }
    return $m
}

proc path::group {variant} {
    set id {}
    set r2 [map R2]
    if {$variant eq "pn"} { return [list $id [compose $r2 $r2]] }
    set z4 [list $id $r2 [compose $r2 $r2] [compose $r2 [compose $r2 $r2]]]
    if {$variant ne "sym8"} { return $z4 }
    set r1 [map R1]
    concat $z4 [lmap m $z4 { compose $r1 $m }]
}

# The probe copy's netlist text.
proc path::netlist {variant d extracted} {
    variable variants
    if {$variant ni $variants} { heamix::fail "falselock_path: unknown variant '$variant' (variants: [join $variants {, }])" }
    set caps [caps $extracted]
    if {$variant eq "sym8"} {
        set caps [concat {*}[lmap {a b v} $caps {
            list [expr {$a in {IN2P IN2N} ? "VDD" : $a}] [expr {$b in {IN2P IN2N} ? "VDD" : $b}] $v }]]
    }
    variable ring_nodes
    variable drive_nodes
    if {$variant eq "cut_drive"} {
        set caps [concat {*}[lmap {a b v} $caps {
            if {($a in $drive_nodes && $b in $ring_nodes) || ($b in $drive_nodes && $a in $ring_nodes)} {
                list $a VSS $v $b VSS $v
            } else { list $a $b $v }
        }]]
    } elseif {[regexp {^sym4_ring_(gnd|ring|tail)$} $variant -> class]} {
        variable tail_nodes
        set keep {}
        set some {}
        foreach {a b v} $caps {
            set r [expr {$a in $ring_nodes ? $b : ($b in $ring_nodes ? $a : "")}]
            set other [expr {$a in $ring_nodes && $b in $ring_nodes ? "ring"
                : ($r in $tail_nodes ? "tail" : ($r in {VSS VDD VTUNE IBIAS} ? "gnd" : ""))}]
            if {$r ne "" && $other eq $class} { lappend some $a $b $v } else { lappend keep $a $b $v }
        }
        set caps [concat $keep [average $some [group sym4]]]
    } elseif {$variant in {sym4_ring sym4_tail sym4_ring_drive}} {
        # Only the capacitors on the named nodes are averaged; the others stay.
        variable tail_nodes
        set on [expr {$variant eq "sym4_tail" ? $tail_nodes : $ring_nodes}]
        set keep {}
        set some {}
        foreach {a b v} $caps {
            set drive [expr {($a in $drive_nodes && $b in $ring_nodes) || ($b in $drive_nodes && $a in $ring_nodes)}]
            if {($a in $on || $b in $on) && !($variant eq "sym4_ring_drive" && $drive)} {
                lappend some $a $b $v
            } else {
                lappend keep $a $b $v
            }
        }
        set caps [concat $keep [average $some [group $variant]]]
    } elseif {$variant ne "ext"} {
        set caps [average $caps [group $variant]]
    }
    set out {}
    foreach line [split [string trimright [heamix::netlist::spice $d]] \n] {
        set w [lindex $line 0]
        if {[regexp {^XT_([0-3])$} $w -> k]} {
            set node [lindex $line 3]
            set line [lreplace $line 3 3 XT$k]
            lappend out "VPT$k XT$k $node 0"
        } elseif {[regexp {^XI4([PN])$} $w -> s]} {
            set node [lindex $line 1]
            set line [lreplace $line 1 1 XI4${s}D]
            lappend out "VPI4$s $node XI4${s}D 0"
        }
        if {[string match .ends* $line]} {
            set i 0
            foreach {a b v} $caps {
                if {$a eq $b} continue
                lappend out [format "CW%d %s %s %.6g" [incr i] $a $b $v]
            }
            if {$variant eq "sym8"} {
                foreach n {D1P D1N D3P D3N} { lappend out "CLD$n $n VSS $::heamix::bench::cload" }
            }
        }
        lappend out $line
    }
    return "* Probe copy '$variant' of heamix_ilfd4, written by studies/falselock_path.tcl.\n[join $out \n]\n"
}

# A point's settled run at a drive; returns {drive fout follows}.
proc path::settled {ctx ratio drives settle tag} {
    set pts [lmap dd $drives { heamix::bench::point [format "%s%.6f" $tag [expr {$dd / 1e9}]] $dd $ratio \
        ic [dict get $ctx ic] settle $settle window $::heamix::falselock::judged_window }]
    set out {}
    foreach pt $pts p [heamix::bench::runs $ctx $pts] {
        set dd [dict get $pt fin]
        set f [dict get $p fit]
        set x [heamix::falselock::follows $dd $f $ratio]
        puts [format "settled %s: drive %.6f GHz, output %.6f GHz, %s, %s, run %s" [dict get $ctx corner] \
            [expr {$dd / 1e9}] [expr {$f / 1e9}] \
            [expr {$f > 0 ? [format "%+.0f ppm from drive/%d" [expr {1e6 * [heamix::falselock::miss $dd $f $ratio]}] $ratio] : "dead"}] \
            [expr {$x ? "follows" : "does not follow"}] [dict get $p folder]]
        flush stdout
        lappend out [list $dd $f $x]
    }
    return $out
}

# The run of following drives that holds the best-following one: {lo hi} indices of
# the sorted runs, or "" when none follows.
proc path::interval {runs ratio} {
    set runs [lsort -real -index 0 $runs]
    set best ""
    set i 0
    foreach r $runs {
        lassign $r dd f x
        if {$x && ($best eq "" || abs([heamix::falselock::miss $dd $f $ratio]) < $bm)} {
            set best $i
            set bm [expr {abs([heamix::falselock::miss $dd $f $ratio])}]
        }
        incr i
    }
    if {$best eq ""} { return "" }
    set a $best
    while {$a > 0 && [lindex $runs [expr {$a - 1}] 2]} { incr a -1 }
    set b $best
    while {$b < [llength $runs] - 1 && [lindex $runs [expr {$b + 1}] 2]} { incr b }
    list $a $b
}

# Settled runs around D until the lock interval is bracketed, then its edges halved.
proc path::search {ctx ratio d s settle} {
    set runs [settled $ctx $ratio [lmap k {-3 -2 -1 0 1 2 3} { expr {$d * (1 + $k * $s)} }] $settle s]
    set iv [interval $runs $ratio]
    if {$iv eq ""} {
        # No run followed: finer around the one closest to drive/R.
        set c [lindex [lsort -real -index 0 [lmap r $runs { lassign $r dd f
            list [expr {$f > 0 ? abs([heamix::falselock::miss $dd $f $ratio]) : 1}] $dd }]] 0 1]
        lappend runs {*}[settled $ctx $ratio [lmap k {-0.75 -0.5 -0.25 0.25 0.5 0.75} { expr {$c * (1 + $k * $s)} }] $settle f]
        set iv [interval $runs $ratio]
        if {$iv eq ""} { return [list runs $runs lo "" hi ""] }
    }
    for {set ext 0} {$ext < 4} {incr ext} {
        set sorted [lsort -real -index 0 $runs]
        lassign $iv a b
        set more {}
        if {$a == 0} { foreach k {1 2 3} { lappend more [expr {[lindex $sorted 0 0] * (1 - $k * $s)}] } }
        if {$b == [llength $sorted] - 1} { foreach k {1 2 3} { lappend more [expr {[lindex $sorted end 0] * (1 + $k * $s)}] } }
        if {![llength $more]} break
        lappend runs {*}[settled $ctx $ratio $more $settle e]
        set iv [interval $runs $ratio]
    }
    for {set h 0} {$h < 2} {incr h} {
        set sorted [lsort -real -index 0 $runs]
        lassign $iv a b
        set mids {}
        if {$a > 0} { lappend mids [expr {([lindex $sorted $a 0] + [lindex $sorted [expr {$a - 1}] 0]) / 2}] }
        if {$b < [llength $sorted] - 1} { lappend mids [expr {([lindex $sorted $b 0] + [lindex $sorted [expr {$b + 1}] 0]) / 2}] }
        if {![llength $mids]} break
        lappend runs {*}[settled $ctx $ratio $mids $settle h]
        set iv [interval $runs $ratio]
    }
    set sorted [lsort -real -index 0 $runs]
    lassign $iv a b
    set lo_out [expr {$a > 0 ? [lindex $sorted [expr {$a - 1}] 0] : ""}]
    set hi_out [expr {$b < [llength $sorted] - 1 ? [lindex $sorted [expr {$b + 1}] 0] : ""}]
    list runs $runs lo [lindex $sorted $a 0] hi [lindex $sorted $b 0] lo_out $lo_out hi_out $hi_out
}

# One settled run with the probes' spectra at the output's harmonics.
proc path::spectrum {ctx ratio dd settle} {
    variable probes
    variable harmonics
    set pt [heamix::bench::point [format "spectrum%.6f" [expr {$dd / 1e9}]] $dd $ratio \
        ic [dict get $ctx ic] settle $settle window $::heamix::falselock::judged_window]
    heamix::bench::reset_tally
    set f [file join [dict get $ctx dir] [format "spectrum_x%d" $ratio]]
    heamix::bench::prepare $f $ctx $pt
    set fo [expr {$dd / $ratio}]
    set lines "set nfreqs = [expr {$harmonics + 1}]\nset fourgridsize = 400\n"
    foreach v $probes { append lines "fourier [format %.12e $fo] v.x1.[string tolower $v]#branch > spectrum_[string tolower $v].out\n" }
    foreach n {x02 x13 s0 s2} { append lines "fourier [format %.12e $fo] v(x1.$n) > spectrum_$n.out\n" }
    set deck [file join $f deck.sp]
    set fh [open $deck r]; set text [read $fh]; close $fh
    heamix::write_file $deck [string map [list "rusage time tranpoints" "${lines}rusage time tranpoints"] $text]
    heamix::spice::run [list $f] 1
    set p [heamix::bench::point_result $f]
    puts [format "spectrum %s ratio %d: drive %.6f GHz, output %.6f GHz, run %s" [dict get $ctx corner] $ratio \
        [expr {$dd / 1e9}] [expr {[dict get $p fit] / 1e9}] $f]
    puts [format "  %-6s %s" node [join [lmap k [lrange {0 1 2 3 4 5 6 7 8} 0 $harmonics] { format "%10s" "${k} fo" }]]]
    foreach v [concat $probes {x02 x13 s0 s2}] {
        set n [string tolower $v]
        set mags [fourier [file join $f spectrum_$n.out] [expr {[string match VP* $v] ? "v.x1.$n#branch" : "v(x1.$n)"}]]
        set unit [expr {[string match VP* $v] ? "uA" : "mV"}]
        puts [format "  %-6s %s  (%s, magnitude)" $v [join [lmap m $mags { format "%10.3f" [expr {1e6 * $m * ($unit eq "mV" ? 1e-3 : 1)}] }]] $unit]
    }
}

# Magnitudes of harmonics 0 .. n from the ngspice fourier table of one vector, read by
# the lock detectors' own parser.
proc path::fourier {file vector} {
    if {![file readable $file]} { heamix::fail "falselock_path: no fourier table '$file'" }
    set fh [open $file r]; set lines [split [read $fh] \n]; close $fh
    set r {fourier {}}
    heamix::detect::read_fourier $file $lines 0 r $vector
    lmap row [dict get $r fourier] { lindex $row 2 }
}

# The R2 differences of the capacitors on a ring node or a buffer's output, over every
# orbit of R2 that holds one of them (an absent capacitor counts 0): prints the count
# largest where a capacitor exceeds its image, and returns the root of the sum of
# squares of every capacitor's difference from its image (F).
proc path::asymmetry {extracted count} {
    variable ring_nodes
    set r2 [map R2]
    set sum {}
    foreach {a b v} [caps $extracted] {
        set key [lsort [list $a $b]]
        dict set sum $key [expr {([dict exists $sum $key] ? [dict get $sum $key] : 0.0) + $v}]
    }
    set keys {}
    foreach key [dict keys $sum] {
        lassign $key a b
        if {$a ni $ring_nodes && $b ni $ring_nodes} continue
        for {set i 0} {$i < 4} {incr i} {
            dict set keys $key 1
            set key [lsort [list [image $r2 [lindex $key 0]] [image $r2 [lindex $key 1]]]]
        }
    }
    set rows {}
    set sq 0.0
    foreach key [dict keys $keys] {
        set img [lsort [list [image $r2 [lindex $key 0]] [image $r2 [lindex $key 1]]]]
        set v [expr {[dict exists $sum $key] ? [dict get $sum $key] : 0.0}]
        set w [expr {[dict exists $sum $img] ? [dict get $sum $img] : 0.0}]
        set sq [expr {$sq + ($v - $w) ** 2}]
        if {$v > $w} { lappend rows [list [expr {$v - $w}] {*}$key $v {*}$img $w] }
    }
    puts "capacitor (fF)            its image under R2 (fF)     difference"
    foreach r [lrange [lsort -real -decreasing -index 0 $rows] 0 [expr {$count - 1}]] {
        lassign $r diff a b v c e w
        puts [format "%-7s %-7s %6.2f     %-7s %-7s %6.2f     %5.2f" $a $b [expr {1e15 * $v}] $c $e [expr {1e15 * $w}] [expr {1e15 * $diff}]]
    }
    set rms [expr {sqrt($sq)}]
    puts [format "root of the sum of squares of the differences: %.2f fF" [expr {1e15 * $rms}]]
    return $rms
}

proc path::main {argv} {
    variable base_step
    if {[lindex $argv 0] eq "caps"} {
        lassign $argv - extracted count
        if {$extracted eq ""} { heamix::fail "usage: tclsh studies/falselock_path.tcl caps EXTRACTED ?COUNT?" }
        if {$count eq ""} { set count 12 }
        if {![string is integer -strict $count] || $count < 1} { heamix::fail "falselock_path: count '$count' is not a whole number above 0" }
        asymmetry $extracted $count
        return
    }
    lassign $argv variant corner ratio vinj dir jobs extracted
    if {$dir eq "" || $ratio ni $::heamix::falselock::ratios} {
        heamix::fail "usage: tclsh studies/falselock_path.tcl VARIANT CORNER RATIO(3|5) VINJ DIR ?JOBS? ?EXTRACTED?"
    }
    set vinj [heamix::value $vinj vinj V]
    if {$vinj <= 0 || $vinj > 0.6} { heamix::fail "falselock_path: vinj '$vinj' is not above 0 and at most 0.6 V" }
    if {$extracted eq ""} { set extracted [file join $::root build extracted heamix_ilfd4.spice] }
    set d [heamix::read [file join $::root designs ilfd4_sky130.dict]]
    set facts [heamix::kit sky130]
    heamix::bench::check_corners [list $corner] $facts
    set jobs [heamix::spice::jobs $jobs]
    heamix::spice::need
    # The probe copy is made, and the variant and the extraction read, before any folder.
    set text [netlist $variant $d $extracted]
    set dir [file normalize [file join $dir ${variant}_${corner}_x${ratio}_[format %.0fmV [expr {1e3 * $vinj}]]]]
    file mkdir $dir
    set net [file join $dir probe.spice]
    heamix::write_file $net $text
    set ctx [heamix::bench::attach [heamix::bench::context $d $corner [dict get $facts vdd] 4 $vinj] sky130 $dir $net]
    dict set ctx tclsh 1
    dict set ctx jobs $jobs
    dict set ctx dir $dir
    # Secant steps from the stored trim: the tuning curve is steep there (about
    # -4 GHz/V) and bends hard away from it, where steps from mid-range wander.
    set v0 [dict get $ctx trim]
    dict set ctx trim ""
    heamix::bench::reset_tally
    set t [heamix::band::trim [list heamix::bench::f0_at $ctx] [dict get $ctx fo] $v0 [expr {$v0 + 0.01}] \
        [dict get $ctx vtune_lo] [dict get $ctx vtune_hi]]
    dict set ctx trim [dict get $t vtune]
    puts [format "%s %s: VTUNE %.4f V, f0 %.6f GHz (%s)" $variant $corner [dict get $t vtune] \
        [expr {[dict get $t f0] / 1e9}] [dict get $t how]]
    set f0 [dict get $t f0]
    set p [heamix::bench::settle $ctx [expr {4 * [dict get $ctx fo]}]]
    dict set ctx ic [dict get $p bias]
    puts [format "fin run: %s, output %.6f GHz, idd %.4f mA" [heamix::bench::verdict_words $p] \
        [expr {[dict get $p fout] / 1e9}] [expr {1e3 * [dict get $p idd]}]]
    set chases [heamix::bench::chase $ctx [dict create $ratio [heamix::falselock::chase_start $ratio $f0]]]
    set s [dict get $chases $ratio]
    if {[dict get $s drive] eq ""} { heamix::fail "falselock_path: the chase ended: [dict get $s how]" }
    set dd [dict get $s drive]
    puts [format "chased D %.6f GHz (%s)" [expr {$dd / 1e9}] [dict get $s how]]
    set settle [expr {int(ceil([heamix::falselock::settle $ratio] * max(1.0, 0.3 / $vinj)))}]
    set step [expr {$base_step * $vinj / 0.3}]
    set r [search $ctx $ratio $dd $step $settle]
    if {[dict get $r lo] eq "" || [dict get $r lo] == [dict get $r hi]} {
        # A lone following run is the unlocked output passing drive/R by chance: the
        # bench's rule asks a side to follow too.
        set lone [expr {[dict get $r lo] eq "" ? "no run followed" : [format "only the run at %.6f GHz followed, neither neighbour" [expr {[dict get $r lo] / 1e9}]]}]
        puts [format "result %s %s ratio %d vinj %.3f V: no lock: %s (step %.3g, %d settled periods); D %.6f GHz" \
            $variant $corner $ratio $vinj $lone $step $settle [expr {$dd / 1e9}]]
        set mid $dd
    } else {
        set lo [dict get $r lo]
        set hi [dict get $r hi]
        set mid [expr {($lo + $hi) / 2}]
        set outer [expr {[dict get $r lo_out] ne "" && [dict get $r hi_out] ne ""
            ? [format "%.4f %%" [expr {100 * ([dict get $r hi_out] - [dict get $r lo_out]) / $mid}]] : "open"}]
        puts [format "result %s %s ratio %d vinj %.3f V: follows from %.6f to %.6f GHz, width %.4f %% of the drive (at most %s; step %.3g, %d settled periods), output %.6f GHz" \
            $variant $corner $ratio $vinj [expr {$lo / 1e9}] [expr {$hi / 1e9}] [expr {100 * ($hi - $lo) / $mid}] \
            $outer $step $settle [expr {$mid / $ratio / 1e9}]]
    }
    flush stdout
    spectrum $ctx $ratio $mid $settle
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {path::main $argv} e]} {
        puts stderr $e
        exit 1
    }
}
