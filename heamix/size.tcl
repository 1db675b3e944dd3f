# ==============================================================================
# size.tcl  heamix::size: the sizing loop of the divider, from a request to a dict
# ==============================================================================
# The plan, section 4.4. heamix::size -kit K -ratio R -fin F -idd I ?-block ilfd?
# ?-name N? ?-o FILE? checks every word, characterises the kit at its three corners
# (char.tcl, cached), sizes the cell on the model (model.tcl) and writes the dict. It
# runs no transient; the benches measure what it predicts.

namespace eval heamix::size {
    # The specification's limits that the loop sizes against (signoff/ilfd4_sky130.limits.toml:
    # lock_range_div4, lock_range_div2), and the margin over them it sizes for.
    variable spec {lock4 15.0 lock2 40.0}
    variable margin 1.5
    # The share of the requested supply current that the cell may draw at tt: the rest is
    # room for the other corners and for mismatch (the request is the specification's bound).
    variable idd_share 0.4
    # The tail's starting density: its gm/Id at balance, 1/V; the loop lowers the density
    # (more fingers at the same current, a higher gm/Id) while the divide-by-2 band is short,
    # in proportion to the shortfall and at least gmid_step a time, up to gmid_max.
    variable gmid_start 9.0
    variable gmid_step  1.0
    variable gmid_max   20.0
    # The input couplings at least this many times the gate capacitance they drive (a
    # quarter of the drive lost in the divider).
    variable coupling_ratio 3.0
    # The least drain-to-source level of the tail (S - X) at any corner's trim, V: above
    # the tail's saturation level (about 0.12 V on the signed-off cell), so that the
    # reference sets the current.
    variable tail_vds_min 0.15
    # The start-up gain the design keeps at ss_hot at the lowest VTUNE of its range (DR18).
    variable gain_min 1.6
    # VTUNE: the loop puts f0 = fo at vt_mid (the middle of the span where the triode load
    # conducts, 0 V to about 1.2 V on SKY130), and the range holds every corner's trim with
    # vt_margin to spare on each side, widened in vt_margin steps: room for the model's
    # error, inside which the lock bench's trim finds the ring's own.
    variable vt_mid 0.6
    variable vt_margin 0.1
    # Area: each finger (w + 1 um) x (l + 1 um) for its diffusion ends, contacts and spacing,
    # each MIM (w + 2 um) x (l + 2 um) for its spacing, all times the routing factor, the
    # signed-off cell's drawn area over its own estimate so (65.45 um x 76.82 um, 5027.9 um^2,
    # against 1037.8 um^2: 4.8); the cell must fit 100 um x 100 um (the specification's
    # width and height).
    variable area_route 4.8
    variable side_max 100.0
    # The devices the loop keeps at the signed-off cell's sizes: the pseudo-resistors and
    # the buffers. The corners it sizes over and the drive of the specification's lock rows
    # (vinj, V peak differential). The dict's input levels: mid-supply, the idle input at VDD.
    variable fixed {RT {w 0.42 l 5 nf 1 m 1} R4 {w 0.42 l 5 nf 1 m 1} BF {w 1 l 0.15 nf 1 m 1} BS {w 0.42 l 0.15 nf 1 m 1}}
    variable corners {tt ss_hot ff_cold}
    variable vinj 0.3
    # Fingers of one device: up to count_max as nf, beyond that in copies (m) of equal
    # fingers; the tail's search stops at fingers_max, far past what fits the area.
    variable count_max 64
    variable fingers_max 1024
}

# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

proc heamix::size {args} { heamix::size::command {*}$args }

proc heamix::size::command {args} {
    set req [request $args]
    set tables [::heamix::char::tables [dict get $req kit] [set [namespace current]::corners] "" runs]
    puts "heamix::size: $runs ngspice run(s) of characterisation[expr {$runs ? {} : { (all from build/char)}}]"
    flush stdout
    set d [loop $req $tables]
    ::heamix::check $d
    ::heamix::write_file [dict get $req o] [text $d]
    puts "heamix::size: wrote [::heamix::shown_path [dict get $req o]]"
    return $d
}

# Every word of the request, before any run or file: {kit block ratio fin idd name o}.
proc heamix::size::request {words} {
    set opt [::heamix::options $words {-kit "" -block ilfd -ratio "" -fin "" -idd "" -name "" -o ""}]
    set kit [dict get $opt -kit]
    if {$kit eq ""} { ::heamix::fail "size needs -kit (kits: [join [::heamix::kits] {, }])" }
    if {$kit eq "sg13g2"} {
        ::heamix::fail "size -kit sg13g2 is not built yet (signoff/pending, rows unbuilt:heamix_size and unbuilt:ilfd4_sg13g2)"
    }
    set facts [::heamix::kit $kit]
    set block [dict get $opt -block]
    if {$block eq "ringvco"} {
        ::heamix::fail "size -block ringvco is not built yet (signoff/pending, rows unbuilt:heamix_size and unbuilt:ringvco_$kit)"
    }
    if {$block ne "ilfd"} { ::heamix::fail "unknown block '$block' (blocks: ilfd, ringvco)" }
    set ratio [dict get $opt -ratio]
    if {$ratio eq ""} { ::heamix::fail "size needs -ratio (4 or 2)" }
    if {$ratio eq "8"} {
        ::heamix::fail "-ratio 8 is a later release (signoff/pending, row unbuilt:ilfd8_$kit)"
    }
    if {$ratio ni {4 2}} { ::heamix::fail "-ratio '$ratio': size sizes -ratio 4 and -ratio 2" }
    if {[dict get $opt -fin] eq ""} { ::heamix::fail "size needs -fin (the input frequency, Hz)" }
    set fin [::heamix::within [dict get $opt -fin] "-fin" fin]
    if {[dict get $opt -idd] eq ""} { ::heamix::fail "size needs -idd (the supply current it may draw, A)" }
    set idd [idd_word [dict get $opt -idd] $facts]
    set name [dict get $opt -name]
    if {$name eq ""} { set name [default_name $kit $ratio $fin $idd] }
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $name]} {
        ::heamix::fail "-name '$name' is not a word of letters, digits and '_' starting with a letter"
    }
    set o [dict get $opt -o]
    if {$o eq ""} { set o [file join $::heamix::root build designs $name.dict] }
    writable $o
    dict create kit $kit facts $facts block $block ratio $ratio fin $fin idd $idd name $name o $o
}

# -idd within the kit's plausible supply currents (its file's size idd): a forgotten scale
# word (3 for 3m) stops here, by name, before any characterisation runs.
proc heamix::size::idd_word {word facts} {
    set i [::heamix::positive $word "-idd" A]
    lassign [dict get $facts size idd] lo hi
    if {$i < $lo || $i > $hi} {
        ::heamix::fail [format "-idd '%s' is %g A, outside the kit's %g to %g A (%g to %g mA)" $word $i $lo $hi \
            [expr {$lo * 1e3}] [expr {$hi * 1e3}]]
    }
    return $i
}

# ilfd4_sky130_f4G_i3m: the ratio, kit, fin in GHz and idd in mA, a 'p' for a point.
proc heamix::size::default_name {kit ratio fin idd} {
    set f [string map {. p} [format %g [expr {$fin / 1e9}]]]
    set i [string map {. p} [format %g [expr {$idd * 1e3}]]]
    return "ilfd${ratio}_${kit}_f${f}G_i${i}m"
}

# The dict's file must be writable where it will go: an existing file, or a folder that
# exists and takes files, or one that can be made under such a folder.
proc heamix::size::writable {path} {
    if {[file isdirectory $path]} { ::heamix::fail "-o '$path' is a folder, not a file" }
    if {[file exists $path] && ![file writable $path]} { ::heamix::fail "-o '$path' is not writable" }
    # the dict is written through a temporary file beside it, so its folder must take files
    ::heamix::writable_dir [file dirname [file normalize $path]] "-o '$path': the folder"
}

# ------------------------------------------------------------------------------
# The loop
# ------------------------------------------------------------------------------

# Sizes for a tail of n fingers per stage at the design's fixed ratios: the pair at the
# tail's density (n/2 fingers a side), the reference stack TR over I4R a scaled copy of a
# tail over its half of I4 (n/2 fingers each), I4 i4 fingers (2n is the copy's ratio),
# the loads L nl fingers and the cross-coupled pair half of it.
proc heamix::size::sizes {facts n nl i4 ct c4} {
    variable fixed
    set k [dict get $facts size kinds]
    set half [expr {max(1, $n / 2)}]
    set s [dict create]
    foreach {role nf} [list M $half L $nl C [expr {max(1, ($nl + 1) / 2)}] T $n I4 $i4 TR $half I4R $half] {
        set kd [dict get $facts char kinds [dict get $k $role]]
        lassign [split_fingers $nf] f m
        dict set s $role [dict create w [dict get $kd w] l [dict get $kd l] nf $f m $m]
    }
    dict set s RT [dict get $fixed RT]
    dict set s CT [dict create w $ct l $ct nf 1 m 1]
    dict set s R4 [dict get $fixed R4]
    dict set s C4 [dict create w $c4 l $c4 nf 1 m 1]
    foreach role {BF BS} { dict set s $role [dict get $fixed $role] }
    # the dict's order of roles
    set out [dict create]
    foreach role $::heamix::roles { dict set out $role [dict get $s $role] }
    return $out
}

# A finger count as {nf m}: nf up to count_max, beyond that m equal copies of at most
# count_max fingers (the count rounded up to a multiple of m).
proc heamix::size::split_fingers {n} {
    variable count_max
    if {$n <= $count_max} { return [list $n 1] }
    set m [expr {($n + $count_max - 1) / $count_max}]
    list [expr {($n + $m - 1) / $m}] $m
}

# The MIM coupling of a plate side, from the characterised plate by its area.
proc heamix::size::mim_c {t facts side} {
    set p [dict get $facts char mim_plate]
    expr {[dict get $t mim] * $side * $side / ([dict get $p w] * [dict get $p l])}
}

# The reference current that gives a tail of n fingers the density of gm/Id gmid at tt:
# read from the tail's kind on the gate-and-drain table at a drain level of 0.3 V (the
# tail's drain level at balance), the density where gm/Id falls to gmid, times n/2 (the
# reference is half a tail's copy).
proc heamix::size::ibias_for {t facts n gmid} {
    set k [dict get $facts size kinds T]
    set j [tail_density $t $k $gmid]
    expr {$j * max(1, $n / 2)}
}

proc heamix::size::tail_density {t k gmid} {
    set vgs [::heamix::model::solve [list apply {{t k g v} {
        set id [::heamix::model::q $t $k id $v 0.3]
        if {$id <= 0} { return 1.0 }
        expr {[::heamix::model::q $t $k gm $v 0.3] / $id - $g}
    }} $t $k $gmid] 0.3 1.8 -1]
    ::heamix::model::q $t $k id $vgs 0.3
}

# The model's design of a candidate: {sizes ibias d}.
proc heamix::size::candidate {facts n nl i4 ct c4 ibias} {
    set s [sizes $facts $n $nl $i4 $ct $c4]
    list $s $ibias [::heamix::model::design $facts $s $ibias]
}

# The request into a dict: the tail's fingers from the current, the loads from f0, the
# VTUNE range from the trims, the tail's density from the divide-by-2 band, C4 from the
# divide-by-4 band; then the checks, each a one-line stop naming its bound.
proc heamix::size::loop {req tables} {
    variable gmid_start
    variable gmid_step
    variable gmid_max
    variable spec
    variable margin
    set facts [dict get $req facts]
    set fo [expr {[dict get $req fin] / [dict get $req ratio]}]
    set want2 [expr {$margin * [dict get $spec lock2]}]
    set want4 [expr {$margin * [dict get $spec lock4]}]
    set ct [dict get $facts char mim_plate w]
    set c4 $ct
    set gmid $gmid_start
    while 1 {
        set n [tail_fingers $req $tables $gmid $ct $c4]
        set nl [load_fingers $req $tables $n $gmid $ct $c4 $fo]
        set i4 [expr {2 * $n}]
        set ib [ibias_for [dict get $tables tt] $facts $n $gmid]
        set ev [evaluate $req $tables $n $nl $i4 $ct $c4 $ib $fo]
        # the couplings at coupling_ratio times the gates they drive
        lassign [couplings $req $tables $ev] ct c4
        if {$ct != [dict get $ev ct] || $c4 != [dict get $ev c4]} {
            set ev [evaluate $req $tables $n $nl $i4 $ct $c4 $ib $fo]
        }
        set worst2 [worst $ev lock2]
        if {[lindex $worst2 1] >= $want2 || $gmid >= $gmid_max - 1e-9} break
        # the band follows the tail's gm/Id: the next step in proportion, at least gmid_step
        set next [expr {min($gmid_max, max($gmid + $gmid_step, $gmid * $want2 / max([lindex $worst2 1], 1e-3)))}]
        puts [format "heamix::size: tail at gm/Id %.1f /V: divide-by-2 band %.2f %% at %s, short of %.1f %%; next %.1f /V" \
            $gmid [lindex $worst2 1] [lindex $worst2 0] $want2 $next]
        flush stdout
        set gmid [expr {round($next * 10) / 10.0}]
    }
    checks $req $ev
    if {[lindex $worst2 1] < $want2} {
        bound injection [format "the divide-by-2 band reaches %.2f %% at %s with the tail at gm/Id %.1f /V, short of %.1f %% (1.5 times the specification's)" \
            [lindex $worst2 1] [lindex $worst2 0] $gmid $want2]
    }
    set ev [size_c4 $req $tables $ev $want4]
    checks $req $ev
    build $req $ev
}

# C4 from the divide-by-4 band: the coupling's plate widened (the gate drive rises with it,
# toward vinj/2) up to the kit's largest plate, by bisection on whole um to the least side
# that meets the band. (Widening I4 instead lowers the model's band: its gate takes more of
# the drive and its share into the tails falls; tests/size.test, size-2.11.)
proc heamix::size::size_c4 {req tables ev want4} {
    if {[lindex [worst $ev lock4] 1] >= $want4} { return $ev }
    set facts [dict get $req facts]
    set redo [list apply {{req tables ev side} {
        ::heamix::size::evaluate $req $tables [dict get $ev n] [dict get $ev nl] [dict get $ev i4] \
            [dict get $ev ct] $side [dict get $ev ibias] [dict get $ev fo]
    }} $req $tables $ev]
    set lo [dict get $ev c4]
    set hi [expr {int([dict get $facts mim max w])}]
    set top [{*}$redo $hi]
    lassign [worst $top lock4] c v
    puts [format "heamix::size: C4 at %d um: divide-by-4 band %.2f %% at %s" $hi $v $c]
    flush stdout
    if {$v < $want4} {
        bound injection [format "the divide-by-4 band reaches %.2f %% at %s with C4 at its largest plate, %d um, short of %.1f %% (1.5 times the specification's)" $v $c $hi $want4]
    }
    set good $top
    while {$hi - $lo > 1} {
        set m [expr {($lo + $hi) / 2}]
        set e [{*}$redo $m]
        if {[lindex [worst $e lock4] 1] >= $want4} { set hi $m; set good $e } else { set lo $m }
    }
    return $good
}

# The MIM plate sides for CT and C4: at least the kit's plate, and coupling_ratio times
# the gate each drives at the worst corner (the greatest gate), so that the drive reaches
# the gate; at most the kit's largest plate.
proc heamix::size::couplings {req tables ev} {
    variable coupling_ratio
    set facts [dict get $req facts]
    set plate [dict get $facts char mim_plate]
    set out {}
    foreach {role key} {lock2 cg_t lock4 cg_i4} {
        set cg 0.0
        set cmim ""
        dict for {c e} [dict get $ev corner] {
            set cg [expr {max($cg, [dict get $e $role $key])}]
            set per [expr {[dict get $tables $c mim] / ([dict get $plate w] * [dict get $plate l])}]
            if {$cmim eq "" || $per < $cmim} { set cmim $per }
        }
        set side [expr {ceil(sqrt($coupling_ratio * $cg / $cmim))}]
        lappend out [expr {int(min([dict get $facts mim max w], max([dict get $plate w], $side)))}]
    }
    return $out
}

# The tail's fingers: the most (in pairs) whose cell draws at most the request's share at
# tt, with the loads at a first guess; 'current' when not even two fit.
proc heamix::size::tail_fingers {req tables gmid ct c4} {
    variable idd_share
    variable fingers_max
    set facts [dict get $req facts]
    set t [dict get $tables tt]
    set budget [expr {$idd_share * [dict get $req idd]}]
    set best 0
    set lo 2
    set hi $fingers_max
    # the current rises with the fingers: bisection over even counts
    if {[idd_tt $t $facts $lo $gmid $ct $c4] > $budget} {
        bound current [format "two tail fingers at gm/Id %.1f /V draw %.4f mA at tt, more than %.4f mA (%g of -idd, the rest kept for the corners)" \
            $gmid [expr {1e3 * [idd_tt $t $facts $lo $gmid $ct $c4]}] [expr {1e3 * $budget}] $idd_share]
    }
    if {[idd_tt $t $facts $hi $gmid $ct $c4] <= $budget} {
        bound area [format "the request's current takes more than %d tail fingers at gm/Id %.1f /V a stage" $hi $gmid]
    }
    while {$hi - $lo > 2} {
        set m [expr {($lo + $hi) / 4 * 2}]
        if {$m == $lo} { set m [expr {$lo + 2}] }
        if {[idd_tt $t $facts $m $gmid $ct $c4] <= $budget} { set lo $m } else { set hi $m }
    }
    return $lo
}

proc heamix::size::idd_tt {t facts n gmid ct c4} {
    variable vt_mid
    set ib [ibias_for $t $facts $n $gmid]
    lassign [candidate $facts $n [expr {max(1, $n / 2)}] [expr {2 * $n}] $ct $c4 $ib] s ib d
    dict get [::heamix::model::op $t $d $vt_mid] idd
}

# The loads' fingers: the fewest whose ring runs at fo or faster at vt_mid at tt (the
# trim then sits at or above vt_mid); 'frequency' when even count_max are too slow.
proc heamix::size::load_fingers {req tables n gmid ct c4 fo} {
    variable vt_mid
    variable count_max
    set facts [dict get $req facts]
    set t [dict get $tables tt]
    set ib [ibias_for $t $facts $n $gmid]
    set f0 [list apply {{t facts n ct c4 ib vt nl} {
        lassign [::heamix::size::candidate $facts $n $nl [expr {2 * $n}] $ct $c4 $ib] s ib d
        dict get [::heamix::model::op $t $d $vt] f0
    }} $t $facts $n $ct $c4 $ib $vt_mid]
    set fmax [{*}$f0 $count_max]
    if {$fmax < $fo} {
        bound frequency [format "fo %.4f GHz is above the ring's %.4f GHz at VTUNE %.2f V with %d load fingers at tt" \
            [expr {$fo / 1e9}] [expr {$fmax / 1e9}] $vt_mid $count_max]
    }
    set lo 1
    if {[{*}$f0 $lo] >= $fo} { return $lo }
    set hi $count_max
    while {$hi - $lo > 1} {
        set m [expr {($lo + $hi) / 2}]
        if {[{*}$f0 $m] >= $fo} { set hi $m } else { set lo $m }
    }
    return $hi
}

# A candidate at every corner (predict), with its finger counts kept for the loop's steps.
proc heamix::size::evaluate {req tables n nl i4 ct c4 ib fo} {
    lassign [candidate [dict get $req facts] $n $nl $i4 $ct $c4 $ib] s ib d
    dict merge [predict [dict get $req facts] $tables $s $ib $fo] [dict create n $n nl $nl i4 $i4]
}

# The model's figures of a sized cell at every corner: its trims for fo, its VTUNE range,
# and at each trim the operating point and both bands; the start-up gain at ss_hot at the
# range's lowest VTUNE; the area. The study of the model (studies/model) calls it on any dict.
proc heamix::size::predict {facts tables s ib fo} {
    variable corners
    variable vinj
    set d [::heamix::model::design $facts $s $ib]
    set ct [dict get $s CT w]
    set c4 [dict get $s C4 w]
    set ev [dict create sizes $s ibias $ib ct $ct c4 $c4 fo $fo]
    foreach c $corners {
        set t [dict get $tables $c]
        set vt [trim $t $d $fo $c]
        set p [::heamix::model::op $t $d $vt]
        set l2 [::heamix::model::lock2 $t $d $p $vinj [mim_c $t $facts $ct]]
        set l4 [::heamix::model::lock4 $t $d $p $vinj [mim_c $t $facts $c4]]
        dict set ev corner $c [dict create trim $vt op $p lock2 $l2 lock4 $l4 run [dict get $t run]]
    }
    dict set ev vtune [vt_range [lmap c $corners { dict get $ev corner $c trim }] [dict get $facts vdd]]
    set lo [dict get $ev vtune lo]
    foreach c $corners {
        set t [dict get $tables $c]
        dict set ev corner $c range_f [list [dict get [::heamix::model::op $t $d $lo] f0] \
            [dict get [::heamix::model::op $t $d [dict get $ev vtune hi]] f0]]
    }
    dict set ev startup [dict get [::heamix::model::op [dict get $tables ss_hot] $d $lo] gain]
    dict set ev area [area $s]
    return $ev
}

# The VTUNE where the model's f0 is fo at a corner: f0 falls as VTUNE rises (the triode
# load weakens) until the stage latches, so a bisection between 0 V and the first level
# where f0 is below fo; 'frequency' when f0 at 0 V is already below fo or never falls to it.
proc heamix::size::trim {t d fo corner} {
    set vdd [dict get $d vdd]
    set f0_lo [dict get [::heamix::model::op $t $d 0.0] f0]
    if {$f0_lo < $fo} {
        bound frequency [format "fo %.4f GHz is above the ring's %.4f GHz at VTUNE 0 V at %s" \
            [expr {$fo / 1e9}] [expr {$f0_lo / 1e9}] $corner]
    }
    set step 0.1
    set a 0.0
    set b ""
    for {set v $step} {$v <= $vdd + 1e-9} {set v [expr {$v + $step}]} {
        if {[dict get [::heamix::model::op $t $d $v] f0] < $fo} { set b $v; break }
        set a $v
    }
    if {$b eq ""} {
        bound frequency [format "fo %.4f GHz is below the ring's f0 at every VTUNE up to VDD at %s" [expr {$fo / 1e9}] $corner]
    }
    for {set i 0} {$i < 14} {incr i} {
        set m [expr {($a + $b) / 2.0}]
        if {[dict get [::heamix::model::op $t $d $m] f0] >= $fo} { set a $m } else { set b $m }
    }
    expr {($a + $b) / 2.0}
}

# The VTUNE range: from vt_mid out in vt_margin steps until every trim lies vt_margin
# inside it, held to 0 V and VDD.
proc heamix::size::vt_range {trims vdd} {
    variable vt_mid
    variable vt_margin
    set lo $vt_mid
    set hi $vt_mid
    foreach v $trims {
        while {$v - $vt_margin < $lo - 1e-12 && $lo > 0} { set lo [expr {max(0.0, $lo - $vt_margin)}] }
        while {$v + $vt_margin > $hi + 1e-12 && $hi < $vdd} { set hi [expr {min($vdd, $hi + $vt_margin)}] }
    }
    dict create lo [expr {round($lo * 1000) / 1000.0}] hi [expr {round($hi * 1000) / 1000.0}]
}

# The corner with the least value of a band (lock2 or lock4): {corner range_pct}; the
# first in the corners' order where two are equal.
proc heamix::size::worst {ev which} {
    set best ""
    dict for {c e} [dict get $ev corner] {
        set v [dict get $e $which range_pct]
        if {$best eq "" || $v < [lindex $best 1]} { set best [list $c $v] }
    }
    return $best
}

# The corner with the greatest supply current: {corner idd}.
proc heamix::size::most_current {ev} {
    set best ""
    dict for {c e} [dict get $ev corner] {
        set v [dict get $e op idd]
        if {$best eq "" || $v > [lindex $best 1]} { set best [list $c $v] }
    }
    return $best
}

# Layout area estimate, um^2 (see area_route), over every device of the cell: each
# role's count in the netlist (eight pair devices, four tails, two I4 ...).
proc heamix::size::area {s} {
    variable area_route
    set count [dict create M 8 L 8 C 8 T 4 RT 4 CT 4 I4 2 R4 2 C4 2 TR 1 I4R 1 BF 8 BS 8]
    set a 0.0
    dict for {role dev} $s {
        set n [expr {[dict get $dev nf] * [dict get $dev m] * [dict get $count $role]}]
        set pad [expr {$role in $::heamix::caps ? 2.0 : 1.0}]
        set a [expr {$a + $n * ([dict get $dev w] + $pad) * ([dict get $dev l] + $pad)}]
    }
    expr {$area_route * $a}
}

# The bounds a sized candidate must meet: current at every corner, the tail's headroom
# at every trim, start-up at ss_hot, the area.
proc heamix::size::checks {req ev} {
    variable tail_vds_min
    variable gain_min
    variable side_max
    lassign [most_current $ev] c i
    if {$i > [dict get $req idd]} {
        bound current [format "the cell draws %.4f mA at %s, more than -idd %.4f mA" [expr {1e3 * $i}] $c [expr {1e3 * [dict get $req idd]}]]
    }
    dict for {c e} [dict get $ev corner] {
        set vds [expr {[dict get $e op vs] - [dict get $e op vx]}]
        if {$vds < $tail_vds_min} {
            bound headroom [format "the tail's drain level S - X is %.3f V at %s (trim %.3f V), under %.2f V" $vds $c [dict get $e trim] $tail_vds_min]
        }
    }
    if {[dict get $ev startup] < $gain_min} {
        bound start-up [format "the start-up gain is %.3f at ss_hot at VTUNE %.3f V, under %.1f" [dict get $ev startup] [dict get $ev vtune lo] $gain_min]
    }
    set a [dict get $ev area]
    if {$a > $side_max * $side_max} {
        bound area [format "the area estimate is %.0f um^2, more than %.0f um x %.0f um" $a $side_max $side_max]
    }
}

proc heamix::size::bound {which why} {
    ::heamix::fail "the request cannot be met: $which: $why"
}

# ------------------------------------------------------------------------------
# The dict
# ------------------------------------------------------------------------------

# The model's trims go under 'predicted', not into bias trim: a bench starts its own trim
# search there and never takes them as measured (the model's trims sit 0.03 to 0.04 V above
# the ring's own, studies/model). bias trim stays empty until the long form writes measured
# trims. The wiring estimate the model assumed on each ring node goes with them, for a bench
# of the dict's schematic netlist to add as stand-ins.
proc heamix::size::build {req ev} {
    set facts [dict get $req facts]
    set vdd [dict get $facts vdd]
    set trim {}
    foreach c [dict keys [dict get $ev corner]] { dict set trim $c [num [dict get $ev corner $c trim] 4] }
    set bias [dict create ibias [format %.4g [dict get $ev ibias]] \
        vtune [dict create lo [dict get $ev vtune lo] hi [dict get $ev vtune hi]] \
        trim {} input [dict create dc [expr {$vdd / 2.0}] idle $vdd]]
    set wiring {}
    foreach i {0 1 2 3} {
        foreach s {P N} { lappend wiring OUT$i$s [format %.4g [dict get $facts size wire_ring]] }
    }
    set char {}
    set pred [dict create trim $trim wiring $wiring f0 {} tuning {} startup_gain [num [dict get $ev startup] 4] \
        lock4_pct {} lock2_pct {} idd_ma {} area_um2 [format %.0f [dict get $ev area]]]
    dict for {c e} [dict get $ev corner] {
        set p [dict get $e op]
        dict set pred f0 $c [format %.6g [dict get $p f0]]
        lassign [dict get $e range_f] fa fb
        dict set pred tuning $c [list [format %.6g $fb] [format %.6g $fa]]
        dict set pred lock4_pct $c [num [dict get $e lock4 range_pct] 3]
        dict set pred lock2_pct $c [num [dict get $e lock2 range_pct] 3]
        dict set pred idd_ma $c [num [expr {1e3 * [dict get $p idd]}] 4]
        dict set char $c [char_entry $e [dict get $ev sizes]]
    }
    dict create format 1 name [dict get $req name] kit [dict get $req kit] block [dict get $req block] \
        ratio [dict get $req ratio] fin [format %.6g [dict get $req fin]] idd [format %.6g [dict get $req idd]] \
        sizes [dict get $ev sizes] bias $bias char $char predicted $pred provenance [provenance]
}

# One corner's characterisation as the dict keeps it: per um of width at the trim's
# operating point, gm and gds of the pair, the tail and I4, the ring node's capacitance,
# and the run that made the tables.
proc heamix::size::char_entry {e sizes} {
    set p [dict get $e op]
    set wm [width $sizes M]
    set wt [width $sizes T]
    set w4 [width $sizes I4]
    dict create run [dict get $e run] \
        gm_m_per_um [format %.4g [expr {[dict get $p gm_m] / $wm * 2}]] \
        gds_m_per_um [format %.4g [expr {[dict get $p gds_m] / $wm * 2}]] \
        gm_t_per_um [format %.4g [expr {[dict get $e lock2 gm_t] / $wt}]] \
        gm_i4_per_um [format %.4g [expr {[dict get $e lock4 gm_i4] / $w4}]] \
        gds_i4_per_um [format %.4g [expr {[dict get $e lock4 gds_i4] / $w4}]] \
        c_node [format %.4g [dict get $p c_node]]
}

proc heamix::size::width {sizes role} {
    set d [dict get $sizes $role]
    expr {[dict get $d w] * [dict get $d nf] * [dict get $d m]}
}

proc heamix::size::num {x digits} { format %.${digits}f $x }

# heamix's version and ngspice's, no dates: the same request writes the same bytes.
proc heamix::size::provenance {} {
    variable ngspice
    if {![info exists ngspice]} {
        set ngspice unknown
        if {![catch {exec ngspice -v 2>@1} out] || [string length $out]} {
            regexp {ngspice-([0-9][0-9.+a-z-]*)} $out -> v
            if {[info exists v]} { set ngspice ngspice-$v }
        }
        if {$ngspice eq "unknown"} { ::heamix::fail "'ngspice -v' names no version" }
    }
    dict create heamix $::heamix::version ngspice $ngspice
}

# The dict's text: a generated-file line, then the reader's layout.
proc heamix::size::text {d} {
    set head "# Generated by heamix::size -kit [dict get $d kit] -ratio [dict get $d ratio] -fin [dict get $d fin] -idd [dict get $d idd] -name [dict get $d name]; do not edit, size again."
    return "$head\n[::heamix::format_dict $d]"
}
