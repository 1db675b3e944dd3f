# ==============================================================================
# redesign_probe.tcl  Locked spans of circuit variants on the schematic netlist
# ==============================================================================
# tclsh studies/redesign_probe.tcl VARIANT CORNER DIR ?JOBS?
# The redesign's attempts (the redesign record, doc/redesign.md). A variant is a
# netlist edit of a base netlist, with 24 fF on each ring node for the wiring that the
# schematic lacks: base 'old' is the first cell's netlist (cells/heamix_ilfd4.spice of
# commit 6634274, read with git), base 'new' the netlist written from
# designs/ilfd4_sky130.dict. The 'old' variants drive their inputs on the first cell's
# input level, 1.7 V, the 'new' ones on the dict's. VTUNE is the variant's own number, or 'trim': free-running
# runs from 0.10 to 0.85 V in 0.05 V steps, and the VTUNE where f0 crosses 1 GHz,
# interpolated. Then, with the lock bench's points and detectors (no bias settling),
# a grid of drives on IN4 around 4 f0 and on IN2 around 2 f0 (idd is the free-running
# run's, at no drive); the span printed is the
# last locked grid point on each side of the drive at R f0, going outward. It is a
# coarse screen: the band of a design is the lock bench's, not this.

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require heamix

namespace eval probe {
    # name {base B ibias A vtune V edits {...}}; edits: ideal V (the divide-by-4 gates
    # from an ideal source at V, through their pseudo-resistors), offset V (the
    # divide-by-4 gates and the reference's divide-by-4 device from an ideal source V
    # below the tails' bias: a replica with an offset), caps F (ideal couplings of F
    # farad), m ROLE N (copies of a role's device), m_ref ROLE N (of a reference device).
    variable variants {
        old_250       {base old ibias 250e-6 vtune 0.36 edits {}}
        old_ideal090  {base old ibias 250e-6 vtune 0.36 edits {ideal 0.9}}
        old_offset080 {base old ibias 250e-6 vtune 0.36 edits {offset 0.08}}
        old_offset080_caps100 {base old ibias 250e-6 vtune 0.36 edits {offset 0.08 caps 100e-15}}
        old_offset080_200 {base old ibias 200e-6 vtune 0.36 edits {offset 0.08}}
        old_offset120_200 {base old ibias 200e-6 vtune 0.36 edits {offset 0.12}}
        old_offset080_200_pair16 {base old ibias 200e-6 vtune 0.36 edits {offset 0.08 m M 8}}
        old_offset080_200_tail32 {base old ibias 200e-6 vtune 0.36 edits {offset 0.08 m T 16 m_ref TR 8}}
        old_200       {base old ibias 200e-6 vtune 0.36 edits {}}
        old_175       {base old ibias 175e-6 vtune 0.36 edits {}}
        mim_250_lc33  {base new ibias 250e-6 vtune trim edits {m L 3 m C 3}}
        mim_175_lc33  {base new ibias 175e-6 vtune trim edits {m L 3 m C 3}}
        mim_175       {base new ibias 175e-6 vtune trim edits {}}
        mim_150       {base new ibias 150e-6 vtune trim edits {}}
    }
    variable wiring 24e-15
    variable spans {4 {-0.15 -0.12 -0.09 -0.06 -0.03 0.03 0.06 0.09 0.12 0.15 0.20 0.25 0.30}
                    2 {-0.30 -0.24 -0.18 -0.12 -0.06 0.06 0.12 0.18 0.24 0.30 0.36 0.42}}
}

# The base netlist's text.
proc probe::base {which d} {
    if {$which eq "new"} { return [heamix::netlist::spice $d] }
    if {[catch {exec git -C $::root show 6634274:cells/heamix_ilfd4.spice} text]} {
        heamix::fail "base 'old': git could not read the first cell's netlist: $text"
    }
    return $text\n
}

# One netlist line edited by the variant's edits.
proc probe::edit_line {line edits} {
    set w [lindex $line 0]
    set ports [lrange $line 1 4]
    set role [regsub {^X} $w ""]
    foreach {k v} $edits {
        switch -- $k {
            ideal { if {[regexp {^XR4[PN]$} $w]} { set line [lreplace $line 3 3 VG4] } }
            offset {
                if {[regexp {^XR4[PN]$} $w]} { set line [lreplace $line 3 3 B] }
                if {$w eq "XI4R"} { set line [lreplace $line 2 2 B] }
            }
            caps {
                if {[regexp {^X(CT_[0-3]|C4[PN])$} $w]} {
                    set line [format "C%s %s %s %g" $role [lindex $line 1] [lindex $line 2] $v]
                }
            }
            m - m_ref { }
            default { heamix::fail "variant edit '$k' is not ideal, offset, caps, m or m_ref" }
        }
    }
    foreach {k r n} [concat {*}[lmap {k v} $edits { if {$k in {m m_ref}} { list $k {*}$v } else continue }]] {
        set pat [expr {$k eq "m" ? "^X${r}\[0-9\]*_\[0-3\]\$|^X${r}\[PN\]\$" : "^X${r}\$"}]
        if {[regexp $pat $w]} { set line [lreplace $line end end m=$n] }
    }
    return $line
}

# The variant's netlist: edited lines, the ideal sources of its probes, the wiring.
proc probe::netlist {v d} {
    variable wiring
    set edits [dict get $v edits]
    # m and m_ref take two words: regroup them so edit_line reads {m {ROLE N}}.
    set ed {}
    for {set i 0} {$i < [llength $edits]} {incr i} {
        set k [lindex $edits $i]
        if {$k in {m m_ref}} {
            lappend ed $k [lrange $edits [expr {$i + 1}] [expr {$i + 2}]]
            incr i 2
        } else {
            lappend ed $k [lindex $edits [incr i]]
        }
    }
    set out {}
    foreach line [split [string trimright [base [dict get $v base] $d]] \n] {
        if {[string match X* $line]} { set line [edit_line $line $ed] }
        if {[string match .ends* $line]} {
            if {[dict exists $ed ideal]} { lappend out "VG4 VG4 0 [dict get $ed ideal]" }
            if {[dict exists $ed offset]} { lappend out "VOFF IBIAS B [dict get $ed offset]" }
            foreach i {0 1 2 3} {
                foreach s {P N} { lappend out [format "CW%d%s OUT%d%s 0 %g" $i $s $i $s $wiring] }
            }
        }
        lappend out $line
    }
    return [join $out \n]\n
}

# Free-running f0 over a VTUNE grid; the VTUNE where f0 crosses 1 GHz.
proc probe::trim {d corner netlist dir jobs} {
    set ctx [ctx $d $corner 4 $netlist $dir/trim $jobs 0.5]
    set vs {}
    for {set k 2} {$k <= 17} {incr k} { lappend vs [format %.2f [expr {0.05 * $k}]] }
    set fs [lmap p [heamix::bench::runs $ctx [lmap v $vs {heamix::bench::freerun_point $ctx $v}]] {
        dict get $p fout
    }]
    puts "f0 over VTUNE: [lmap v $vs f $fs {format %s:%.3f $v [expr {$f / 1e9}]}]"
    crossing $vs $fs 1e9
}

# The first VTUNE where f falls through target, interpolated; fails when it never does.
proc probe::crossing {vs fs target} {
    foreach v0 [lrange $vs 0 end-1] v1 [lrange $vs 1 end] f0 [lrange $fs 0 end-1] f1 [lrange $fs 1 end] {
        if {$f0 >= $target && $f1 < $target} {
            return [format %.4f [expr {$v0 + ($v1 - $v0) * ($f0 - $target) / ($f0 - $f1)}]]
        }
    }
    heamix::fail "f0 does not cross [format %.4g $target] Hz over VTUNE [lindex $vs 0] to [lindex $vs end] V"
}

proc probe::ctx {d corner ratio netlist dir jobs vtune} {
    dict set d bias trim $corner $vtune
    set ctx [heamix::bench::context $d $corner [dict get [heamix::kit sky130] vdd] $ratio 0.3]
    dict set ctx jobs $jobs
    dict set ctx tclsh 1
    set ctx [heamix::bench::attach $ctx sky130 [file dirname $dir] $netlist]
    dict set ctx dir $dir
    heamix::bench::reset_tally
    return $ctx
}

# The last locked grid point on each side of 0, outward: {lo hi}; 0 where the first
# point beside the centre does not lock. verdicts: {offset locked ...}.
proc probe::span {verdicts} {
    set lo 0
    set hi 0
    foreach side {-1 1} {
        set pts [lsort -real -index 0 [lmap {k v} $verdicts {
            if {$k * $side > 0} { list [expr {abs($k)}] $k $v } else continue
        }]]
        foreach p $pts {
            lassign $p - k v
            if {!$v} break
            if {$side < 0} { set lo $k } else { set hi $k }
        }
    }
    list $lo $hi
}

proc probe::main {argv} {
    variable variants
    variable spans
    lassign $argv name corner dir jobs
    if {$name eq "" || $corner eq "" || $dir eq ""} {
        heamix::fail "usage: tclsh studies/redesign_probe.tcl VARIANT CORNER DIR ?JOBS? (variants: [join [dict keys $variants] {, }])"
    }
    if {![dict exists $variants $name]} {
        heamix::fail "unknown variant '$name' (variants: [join [dict keys $variants] {, }])"
    }
    if {$jobs eq ""} { set jobs 6 }
    set v [dict get $variants $name]
    set d [heamix::read [file join $::root designs ilfd4_sky130.dict]]
    heamix::bench::check_corners [list $corner] [heamix::kit sky130]
    dict set d bias ibias [dict get $v ibias]
    # The first cell's MOS couplings work only with the pin well above their bias node:
    # its variants drive at its own input level, 1.7 V (the design review, case SR2).
    if {[dict get $v base] eq "old"} { dict set d bias input {dc 1.7 idle 1.8} }
    set dir [file normalize [file join $dir $name $corner]]
    file mkdir $dir
    set netlist [file join $dir $name.spice]
    heamix::write_file $netlist [netlist $v $d]
    set vtune [dict get $v vtune]
    if {$vtune eq "trim"} { set vtune [trim $d $corner $netlist $dir $jobs] }
    foreach ratio {4 2} {
        set ctx [ctx $d $corner $ratio $netlist $dir/div$ratio $jobs $vtune]
        set pf [lindex [heamix::bench::runs $ctx [list [heamix::bench::freerun_point $ctx $vtune]]] 0]
        set f0 [dict get $pf fout]
        set ks [dict get $spans $ratio]
        set pts [lmap k $ks { heamix::bench::point k$k [expr {$ratio * $f0 * (1 + $k)}] $ratio }]
        set verdicts {}
        foreach k $ks p [heamix::bench::runs $ctx $pts] { lappend verdicts $k [dict get $p locked] }
        lassign [span $verdicts] lo hi
        puts [format "%s %s VTUNE %.4f V divide-by-%d: f0 %.4f GHz, idd %.3f mA, locked %+.0f to %+.0f %% (grid %s)" \
            $name $corner $vtune $ratio [expr {$f0 / 1e9}] [expr {[dict get $pf idd] * 1e3}] \
            [expr {100 * $lo}] [expr {100 * $hi}] [join [lmap {k x} $verdicts {format %s:%s $k [expr {$x ? "L" : "-"}]}]]]
        flush stdout
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {probe::main $argv} e]} {
        puts stderr $e
        exit 1
    }
}
