# ==============================================================================
# layout.tcl  Magic Tcl layout of the divider cell
# ==============================================================================

namespace eval heamix::layout {
    # Sizes in um from sky130A.tech: via1 0.26, via2 0.28, via3 0.32, metal3/4 width and
    # spacing 0.30. Tracks take a via2 or via3 with its metal3 overlap, so no notches;
    # trunks are at minimum width, with a metal4 pad at each via3, to keep ring-node
    # capacitance down.
    variable col_w 0.26
    variable via1 0.26
    variable via2 0.28
    variable via3 0.32
    variable trk_w 0.40
    variable trk_pitch 0.70
    variable trunk_w 0.30
    variable trunk_pitch 0.70
    # Least distance from another net's trunk to a ring node's, where both runs meet: a
    # long trunk beside a ring node's (VTUNE's runs the cell's height) would load one
    # node of a stage and not the other, or one stage and not the stage two on (S2 and S3
    # ran 2.6 um beside OUT3P and OUT1P at 1.5 um: the redesign record, section 9.5).
    variable ring_keep 3.00
    # Nets whose trunk runs the cell's height beside the ring nodes' trunks of both halves:
    # drawn on the centre line (trunks).
    variable centre_nets {VTUNE}
    # From a device's outer stripe, or its gate column, to the edge of its place in the
    # row: side by side, a stripe and the next gate column, two stripes or two gate
    # columns sit 0.63 um apart (two diffusions then 0.34 um apart, the kit's least 0.27).
    variable edge 0.315
    # Gap between the two halves of a row (stage 0 | stage 1).
    variable half_gap 1.20
    # Gap at a stage's axis, between its P and N sides: wide enough that the two ring
    # nodes' tracks (each 0.3 um past its last column) share a track 0.5 um apart.
    variable axis_gap 0.50
    # Half the side of a MIM plate's terminal pad: metal3 with a via3 up to the plate's
    # metal4 and a via2 down to its column.
    variable pad 0.25
    # Where a row's terminals go: its drains to the row's ring side (the channel that
    # faces the next row of the stage), its sources and gates to the other side, but for
    # these. X02 and X13 stay in the channel under the tail row, so the divide-by-4
    # devices' drains go away from the ring side, beside the tails' sources; so do the
    # buffers' drains (VDD), so that their sources meet the current sinks' drains.
    variable drains_away {I4P I4N BFP_* BFN_*}
    # Gates that a ring node drives from beside its drains: the buffers'. The
    # cross-coupled loads' gates go to the other side, so that in the channel of the
    # drains a stage's two ring nodes do not cross and share the track nearest the row.
    variable gates_ring {BFP_* BFN_*}
    # Ring nodes of the four stages, P and N of each stage side by side.
    variable ring_nodes {OUT0P OUT0N OUT1P OUT1N OUT2P OUT2N OUT3P OUT3N}
    # Largest difference between the two ring nodes of a stage, as a fraction of the
    # smaller: the stage's two halves must switch alike.
    variable ring_balance 0.10
    # Free tracks between a channel's ring-node tracks and its other nets' tracks: the
    # other nets' tracks run beside a ring node's over lengths that differ from stage to
    # stage, and a stage whose node has more of them is slower than the stage two on
    # (the redesign record, section 9).
    variable ring_gap 1
}

# ------------------------------------------------------------------------------
# Device geometry
# ------------------------------------------------------------------------------

# Stripes and gate pads of a device centred on (0, 0), as the kit's generator draws them.
# Values read off cells made by sky130A's mos_draw generator; tests/layout.test checks a few.
# Between two fingers the stripe pitch is l + 0.29 um, but at least 0.48 um, the room of
# the poly contacts (read at l = 0.15, 0.18, 0.2, 0.25, 0.3, 0.5 and 1 um).
proc heamix::layout::geom {type w l nf} {
    set dx [expr {$nf > 1 ? max($l + 0.29, 0.48) : $l + 0.29}]
    set stripes {}
    for {set j 0} {$j <= $nf} {incr j} { lappend stripes [expr {($j - $nf / 2.0) * $dx}] }
    set fingers {}
    for {set k 0} {$k < $nf} {incr k} { lappend fingers [expr {($k + 0.5 - $nf / 2.0) * $dx}] }
    set pady [expr {$w / 2.0 + ($type eq "p" ? 0.32 : 0.275)}]
    set polyh [expr {$w / 2.0 + ($type eq "p" ? 0.485 : 0.44)}]
    set padx [expr {max(0.145, $l / 2.0 - 0.02)}]
    dict create dx $dx stripes $stripes fingers $fingers pady $pady polyh $polyh padx $padx \
        diffx [expr {$nf * $dx / 2.0 + 0.145}] w $w l $l nf $nf type $type
}

# A MIM capacitor as sky130A's cap_mim_m3_1 generator draws it, about the cell's origin:
# the capm plate (w along x, l along y) sits 0.73 um left of the origin, because the
# bottom plate's metal3 runs on 1.46 um past the plate's 0.2 um border to carry a via3
# strip up to metal4. top: the x of the top plate's metal4 and how far its edges lie
# from the centre line; bot: the same for the bottom plate's metal4 strip. Values read
# off cells the generator made at 7 x 7 and 5 x 9 um; tests/layout.test checks them.
proc heamix::layout::mim_geom {w l} {
    set xm -0.73
    dict create half [expr {$w / 2.0 + 0.93}] \
        capm [list [expr {$xm - $w / 2.0}] [expr {-$l / 2.0}] [expr {$xm + $w / 2.0}] [expr {$l / 2.0}]] \
        top [list $xm [expr {$l / 2.0 - 0.195}]] \
        bot [list [expr {$xm + $w / 2.0 + 1.4}] [expr {$l / 2.0 + 0.14}]]
}

# How far past the capm plate's edge a MIM terminal's pad sits: the pad is metal3 that is
# not the bottom plate, so it keeps the kit's capm to metal3 spacing (capm.11), with
# 0.05 um to spare.
proc heamix::layout::mim_drop {space} {
    variable pad
    expr {$space + 0.05 + $pad}
}

# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------

# Rows from the bottom: {name type tapside ring left right}; ring is the side, up or
# down, that the row's drains go to. Each half is listed from the cell's centre line
# outward and the right half is drawn as the left's mirror image. A stage is drawn as
# its own mirror image about the axis '|', with its P side inside: every row's axis is
# at the same distance from the centre line, so the load row and the pair row of a
# stage share it. NAME/a, NAME/b ... are equal parts of one device, each drawn as its
# own generator cell.
proc heamix::layout::rows {} {
    set nstage {BSP_@ BFP_@ M2_@ | M1_@ BFN_@ BSN_@ RT_@}
    set pstage {L2_@ C2_@ | C1_@ L1_@}
    # The tails of stages 0 and 2 and the divide-by-4 device share one centroid, the
    # middle of I4P: each tail is drawn in two halves, one on either side. X13 alike.
    set x02 {T_0/a T_2/a I4P T_2/b T_0/b R4P}
    set x13 {T_1/a T_3/a I4N T_3/b T_1/b R4N}
    # The load row and the pair row of a stage face each other across their channels.
    # The MIM capacitors have a row of their own along the top edge, their pads down:
    # no channel runs over or under them, and no trunk rises past their channel.
    list \
        [list P1 p bottom up [stage $pstage 3] [stage $pstage 2]] \
        [list N1 n top down [concat [stage $nstage 3] TR I4R] [stage $nstage 2]] \
        [list TAIL n top up $x02 $x13] \
        [list N0 n bottom up [stage $nstage 0] [stage $nstage 1]] \
        [list P0 p top down [stage $pstage 0] [stage $pstage 1]] \
        [list MIM c none down {C4P CT_2 CT_0} {C4N CT_3 CT_1}]
}

proc heamix::layout::stage {names i} { string map [list @ $i] $names }

proc heamix::layout::snap {v} { expr {round($v * 200.0) / 200.0} }

# The body every device of a row shares: the substrate (VSS) or the n-well (VDD).
proc heamix::layout::rail {type} { expr {$type eq "p" ? "VDD" : "VSS"} }

# Every device with its terminals and size; mult is its fingers (nf x m), or for a
# capacitor its plates.
proc heamix::layout::device_table {d} {
    set table {}
    foreach dev [heamix::netlist::devices $d] {
        lassign $dev name role type dn gn sn bn
        set s [dict get $d sizes $role]
        dict set table $name [dict create type $type d $dn g $gn s $sn b $bn \
            w [dict get $s w] l [dict get $s l] mult [expr {[dict get $s nf] * [dict get $s m]}]]
    }
    return $table
}

# Width of an instance's place in its row and the distance from the place's inner edge
# (towards the centre line) to the instance's origin. A transistor's gate column is on
# its inner side when inner is 1, else its outer side; a capacitor keeps the capm
# spacing to its neighbours' metal3.
proc heamix::layout::footprint {iv space {inner 0}} {
    variable edge
    if {[dict get $iv type] eq "c"} {
        set half [dict get [mim_geom [dict get $iv w] [dict get $iv l]] half]
        return [list [expr {2 * $half + $space}] [expr {$half + $space / 2.0}]]
    }
    set g [geom [dict get $iv type] [dict get $iv w] [dict get $iv l] [dict get $iv nf]]
    set span [expr {[lindex [dict get $g stripes] end] - [lindex [dict get $g stripes] 0]}]
    list [expr {2 * $edge + 0.44 + $span}] [expr {$edge + ($inner ? 0.44 : 0.0) + $span / 2.0}]
}

# Rows with their instances, and the instance table {dev type d g s w l nf}. A device
# named in k parts has nf/k fingers in each; a capacitor of k plates is k cells side by
# side. A device the rows do not name is a bias device: it goes to the outer end of the
# narrowest row half of its type.
proc heamix::layout::instances {devs space} {
    set rowlist {}
    set named {}
    foreach row [rows] {
        lassign $row rname type tapside ring left right
        set halves {}
        foreach half [list $left $right] {
            # A device no longer in the netlist is not drawn.
            lappend halves [lmap e $half {
                set dev [lindex [split $e /] 0]
                if {$e ne "|"} {
                    if {![dict exists $devs $dev]} continue
                    dict lappend named $dev $e
                }
                set e
            }]
        }
        lappend rowlist [list $rname $type $tapside $ring {*}$halves]
    }
    dict for {dev dv} $devs {
        if {[dict exists $named $dev]} continue
        set best {}
        for {set r 0} {$r < [llength $rowlist]} {incr r} {
            if {[lindex $rowlist $r 1] ne [dict get $dv type]} continue
            foreach h {4 5} {
                set w [half_width [lindex $rowlist $r $h] $devs $named $space]
                if {$best eq "" || $w < [lindex $best 0]} { set best [list $w $r $h] }
            }
        }
        if {$best eq ""} {
            heamix::fail "layout: device $dev is of type '[dict get $dv type]', which no row of heamix_ilfd4 draws"
        }
        lassign $best - r h
        lset rowlist $r $h [concat [lindex $rowlist $r $h] $dev]
        dict lappend named $dev $dev
    }
    set insts {}
    set drawn {}
    foreach row $rowlist {
        lassign $row rname type tapside ring left right
        set out {}
        foreach half [list $left $right] {
            set names {}
            foreach e $half {
                if {$e eq "|"} { lappend names |; continue }
                foreach {n iv} [part_instances $e $devs $named $rname $type] {
                    if {[dict exists $insts $n] || ([dict exists $devs $n] && $n ne [dict get $iv dev])} {
                        heamix::fail "layout: instance name $n of device [dict get $iv dev] is taken"
                    }
                    dict set insts $n $iv
                    lappend names $n
                }
            }
            lappend out $names
        }
        lappend drawn [list $rname $type $tapside $ring {*}$out]
    }
    list $drawn $insts
}

# Width of a row half as listed so far, for the choice of a bias device's row.
proc heamix::layout::half_width {half devs named space} {
    set w 0.0
    foreach e $half {
        if {$e eq "|"} continue
        set dev [lindex [split $e /] 0]
        set dv [dict get $devs $dev]
        set k [llength [dict get $named $dev]]
        # a transistor part's fingers, or a capacitor part's plates side by side
        set n [expr {max(1, [dict get $dv mult] / $k)}]
        if {[dict get $dv type] eq "c"} {
            set w [expr {$w + $n * [lindex [footprint $dv $space] 0]}]
        } else {
            set w [expr {$w + [lindex [footprint [dict replace $dv nf $n] $space] 0]}]
        }
    }
    return $w
}

# The instances {name iv ...} of one row entry: one part of a transistor, or the plates
# of one part of a capacitor. Checks that the device fits its row.
proc heamix::layout::part_instances {e devs named rname type} {
    lassign [split $e /] dev part
    set dv [dict get $devs $dev]
    if {[dict get $dv type] ne $type} {
        heamix::fail "layout: device $dev is of type '[dict get $dv type]', but row $rname draws type '$type'"
    }
    if {$type ne "c" && [dict get $dv b] ne [rail $type]} {
        heamix::fail "layout: device $dev has its body on [dict get $dv b], but row $rname's body is [rail $type]"
    }
    set k [llength [dict get $named $dev]]
    set mult [dict get $dv mult]
    if {$mult % $k} {
        heamix::fail "layout: device $dev has $mult [expr {$type eq "c" ? "plates" : "fingers"}], which its $k parts cannot share equally"
    }
    set base [dict create dev $dev type $type d [dict get $dv d] g [dict get $dv g] s [dict get $dv s] \
        w [dict get $dv w] l [dict get $dv l] nf [expr {$mult / $k}]]
    if {$part eq "" && $k > 1} { set part [lindex {a b c d e f g h} [lsearch -exact [dict get $named $dev] $e]] }
    if {$type ne "c"} { return [list $dev$part $base] }
    # A capacitor is drawn one plate a cell.
    set n [expr {$mult / $k}]
    if {$n == 1} { return [list $dev$part [dict replace $base nf 1]] }
    set out {}
    for {set i 1} {$i <= $n} {incr i} { lappend out $dev$part$i [dict replace $base nf 1] }
    return $out
}

# The capacitors go in one row across the top of the cell. When that row would be more
# than 1.2 times as wide as the transistor rows, the outer half of each of its halves
# goes to a second row along the bottom edge, its pads up: a row costs a plate's height
# and a channel across the cell, so it pays only when it saves a fifth of the width.
proc heamix::layout::mim_split {placed insts space} {
    variable half_gap
    variable axis_gap
    set core 0.0
    set mim 0.0
    set k -1
    for {set r 0} {$r < [llength $placed]} {incr r} {
        lassign [lindex $placed $r] rname type tapside ring left right
        if {$type eq "c"} { set k $r }
        foreach half [list $left $right] {
            set w [expr {$type eq "c" ? 0.0 : $half_gap / 2.0 + ("|" in $half ? $axis_gap : 0.0)}]
            foreach n $half {
                if {$n ne "|"} { set w [expr {$w + [lindex [footprint [dict get $insts $n] $space] 0]}] }
            }
            if {$type eq "c"} { set mim [expr {max($mim, $w)}] } else { set core [expr {max($core, $w)}] }
        }
    }
    if {$k < 0 || $mim <= 1.2 * $core} { return $placed }
    lassign [lindex $placed $k] rname type tapside ring left right
    set cut [lmap h [list $left $right] { expr {([llength $h] + 1) / 2} }]
    lset placed $k [list $rname $type $tapside $ring \
        [lrange $left 0 [lindex $cut 0]-1] [lrange $right 0 [lindex $cut 1]-1]]
    linsert $placed 0 [list ${rname}B c none up \
        [lrange $left [lindex $cut 0] end] [lrange $right [lindex $cut 1] end]]
}

# Dummies at each transistor row's outer ends: the neighbour's width, the kit's shortest
# length, all pins on the rail. Returns the rows and the instance table.
proc heamix::layout::dummies {rowlist insts} {
    set placed {}
    foreach row $rowlist {
        lassign $row rname type tapside ring left right
        if {$type ne "c"} {
            set r [rail $type]
            foreach side {L R} half {left right} {
                set devs [lsearch -all -inline -not -exact [set $half] |]
                if {![llength $devs]} continue
                set nb [dict get $insts [lindex $devs end]]
                dict set insts DUM$rname$side [dict create dev DUM$rname$side type $type d $r g $r s $r \
                    w [dict get $nb w] l 0.15 nf 1]
                lappend $half DUM$rname$side
            }
        }
        lappend placed [list $rname $type $tapside $ring $left $right]
    }
    list $placed $insts
}

# The stages' common axis, as a distance from the centre line: beyond the widest part
# of a row half inside its axis.
proc heamix::layout::stage_axis {placed insts space} {
    variable half_gap
    variable axis_gap
    set axis [expr {$half_gap / 2.0 + $axis_gap / 2.0}]
    foreach row $placed {
        foreach half [lrange $row 4 5] {
            set k [lsearch -exact $half |]
            if {$k < 0} continue
            set w [expr {$half_gap / 2.0 + $axis_gap / 2.0}]
            foreach n [lrange $half 0 $k-1] { set w [expr {$w + [lindex [footprint [dict get $insts $n] $space 1] 0]}] }
            set axis [expr {max($axis, $w)}]
        }
    }
    return $axis
}

# Each instance's distance from the centre line and whether its gate column is on its
# inner side, and the widest half: {dist inner hmax}. A half starts at the centre gap,
# or so that its axis falls on the stages' common axis.
proc heamix::layout::distances {placed insts space axis} {
    variable half_gap
    variable axis_gap
    set dist {}
    set inner {}
    set hmax 0.0
    foreach row $placed {
        lassign $row rname type tapside ring left right
        foreach half [list $left $right] {
            set k [lsearch -exact $half |]
            set x [expr {$type eq "c" ? 0.0 : $half_gap / 2.0}]
            if {$k >= 0} {
                set x [expr {$axis - $axis_gap / 2.0}]
                foreach n [lrange $half 0 $k-1] { set x [expr {$x - [lindex [footprint [dict get $insts $n] $space 1] 0]}] }
            }
            set i 0
            foreach n $half {
                incr i
                if {$n eq "|"} { set x [expr {$x + $axis_gap}]; continue }
                set in [expr {$i <= $k}]
                lassign [footprint [dict get $insts $n] $space $in] fw off
                dict set dist $n [expr {$x + $off}]
                dict set inner $n $in
                set x [expr {$x + $fw}]
            }
            set hmax [expr {max($hmax, $x)}]
        }
    }
    list $dist $inner $hmax
}

# Instance x positions, each half from the centre line outward, the right half mirrored.
# An instance inside its stage's axis has its gate column on the inner side, so that the
# stage is its own mirror image. Each instance gets its half (L, R) and its gate
# column's side (L, R).
proc heamix::layout::plan {d} {
    set space [dict get [heamix::kit [dict get $d kit]] rules capm_m3_space]
    lassign [instances [device_table $d] $space] rowlist insts
    lassign [dummies $rowlist $insts] placed insts
    set placed [mim_split $placed $insts $space]
    set axis [stage_axis $placed $insts $space]
    lassign [distances $placed $insts $space $axis] dist inner hmax
    # Margin of 2.0 um on each side: the guard ring, the tap column and the tap strip ends.
    set xc [snap [expr {2.0 + $hmax}]]
    set devx {}
    set rows {}
    foreach row $placed {
        lassign $row rname type tapside ring left right
        foreach half {L R} names [list $left $right] sign {-1 1} {
            foreach n [lsearch -all -inline -not -exact $names |] {
                dict set devx $n [snap [expr {$xc + $sign * [dict get $dist $n]}]]
                set outer [expr {![dict get $inner $n]}]
                dict set insts $n half $half
                dict set insts $n side [expr {($half eq "L") == $outer ? "L" : "R"}]
            }
        }
        lappend rows [list $rname $type $tapside $ring \
            [lsearch -all -inline -not -exact $left |] [lsearch -all -inline -not -exact $right |]]
    }
    dict create table $insts rows $rows devx $devx width [snap [expr {2 * $xc}]] xc $xc \
        axis [snap $axis] space $space
}

# ------------------------------------------------------------------------------
# Wiring: metal2 columns, metal3 tracks in channels, metal4 trunks between them
# ------------------------------------------------------------------------------

# x of a transistor's gate column: beside its first stripe on the side the place gives it.
proc heamix::layout::gate_x {iv g cx} {
    if {[dict get $iv side] eq "L"} {
        return [snap [expr {$cx + [lindex [dict get $g stripes] 0] - 0.44}]]
    }
    snap [expr {$cx + [lindex [dict get $g stripes] end] + 0.44}]
}

# Whether a device's name matches one of the patterns.
proc heamix::layout::named {dev patterns} {
    foreach pat $patterns { if {[string match $pat $dev]} { return 1 } }
    return 0
}

# Terminals of a placed instance about its row centre: {net x y dir kind}, dir up or down.
# Stripes count from the gate column's side, so a mirrored device is wired as a mirror.
# ring is the side its row's drains go to.
proc heamix::layout::terminals {iv cx space ring} {
    variable drains_away
    variable gates_ring
    if {[dict get $iv type] eq "c"} { return [mim_terminals $iv $cx $space $ring] }
    set g [geom [dict get $iv type] [dict get $iv w] [dict get $iv l] [dict get $iv nf]]
    set stripes [dict get $g stripes]
    if {[dict get $iv side] eq "R"} { set stripes [lreverse $stripes] }
    set away [expr {$ring eq "up" ? "down" : "up"}]
    set ddir [expr {[named [dict get $iv dev] $drains_away] ? $away : $ring}]
    set sdir [expr {$ddir eq "up" ? "down" : "up"}]
    set gdir [expr {[named [dict get $iv dev] $gates_ring] ? $ring : $away}]
    set out {}
    set j 0
    foreach sx $stripes {
        set x [snap [expr {$cx + $sx}]]
        if {$j % 2 == 0} {
            lappend out [list [dict get $iv s] $x 0.0 $sdir stripe]
        } else {
            lappend out [list [dict get $iv d] $x 0.0 $ddir stripe]
        }
        incr j
    }
    set py [dict get $g pady]
    lappend out [list [dict get $iv g] [gate_x $iv $g $cx] [expr {$gdir eq "up" ? $py : -$py}] $gdir gate]
    return $out
}

# The two plates of a MIM capacitor, each brought out on metal4 to a pad past the
# capacitor's edge on its row's ring side: the top plate (d) from its middle, the bottom
# plate (g) from its via3 strip.
proc heamix::layout::mim_terminals {iv cx space ring} {
    set m [mim_geom [dict get $iv w] [dict get $iv l]]
    set ys [expr {([dict get $iv l] / 2.0 + [mim_drop $space]) * ($ring eq "up" ? 1 : -1)}]
    list [list [dict get $iv d] [snap [expr {$cx + [lindex [dict get $m top] 0]}]] $ys $ring mimtop] \
        [list [dict get $iv g] [snap [expr {$cx + [lindex [dict get $m bot] 0]}]] $ys $ring mimbot]
}

# Intervals {net x0 x1} packed onto tracks, 0.5 um apart on a track; the nets in first
# take the tracks nearest the row before the others, and with a gap the others start that
# many free tracks past the first nets' tracks. Returns {net track ...} and the count of
# tracks.
proc heamix::layout::left_edge {intervals {first {}} {gap 0}} {
    set lead [lsort -real -index 1 [lmap iv $intervals { if {[lindex $iv 0] ni $first} continue; set iv }]]
    set rest [lsort -real -index 1 [lmap iv $intervals { if {[lindex $iv 0] in $first} continue; set iv }]]
    set tracks {}
    set assign {}
    foreach iv $lead { place_interval tracks assign $iv 0 }
    set least 0
    if {$gap > 0 && [llength $tracks]} {
        set least [expr {[llength $tracks] + $gap}]
        while {[llength $tracks] < $least} { lappend tracks {} }
    }
    foreach iv $rest { place_interval tracks assign $iv $least }
    list $assign [llength $tracks]
}

# Puts one interval on the lowest track from least up where it fits, a new one if none.
proc heamix::layout::place_interval {tracksvar assignvar iv least} {
    upvar 1 $tracksvar tracks $assignvar assign
    lassign $iv net x0 x1
    for {set t $least} {$t < [llength $tracks]} {incr t} {
        set free 1
        foreach used [lindex $tracks $t] {
            if {$x0 < [lindex $used 1] + 0.5 && [lindex $used 0] < $x1 + 0.5} { set free 0; break }
        }
        if {$free} break
    }
    if {$t == [llength $tracks]} { lappend tracks {} }
    lset tracks $t [concat [lindex $tracks $t] [list [list $x0 $x1]]]
    dict set assign $net $t
}

# Where a stage's two ring nodes cross in a channel, one of them takes the farther track
# and its columns and trunk grow by a track pitch there. Exchange the two nets' tracks
# in such channels where that evens out the two nodes (tracks: channel, then assign,
# n and ivs as build keeps them; chans: channel, net, column xs).
proc heamix::layout::even_tracks {tracks chans pairs} {
    foreach pr $pairs {
        lassign $pr a b
        set cost {}
        foreach net [list $a $b] {
            set c 0
            dict for {ch tr} $tracks {
                if {[dict exists $tr assign $net]} {
                    set c [expr {$c + [dict get $tr assign $net] * ([llength [dict get $chans $ch $net]] + 1)}]
                }
            }
            dict set cost $net $c
        }
        dict for {ch tr} $tracks {
            if {![dict exists $tr assign $a] || ![dict exists $tr assign $b]} continue
            set ta [dict get $tr assign $a]
            set tb [dict get $tr assign $b]
            if {$ta == $tb} continue
            set ca [expr {[dict get $cost $a] + ($tb - $ta) * ([llength [dict get $chans $ch $a]] + 1)}]
            set cb [expr {[dict get $cost $b] + ($ta - $tb) * ([llength [dict get $chans $ch $b]] + 1)}]
            if {abs($ca - $cb) >= abs([dict get $cost $a] - [dict get $cost $b])} continue
            if {![track_fits $tr $a $tb $b] || ![track_fits $tr $b $ta $a]} continue
            dict set tracks $ch assign $a $tb
            dict set tracks $ch assign $b $ta
            dict set cost $a $ca
            dict set cost $b $cb
        }
    }
    return $tracks
}

# Whether net's interval fits on track t of a channel with other's interval taken off.
proc heamix::layout::track_fits {tr net t other} {
    set iv [lsearch -inline -index 0 [dict get $tr ivs] $net]
    lassign $iv - x0 x1
    foreach u [dict get $tr ivs] {
        lassign $u n u0 u1
        if {$n eq $net || $n eq $other || [dict get $tr assign $n] != $t} continue
        if {$x0 < $u1 + 0.5 && $u0 < $x1 + 0.5} { return 0 }
    }
    return 1
}

# Nets drawn as mirror images of each other, {a b axis}: a stage's two ring nodes and
# its two buffer outputs about the stage's axis, the tails' nets about the centre line.
proc heamix::layout::mirror_pairs {p} {
    set table [dict get $p table]
    set xc [dict get $p xc]
    set out {}
    for {set i 0} {$i < 4} {incr i} {
        if {![dict exists $table M1_$i]} continue
        set ax [expr {$xc + ([dict get $table M1_$i half] eq "L" ? -1 : 1) * [dict get $p axis]}]
        lappend out [list OUT${i}P OUT${i}N $ax]
        if {[dict exists $table BSP_$i] && [dict exists $table BSN_$i]} {
            lappend out [list [dict get $table BSP_$i d] [dict get $table BSN_$i d] $ax]
        }
    }
    foreach {a b} {S0 S1 S2 S3 X02 X13 GT0 GT1 GT2 GT3 G4P G4N} { lappend out [list $a $b $xc] }
    return $out
}

# Trunk x for each net in more than one channel (chans: channel, net, column xs; order:
# the channels from the bottom). A trunk runs from its net's lowest channel to its
# highest, and two trunks share an x only where their runs do not meet. Each trunk goes
# where its net's tracks are shortest, clear of its own columns: the mirror pairs first,
# the ring nodes' pairs before the others; then the other nets, the most columns first.
proc heamix::layout::trunks {chans order width pairs} {
    set nets [net_extents $chans $order]
    set slots {}
    for {set x 0.6} {$x < $width - 0.6} {set x [expr {$x + 0.05}]} { lappend slots [snap $x] }
    set multi [lmap net [dict keys [dict get $nets ext]] {
        if {[dict size [dict get $nets ext $net]] < 2} continue
        set net
    }]
    set placed {}
    set out {}
    foreach {net x} [ring_trunks $nets $slots $multi $pairs] {
        lappend placed [list $x {*}[dict get $nets run $net] $net]
        dict set out $net $x
    }
    # A net whose trunk runs beside both halves' ring trunks stands on the centre line,
    # as near as it is free, so that it loads each stage as it loads the stage two on.
    variable centre_nets
    set xc [expr {$width / 2.0}]
    foreach net $centre_nets {
        if {$net ni $multi} continue
        foreach c [lsort -real -index 0 [lmap x $slots { list [expr {abs($x - $xc)}] $x }]] {
            if {[trunk_free $placed $nets $net [lindex $c 1]]} {
                lappend placed [list [lindex $c 1] {*}[dict get $nets run $net] $net]
                dict set out $net [lindex $c 1]
                break
            }
        }
    }
    foreach pr $pairs {
        lassign $pr a b ax
        if {$a ni $multi || $b ni $multi || [dict exists $out $a] || [dict exists $out $b]} continue
        set xs [trunk_pair $nets $slots $placed $a $b $ax]
        if {![llength $xs]} continue
        foreach net [list $a $b] x $xs {
            lappend placed [list $x {*}[dict get $nets run $net] $net]
            dict set out $net $x
        }
    }
    set cols [dict get $nets cols]
    foreach net [lsort -command [list apply {{cols a b} {
            expr {[llength [dict get $cols $b]] - [llength [dict get $cols $a]]}
        }} $cols] $multi] {
        if {[dict exists $out $net]} continue
        set best {}
        foreach c [lsort -real -index 0 [lmap x $slots { list [track_length [dict get $nets ext] $net $x] $x }]] {
            if {[trunk_free $placed $nets $net [lindex $c 1]]} { set best [lindex $c 1]; break }
        }
        if {$best eq ""} { heamix::fail "layout: no free trunk slot for net '$net'" }
        lappend placed [list $best {*}[dict get $nets run $net] $net]
        dict set out $net $best
    }
    return $out
}

# The ring nodes' trunks, {net x ...}: a stage and the one two on in the ring (0 and 2,
# 1 and 3) have their pairs the same distance from their stages' axes, each node on its
# own columns' side. Stages 0 and 3 share the left axis and 1 and 2 the right, mirror
# images across the centre line, so stage 2's trunks are stage 0's turned about the
# cell's centre, and 3's are 1's. That takes away one difference between stages two
# apart, through which a drive at 3 or 5 times the ring's frequency locks; the floorplan
# leaves others (the redesign record, sections 9.4 and 9.5). Each distance, 0.45 to 3.30
# um from the axis, is the one of least total track length (and least difference between
# a pair's two) at which the four trunks are free; a partner pair with no free distance
# is left to the pairs' own placement.
proc heamix::layout::ring_trunks {nets slots multi pairs} {
    variable ring_nodes
    set stages {}
    foreach pr $pairs {
        lassign $pr a b ax
        if {$a ni $ring_nodes || $a ni $multi || $b ni $multi} continue
        regexp {^OUT(\d)} $a -> k
        dict set stages $k [list $a $b $ax [expr {[mean [dict get $nets cols $a]] < $ax ? -1 : 1}]]
    }
    set ext [dict get $nets ext]
    set placed {}
    set out {}
    foreach partners {{0 2} {1 3}} {
        if {![dict exists $stages [lindex $partners 0]] || ![dict exists $stages [lindex $partners 1]]} continue
        set best {}
        set bestc ""
        for {set k 2} {$k < 60} {incr k} {
            set dx [expr {0.35 + 0.05 * $k}]
            set try $placed
            set got {}
            set cost 0.0
            set ok 1
            foreach i $partners {
                lassign [dict get $stages $i] a b ax side
                set xa [snap [expr {$ax + $side * $dx}]]
                set xb [snap [expr {$ax - $side * $dx}]]
                if {min($xa, $xb) < [lindex $slots 0] || max($xa, $xb) > [lindex $slots end]
                    || ![trunk_free $try $nets $a $xa] || ![trunk_free $try $nets $b $xb]} { set ok 0; break }
                lappend try [list $xa {*}[dict get $nets run $a] $a] [list $xb {*}[dict get $nets run $b] $b]
                lappend got $a $xa $b $xb
                set ca [track_length $ext $a $xa]
                set cb [track_length $ext $b $xb]
                set cost [expr {$cost + $ca + $cb + 4 * abs($ca - $cb)}]
            }
            if {$ok && ($bestc eq "" || $cost < $bestc)} { set best [list $try $got]; set bestc $cost }
        }
        if {[llength $best]} {
            set placed [lindex $best 0]
            lappend out {*}[lindex $best 1]
        }
    }
    return $out
}

# Per net: its columns (cols), each channel's extent (ext) and its run of channels (run,
# first and last index in order).
proc heamix::layout::net_extents {chans order} {
    set cols {}
    set ext {}
    set run {}
    dict for {ch nets} $chans {
        set k [lsearch -exact $order $ch]
        dict for {net xs} $nets {
            dict lappend cols $net {*}$xs
            dict set ext $net $ch [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
            if {![dict exists $run $net]} { dict set run $net [list $k $k] }
            lassign [dict get $run $net] lo hi
            dict set run $net [list [expr {min($lo, $k)}] [expr {max($hi, $k)}]]
        }
    }
    dict create cols $cols ext $ext run $run
}

# Trunks of two nets drawn as mirror images, {xa xb}, mirrored about ax, each on its own
# net's side so that the two do not cross: the free pair with the least track length in
# all, each um of difference between the two nets counted four times. Empty when no
# pair is free.
proc heamix::layout::trunk_pair {nets slots placed a b ax} {
    variable trunk_pitch
    set ext [dict get $nets ext]
    set side [expr {[mean [dict get $nets cols $a]] < $ax ? -1 : 1}]
    set cands {}
    foreach x $slots {
        set xb [snap [expr {2 * $ax - $x}]]
        if {($x - $ax) * $side < 0 || $xb < [lindex $slots 0] || $xb > [lindex $slots end]} continue
        set ca [track_length $ext $a $x]
        set cb [track_length $ext $b $xb]
        lappend cands [list [expr {$ca + $cb + 4 * abs($ca - $cb)}] $x $xb]
    }
    set apart [expr {![runs_meet [dict get $nets run $a] [dict get $nets run $b]]}]
    foreach c [lsort -real -index 0 $cands] {
        lassign $c - x xb
        if {!$apart && abs($x - $xb) < $trunk_pitch} continue
        if {[trunk_free $placed $nets $a $x] && [trunk_free $placed $nets $b $xb]} { return [list $x $xb] }
    }
    return {}
}

# Total length of a net's tracks with its trunk at x: each channel from its first
# column, or the trunk, to its last.
proc heamix::layout::track_length {ext net x} {
    set len 0.0
    dict for {ch e} [dict get $ext $net] {
        lassign $e lo hi
        set len [expr {$len + max($hi, $x) - min($lo, $x)}]
    }
    return $len
}

proc heamix::layout::mean {xs} { expr {[tcl::mathop::+ {*}$xs] / double([llength $xs])} }

proc heamix::layout::runs_meet {r1 r2} {
    expr {[lindex $r1 0] <= [lindex $r2 1] && [lindex $r2 0] <= [lindex $r1 1]}
}

# Whether a net's trunk may stand at x: clear of the net's own columns (its via3 must not
# meet their via2), a trunk pitch from every placed trunk {x first last net} whose run
# meets its own, and ring_keep from a ring node's unless it is one.
proc heamix::layout::trunk_free {placed nets net x} {
    variable trunk_pitch
    variable ring_keep
    variable ring_nodes
    foreach c [dict get $nets cols $net] { if {abs($c - $x) < 0.45} { return 0 } }
    set r [dict get $nets run $net]
    set ring [expr {$net in $ring_nodes}]
    foreach t $placed {
        lassign $t xt lo hi other
        set keep [expr {!$ring && $other in $ring_nodes ? $ring_keep : $trunk_pitch}]
        if {abs($xt - $x) < $keep && [runs_meet $r [list $lo $hi]]} { return 0 }
    }
    return 1
}

# Room a row needs below and above its centre line: a transistor row its poly, a
# capacitor row its metal3 above and its terminal pads below.
proc heamix::layout::row_extent {p row} {
    lassign $row rname type tapside ring lhalf rhalf
    set table [dict get $p table]
    set below 0.0
    set above 0.0
    foreach name [concat $lhalf $rhalf] {
        set iv [dict get $table $name]
        if {$type eq "c"} {
            # the terminal pads on the ring side, the plate's metal3 on the other
            set l2 [expr {[dict get $iv l] / 2.0}]
            set pads [expr {$l2 + [mim_drop [dict get $p space]] + 0.25}]
            set plate [expr {$l2 + 0.2}]
            set below [expr {max($below, $ring eq "up" ? $plate : $pads)}]
            set above [expr {max($above, $ring eq "up" ? $pads : $plate)}]
        } else {
            set h [dict get [geom $type [dict get $iv w] [dict get $iv l] [dict get $iv nf]] polyh]
            set below [expr {max($below, $h)}]
            set above [expr {max($above, $h)}]
        }
    }
    list [snap [expr {$below + 0.2}]] [snap [expr {$above + 0.2}]]
}

# Every row's terminals {name net x y dir kind} (rowterms), each channel's nets and
# their column xs (chans, channels named ROW:bottom and ROW:top), and the channels from
# the bottom (order).
proc heamix::layout::row_terminals {p} {
    set table [dict get $p table]
    set chans {}
    set rowterms {}
    set order {}
    foreach row [dict get $p rows] {
        lassign $row rname type tapside ring lhalf rhalf
        lappend order $rname:bottom $rname:top
        set terms {}
        foreach name [concat $lhalf $rhalf] {
            foreach t [terminals [dict get $table $name] [dict get $p devx $name] [dict get $p space] $ring] {
                lappend terms [linsert $t 0 $name]
            }
        }
        # The tap strip's own column, at the row's left margin.
        if {$type ne "c"} {
            lappend terms [list TAP$rname [rail $type] 1.45 0.0 [expr {$tapside eq "top" ? "up" : "down"}] tap]
        }
        foreach t $terms {
            lassign $t name net x y dir
            set ch $rname:[expr {$dir eq "up" ? "top" : "bottom"}]
            dict set chans $ch $net [concat [expr {[dict exists $chans $ch $net] ? [dict get $chans $ch $net] : {}}] $x]
        }
        dict set rowterms $rname $terms
    }
    dict create chans $chans rowterms $rowterms order $order
}

# Each channel's tracks: {assign {net track ...} n count ivs {{net x0 x1} ...}}, every
# net's interval from its first column, or its trunk, to its last; the ring nodes take
# the tracks nearest the row, and a stage's two are evened out where they cross.
proc heamix::layout::channel_tracks {p chans tx} {
    variable ring_nodes
    variable ring_gap
    set tracks {}
    dict for {ch nets} $chans {
        set ivs {}
        dict for {net xs} $nets {
            if {[dict exists $tx $net]} { lappend xs [dict get $tx $net] }
            set x0 [snap [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]]
            set x1 [snap [expr {max([tcl::mathfunc::max {*}$xs] + 0.3, $x0 + 0.7)}]]
            lappend ivs [list $net $x0 $x1]
        }
        lassign [left_edge $ivs $ring_nodes $ring_gap] assign n
        dict set tracks $ch [dict create assign $assign n $n ivs $ivs]
    }
    even_tracks $tracks $chans [lmap pr [mirror_pairs $p] {
        if {[lindex $pr 0] ni $ring_nodes} continue
        set pr
    }]
}

# The vertical stack from the bottom: each row's centre (rowy), tap strip (tapy) and
# channel tracks (tracky: channel, track, y), and the cell's height.
proc heamix::layout::stack {p tracks} {
    variable trk_pitch
    set y 2.0
    set rowy {}
    set tapy {}
    set tracky {}
    foreach row [dict get $p rows] {
        lassign $row rname type tapside
        lassign [row_extent $p $row] below above
        set nb [expr {[dict exists $tracks $rname:bottom] ? [dict get $tracks $rname:bottom n] : 0}]
        # bottom channel: track 0 nearest the row
        for {set k 0} {$k < $nb} {incr k} {
            dict set tracky $rname:bottom $k [snap [expr {$y + ($nb - 1 - $k) * $trk_pitch + $trk_pitch / 2.0}]]
        }
        set y [expr {$y + $nb * $trk_pitch + 0.3}]
        if {$tapside eq "bottom"} {
            dict set tapy $rname [snap [expr {$y + 0.4}]]
            set y [expr {$y + 1.0}]
        }
        set yr [snap [expr {$y + $below}]]
        dict set rowy $rname $yr
        set y [expr {$yr + $above}]
        if {$tapside eq "top"} {
            dict set tapy $rname [snap [expr {$y + 0.6}]]
            set y [expr {$y + 1.0}]
        }
        set y [expr {$y + 0.3}]
        set nt [expr {[dict exists $tracks $rname:top] ? [dict get $tracks $rname:top n] : 0}]
        for {set k 0} {$k < $nt} {incr k} {
            dict set tracky $rname:top $k [snap [expr {$y + $k * $trk_pitch + $trk_pitch / 2.0}]]
        }
        set y [expr {$y + $nt * $trk_pitch}]
    }
    dict create rowy $rowy tapy $tapy tracky $tracky height [snap [expr {$y + 2.0}]]
}

# Shapes of the whole cell: instances, painted boxes, labels. Units um.
proc heamix::layout::build {d} {
    variable col_w
    variable via1
    variable via2
    variable via3
    variable trk_w
    variable trunk_w
    set p [plan $d]
    set table [dict get $p table]
    set devx [dict get $p devx]
    set width [dict get $p width]
    set rt [row_terminals $p]
    set chans [dict get $rt chans]
    set rowterms [dict get $rt rowterms]
    set tx [trunks $chans [dict get $rt order] $width [mirror_pairs $p]]
    set tracks [channel_tracks $p $chans $tx]
    set st [stack $p $tracks]
    set rowy [dict get $st rowy]
    set tapy [dict get $st tapy]
    set tracky [dict get $st tracky]
    set height [dict get $st height]
    set shapes {}
    set insts {}
    set labels {}
    # Devices, gate straps, tap strips, nwells, columns.
    foreach row [dict get $p rows] {
        lassign $row rname type tapside ring lhalf rhalf
        set yr [dict get $rowy $rname]
        foreach name [concat $lhalf $rhalf] {
            set iv [dict get $table $name]
            set cx [dict get $devx $name]
            lappend insts [list $name $type [dict get $iv w] [dict get $iv l] [dict get $iv nf] $cx $yr]
            if {$type ne "c"} { lappend shapes {*}[gate_straps $iv $cx $yr] }
        }
        if {$type ne "c"} { lappend shapes {*}[tap_strip $p $row [dict get $tapy $rname] $yr] }
        foreach t [dict get $rowterms $rname] {
            lassign $t name net x ry dir kind
            set ch $rname:[expr {$dir eq "up" ? "top" : "bottom"}]
            set k [dict get $tracks $ch assign $net]
            set ytr [dict get $tracky $ch $k]
            set ys [expr {$kind eq "tap" ? [dict get $tapy $rname] : $yr + $ry}]
            set y0 [expr {min($ys, $ytr) - 0.19}]
            set y1 [expr {max($ys, $ytr) + 0.19}]
            lappend shapes [list metal2 [expr {$x - $col_w / 2}] $y0 [expr {$x + $col_w / 2}] $y1]
            # metal1 and metal2 pads give each via its rule's overlap in one direction.
            if {$kind in {mimtop mimbot}} {
                lappend shapes {*}[mim_pad [dict get $table $name] $kind $x $ys $yr]
            } elseif {$kind eq "gate"} {
                lappend shapes [list metal1 [expr {$x - 0.16}] [expr {$ys - 0.13}] [expr {$x + 0.16}] [expr {$ys + 0.13}]]
                lappend shapes [list via1 [expr {$x - $via1 / 2}] [expr {$ys - $via1 / 2}] [expr {$x + $via1 / 2}] [expr {$ys + $via1 / 2}]]
            } else {
                lappend shapes [list metal1 [expr {$x - 0.13}] [expr {$ys - 0.16}] [expr {$x + 0.13}] [expr {$ys + 0.16}]]
                lappend shapes [list via1 [expr {$x - $via1 / 2}] [expr {$ys - $via1 / 2}] [expr {$x + $via1 / 2}] [expr {$ys + $via1 / 2}]]
            }
            lappend shapes [list metal2 [expr {$x - 0.14}] [expr {$ytr - 0.185}] [expr {$x + 0.14}] [expr {$ytr + 0.185}]]
            lappend shapes [list via2 [expr {$x - $via2 / 2}] [expr {$ytr - $via2 / 2}] [expr {$x + $via2 / 2}] [expr {$ytr + $via2 / 2}]]
        }
    }
    lappend shapes {*}[guard_ring $width $height]
    # Tracks, trunks, labels.
    set trunky {}
    set labelled {}
    dict for {ch tr} $tracks {
        foreach iv [dict get $tr ivs] {
            lassign $iv net x0 x1
            set ytr [dict get $tracky $ch [dict get $tr assign $net]]
            lappend shapes [list metal3 $x0 [expr {$ytr - $trk_w / 2}] $x1 [expr {$ytr + $trk_w / 2}]]
            if {[dict exists $tx $net]} {
                set xt [dict get $tx $net]
                lappend shapes [list via3 [expr {$xt - $via3 / 2}] [expr {$ytr - $via3 / 2}] [expr {$xt + $via3 / 2}] [expr {$ytr + $via3 / 2}]]
                lappend shapes [list metal4 [expr {$xt - 0.165}] [expr {$ytr - 0.165}] [expr {$xt + 0.165}] [expr {$ytr + 0.165}]]
                dict lappend trunky $net $ytr
            }
            if {![dict exists $labelled $net]} {
                dict set labelled $net 1
                lappend labels [list $net metal3 $x0 [expr {$ytr - $trk_w / 2}] [expr {$x0 + 0.3}] [expr {$ytr + $trk_w / 2}]]
            }
        }
    }
    dict for {net ys} $trunky {
        set xt [dict get $tx $net]
        lappend shapes [list metal4 [expr {$xt - $trunk_w / 2}] [expr {[tcl::mathfunc::min {*}$ys] - 0.2}] \
            [expr {$xt + $trunk_w / 2}] [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]]
    }
    dict create width $width height $height shapes $shapes insts $insts labels $labels \
        chans $chans tracks $tracks trunks $tx
}

# Gate straps of a transistor over its top and bottom poly pads, joined by a bar at its
# gate column.
proc heamix::layout::gate_straps {iv cx yr} {
    set g [geom [dict get $iv type] [dict get $iv w] [dict get $iv l] [dict get $iv nf]]
    set xg [gate_x $iv $g $cx]
    if {[dict get $iv side] eq "L"} {
        set xa [expr {$xg - 0.2}]
        set xb [expr {$cx + [lindex [dict get $g fingers] end] + [dict get $g padx]}]
    } else {
        set xa [expr {$cx + [lindex [dict get $g fingers] 0] - [dict get $g padx]}]
        set xb [expr {$xg + 0.2}]
    }
    set py [dict get $g pady]
    set out {}
    foreach s {-1 1} {
        lappend out [list metal1 $xa [expr {$yr + $s * $py - 0.115}] $xb [expr {$yr + $s * $py + 0.115}]]
    }
    lappend out [list metal1 [expr {$xg - 0.13}] [expr {$yr - $py - 0.115}] [expr {$xg + 0.13}] [expr {$yr + $py + 0.115}]]
}

# The tap strip of a transistor row, and for a PMOS row its n-well.
proc heamix::layout::tap_strip {p row yt yr} {
    lassign $row rname type
    set width [dict get $p width]
    set out {}
    if {$type eq "n"} {
        lassign {psd psc} dif con
    } else {
        lassign {nsd nsc} dif con
        lassign [row_extent $p $row] below above
        set ylo [expr {min($yr - $below - 0.1, $yt - 0.5)}]
        set yhi [expr {max($yr + $above + 0.1, $yt + 0.5)}]
        lappend out [list nwell 1.1 $ylo [expr {$width - 1.1}] $yhi]
    }
    # NMOS substrate taps run into the guard ring; PMOS well taps stop inside the nwell.
    set x0 [expr {$type eq "n" ? 0.3 : 1.3}]
    set x1 [expr {$width - $x0}]
    lappend out [list $dif $x0 [expr {$yt - 0.25}] $x1 [expr {$yt + 0.25}]]
    lappend out [list locali $x0 [expr {$yt - 0.17}] $x1 [expr {$yt + 0.17}]]
    # Contacts stop 0.2 um inside the guard ring, clear of the ring's own contacts.
    set c0 [expr {$type eq "n" ? 0.8 : $x0 + 0.15}]
    set c1 [expr {$width - $c0}]
    lappend out [list $con $c0 [expr {$yt - 0.085}] $c1 [expr {$yt + 0.085}]]
    lappend out [list metal1 $x0 [expr {$yt - 0.15}] $x1 [expr {$yt + 0.15}]]
    lappend out [list mcon $c0 [expr {$yt - 0.085}] $c1 [expr {$yt + 0.085}]]
}

# A MIM plate's terminal at (x, ys): metal4 from the plate out to a metal3 pad, via3
# between them, and via2 to the column.
proc heamix::layout::mim_pad {iv kind x ys yr} {
    variable pad
    variable via2
    variable via3
    set m [mim_geom [dict get $iv w] [dict get $iv l]]
    # into the plate's metal4 by 0.4 um from its edge
    set e [expr {[lindex [dict get $m [expr {$kind eq "mimtop" ? "top" : "bot"}]] 1] - 0.4}]
    if {$ys > $yr} {
        lassign [list [expr {$yr + $e}] [expr {$ys + 0.2}]] y0 y1
    } else {
        lassign [list [expr {$ys - 0.2}] [expr {$yr - $e}]] y0 y1
    }
    list [list metal4 [expr {$x - 0.2}] $y0 [expr {$x + 0.2}] $y1] \
        [list via3 [expr {$x - $via3 / 2}] [expr {$ys - $via3 / 2}] [expr {$x + $via3 / 2}] [expr {$ys + $via3 / 2}]] \
        [list metal3 [expr {$x - $pad}] [expr {$ys - $pad}] [expr {$x + $pad}] [expr {$ys + $pad}]] \
        [list via2 [expr {$x - $via2 / 2}] [expr {$ys - $via2 / 2}] [expr {$x + $via2 / 2}] [expr {$ys + $via2 / 2}]] \
        [list metal2 [expr {$x - 0.14}] [expr {$ys - 0.185}] [expr {$x + 0.14}] [expr {$ys + 0.185}]]
}

# Substrate guard ring, 0.6 um of p+ tap along the edge, tied to VSS through the NMOS taps:
# it keeps the ring's substrate noise in and the neighbours' out.
proc heamix::layout::guard_ring {width height} {
    set out {}
    foreach {x0 y0 x1 y1} [list 0 0 $width 0.6  0 [expr {$height - 0.6}] $width $height \
                               0 0 0.6 $height  [expr {$width - 0.6}] 0 $width $height] {
        lappend out [list psd $x0 $y0 $x1 $y1]
        # Contact, local interconnect and metal1 strips down the middle of each side.
        set ix [expr {$x1 - $x0 > 1 ? 0.3 : 0.215}]
        set iy [expr {$y1 - $y0 > 1 ? 0.3 : 0.215}]
        lassign [list [expr {$x0 + $ix}] [expr {$y0 + $iy}] [expr {$x1 - $ix}] [expr {$y1 - $iy}]] cx0 cy0 cx1 cy1
        lappend out [list psc $cx0 $cy0 $cx1 $cy1]
        lappend out [list locali [expr {$cx0 - 0.085}] [expr {$cy0 - 0.085}] [expr {$cx1 + 0.085}] [expr {$cy1 + 0.085}]]
        lappend out [list mcon $cx0 $cy0 $cx1 $cy1]
        lappend out [list metal1 [expr {$cx0 - 0.065}] [expr {$cy0 - 0.065}] [expr {$cx1 + 0.065}] [expr {$cy1 + 0.065}]]
    }
    return $out
}

# ------------------------------------------------------------------------------
# Magic script
# ------------------------------------------------------------------------------

# Magic cell name of a generated device: type, width, length and fingers; a MIM
# capacitor by its plate.
proc heamix::layout::cellname {type w l nf} {
    if {$type eq "c"} { return [string map {. p} "heamix_mim_w${w}_l${l}"] }
    string map {. p} "heamix_${type}fet_w${w}_l${l}_nf${nf}"
}

proc heamix::layout::iu {v} { expr {round($v * 200.0)} }

proc heamix::layout::boxcmd {x0 y0 x1 y1} {
    format "box values %d %d %d %d" [iu $x0] [iu $y0] [iu $x1] [iu $y1]
}

# The kit's generator of an instance type and the parameters it is called with.
proc heamix::layout::generator {kit type w l nf} {
    set pre [dict get $kit magic_prefix]
    switch -- $type {
        c { list $pre[dict get $kit mim model] [list w $w l $l nx 1 ny 1] }
        n { list $pre[dict get $kit nfet] [list w $w l $l nf $nf m 1 guard 0 topc 1 botc 1 full_metal 1] }
        p { list $pre[dict get $kit pfet] [list w $w l $l nf $nf m 1 guard 0 topc 1 botc 1 full_metal 1] }
    }
}

# The Magic Tcl that draws the cell; run with magic -dnull -noconsole -rcfile <kit magicrc>.
proc heamix::layout::magic_script {d {top heamix_ilfd4}} {
    set kit [heamix::kit [dict get $d kit]]
    set b [build $d]
    set name [dict get $d name]
    set L [list \
        "# Generated by heamix::layout from designs/$name.dict; do not edit, run 'make layout'." \
        "# Draws $top with the kit's device generators, writes build/gds/$top.gds and build/lef/$top.lef." \
        "drc off" "snap internal" "load $top" \
        "proc heamix_device {gen newname params} {" \
        "    set before \[cellname list children $top\]" \
        "    box values 0 0 0 0" \
        "    magic::gencell \$gen heamix_tmp {*}\$params" \
        "    foreach c \[cellname list children $top\] { if {\$c ni \$before} { set new \$c } }" \
        "    select cell heamix_tmp" \
        "    delete" \
        "    cellname rename \$new \$newname" \
        "}"]
    set made {}
    foreach i [dict get $b insts] {
        lassign $i iname type w l nf cx cy
        set cn [cellname $type $w $l $nf]
        if {![dict exists $made $cn]} {
            dict set made $cn 1
            lassign [generator $kit $type $w $l $nf] gen params
            lappend L "heamix_device $gen $cn {$params}"
        }
    }
    foreach i [dict get $b insts] {
        lassign $i iname type w l nf cx cy
        lappend L "getcell [cellname $type $w $l $nf] child 0 0 parent [iu $cx] [iu $cy]" \
            "identify $iname"
    }
    foreach s [dict get $b shapes] {
        lassign $s layer x0 y0 x1 y1
        lappend L "[boxcmd $x0 $y0 $x1 $y1]; paint $layer"
    }
    set ports $heamix::netlist::ports
    foreach lb [dict get $b labels] {
        lassign $lb net layer x0 y0 x1 y1
        lappend L "[boxcmd $x0 $y0 $x1 $y1]; label $net c $layer"
        set idx [lsearch -exact $ports $net]
        if {$idx >= 0} {
            set use [expr {$net eq "VDD" ? "power" : $net eq "VSS" ? "ground" : "signal"}]
            set cls [expr {[string match OUT* $net] ? "output" : $use eq "signal" ? "input" : "inout"}]
            lappend L "port make [expr {$idx + 1}]" "port use $use" "port class $cls"
        }
    }
    lappend L "select clear" \
        "[boxcmd 0 0 [dict get $b width] [dict get $b height]]" \
        "property FIXED_BBOX \"[iu 0] [iu 0] [iu [dict get $b width]] [iu [dict get $b height]]\"" \
        "file mkdir build/gds build/lef" \
        "gds write build/gds/$top.gds" \
        "lef write build/lef/$top.lef" \
        "quit -noprompt"
    return "[join $L \n]\n"
}

proc heamix::layout::write {d path} {
    heamix::write_file $path [magic_script $d]
    heamix::write_drawn $d [file rootname $path].drawn
}

# ------------------------------------------------------------------------------
# Ring-node wiring capacitance on the extraction
# ------------------------------------------------------------------------------

# Each ring node's wiring capacitance in F on an extracted netlist (the sign-off
# command's, build/extracted/heamix_ilfd4.spice): {OUT0P {vss C other C total C} ...},
# summed over every capacitor with the node on one side, to VSS and to other nets.
proc heamix::layout::ring_caps {path} {
    variable ring_nodes
    set caps {}
    foreach n $ring_nodes { dict set caps $n {vss 0.0 other 0.0 total 0.0} }
    set seen {}
    foreach {a b c} [capacitors $path ring_caps] {
        foreach {n other} [list $a $b $b $a] {
            if {$n ni $ring_nodes} continue
            dict set seen $n 1
            set k [expr {$other eq "VSS" ? "vss" : "other"}]
            dict set caps $n $k [expr {[dict get $caps $n $k] + $c}]
            dict set caps $n total [expr {[dict get $caps $n total] + $c}]
        }
    }
    set missing [lmap n $ring_nodes { if {[dict exists $seen $n]} continue; set n }]
    if {[llength $missing]} {
        heamix::fail "ring_caps: '$path' has no capacitor on [join $missing {, }]: not an extraction of heamix_ilfd4"
    }
    return $caps
}

# The capacitors of a SPICE netlist (continuation lines joined): {A B farad ...}, nets
# upper case. A line that is not a capacitor with two nets and a value is an error
# naming who asked, the file and the line.
proc heamix::layout::capacitors {path who} {
    if {[catch {open $path r} f]} { heamix::fail "$who: cannot read '$path'" }
    set text [read $f]
    close $f
    set out {}
    set lineno 0
    foreach line [split [string map {"\n+" " "} $text] \n] {
        incr lineno
        if {![regexp -nocase {^\s*c} $line]} continue
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] < 4} { heamix::fail "$who: '$path' line $lineno: a capacitor needs two nets and a value: '$line'" }
        lassign $words cname a b val
        lappend out [string toupper $a] [string toupper $b] [heamix::value $val "$who: '$path' line $lineno: value of $cname"]
    }
    return $out
}

# The stages whose two ring nodes differ by more than ring_balance of the smaller:
# {stage difference ...}, the difference as a fraction.
proc heamix::layout::ring_unbalanced {caps} {
    variable ring_balance
    set out {}
    for {set i 0} {$i < 4} {incr i} {
        set cp [dict get $caps OUT${i}P total]
        set cn [dict get $caps OUT${i}N total]
        set diff [expr {abs($cp - $cn) / min($cp, $cn)}]
        if {$diff > $ring_balance + 1e-9} { lappend out $i $diff }
    }
    return $out
}

# A table of the ring nodes' capacitance in fF and each stage's difference in %.
proc heamix::layout::ring_table {caps} {
    set lines [list [format "%-6s %8s %8s %8s %6s" node "VSS fF" "nets fF" "total fF" "P/N %"]]
    for {set i 0} {$i < 4} {incr i} {
        foreach s {P N} {
            set c [dict get $caps OUT$i$s]
            set pn ""
            if {$s eq "N"} {
                set cp [dict get $caps OUT${i}P total]
                set cn [dict get $c total]
                set pn [format %.1f [expr {100.0 * abs($cp - $cn) / min($cp, $cn)}]]
            }
            lappend lines [format "%-6s %8.2f %8.2f %8.2f %6s" OUT$i$s [expr {[dict get $c vss] * 1e15}] \
                [expr {[dict get $c other] * 1e15}] [expr {[dict get $c total] * 1e15}] $pn]
        }
    }
    join $lines \n
}
