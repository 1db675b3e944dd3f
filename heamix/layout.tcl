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
    # Gap from one device's last stripe to the next device's gate column.
    variable dev_gap 0.50
    # Gap between the two halves of a row (stage 0 | stage 1).
    variable half_gap 1.20
}

# ------------------------------------------------------------------------------
# Device geometry
# ------------------------------------------------------------------------------

# Stripes and gate pads of a device centred on (0, 0), as the kit's generator draws them.
# Values read off cells made by sky130A's mos_draw generator; tests/layout.test checks a few.
proc heamix::layout::geom {type w l nf} {
    set intc [expr {$nf > 1 && $l < 0.26}]
    set dx [expr {$intc ? $l + 0.33 : $l + 0.29}]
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

# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------

# Rows from the bottom: {name type tap-side left right}. The right half mirrors the left's
# order so the halves match about the cell's centre line.
proc heamix::layout::rows {} {
    set nstage {CT_@ RT_@ BSP_@ BFP_@ M1_@ T_@ M2_@ BFN_@ BSN_@}
    set pstage {L1_@ C1_@ C2_@ L2_@}
    set sub {{ss i} {string map [list @ $i] $ss}}
    list \
        [list P1 p bottom [apply $sub $pstage 3] [apply $sub $pstage 2]] \
        [list N1 n top [apply $sub $nstage 3] [apply $sub $nstage 2]] \
        [list C n bottom {C4P R4P I4P TR} {C4N R4N I4N I4R}] \
        [list N0 n bottom [apply $sub $nstage 0] [apply $sub $nstage 1]] \
        [list P0 p top [apply $sub $pstage 0] [apply $sub $pstage 1]]
}

proc heamix::layout::snap {v} { expr {round($v * 200.0) / 200.0} }

# Every device with its terminals and size.
proc heamix::layout::device_table {d} {
    set table {}
    foreach dev [heamix::netlist::devices $d] {
        lassign $dev name role type dn gn sn bn
        set s [dict get $d sizes $role]
        dict set table $name [dict create type $type d $dn g $gn s $sn \
            w [dict get $s w] l [dict get $s l] nf [expr {[dict get $s nf] * [dict get $s m]}]]
    }
    return $table
}

# Device x positions from the row order, each half against the centre gap.
proc heamix::layout::plan {d} {
    variable dev_gap
    variable half_gap
    set table [device_table $d]
    set rowlist [rows]
    # Dummies at each row end: the neighbour's width, the kit's shortest length, all pins
    # on the rail.
    set placed {}
    foreach row $rowlist {
        lassign $row rname type tapside left right
        set rail [expr {$type eq "p" ? "VDD" : "VSS"}]
        foreach {side first} [list L [lindex $left 0] R [lindex $right end]] {
            set nb [dict get $table $first]
            dict set table DUM${rname}$side [dict create type $type d $rail g $rail s $rail \
                w [dict get $nb w] l 0.15 nf 1]
        }
        set lhalf [concat DUM${rname}L $left]
        set rhalf [concat [lreverse $right] DUM${rname}R]
        lappend placed [list $rname $type $tapside $lhalf $rhalf]
    }
    # Widths of each half: gate column, dev_gap, stripes.
    set xs {}
    set halfw {}
    foreach row $placed {
        lassign $row rname type tapside lhalf rhalf
        foreach half [list $lhalf $rhalf] {
            set x 0.0
            set pos {}
            foreach name $half {
                set dv [dict get $table $name]
                set g [geom $type [dict get $dv w] [dict get $dv l] [dict get $dv nf]]
                # gate column at x + 0.13, first stripe 0.44 right of it
                set xg [expr {$x + 0.13}]
                set first [expr {$xg + 0.44}]
                set cx [expr {$first - [lindex [dict get $g stripes] 0]}]
                lappend pos $name [snap $cx]
                set x [expr {$cx + [lindex [dict get $g stripes] end] + $dev_gap}]
            }
            lappend halfw [list $rname $pos $x]
        }
    }
    # Cell width from the widest half; each half sits against the centre gap.
    set hmax 0.0
    foreach h $halfw { set hmax [expr {max($hmax, [lindex $h 2])}] }
    # Margin of 2.0 um on each side: the guard ring, the tap column and the tap strip ends.
    set margin 2.0
    set xc [expr {$margin + $hmax + $half_gap / 2.0}]
    set width [expr {2 * $xc}]
    set devx {}
    for {set i 0} {$i < [llength $halfw]} {incr i 2} {
        lassign [lindex $halfw $i] rname lpos lw
        lassign [lindex $halfw [expr {$i + 1}]] - rpos rw
        set off [expr {$xc - $half_gap / 2.0 - $lw}]
        foreach {n x} $lpos { dict set devx $n [snap [expr {$x + $off}]] }
        set off [expr {$xc + $half_gap / 2.0}]
        foreach {n x} $rpos { dict set devx $n [snap [expr {$x + $off}]] }
    }
    dict create table $table rows $placed devx $devx width [snap $width] xc [snap $xc]
}

# ------------------------------------------------------------------------------
# Wiring: metal2 columns, metal3 tracks in channels, metal4 trunks between them
# ------------------------------------------------------------------------------

# Terminals of a placed device about its row centre: {net x y dir kind}, dir up or down.
proc heamix::layout::terminals {dv cx} {
    set g [geom [dict get $dv type] [dict get $dv w] [dict get $dv l] [dict get $dv nf]]
    set out {}
    set j 0
    foreach sx [dict get $g stripes] {
        if {$j % 2 == 0} {
            lappend out [list [dict get $dv s] [snap [expr {$cx + $sx}]] 0.0 down stripe]
        } else {
            lappend out [list [dict get $dv d] [snap [expr {$cx + $sx}]] 0.0 up stripe]
        }
        incr j
    }
    set xg [snap [expr {$cx + [lindex [dict get $g stripes] 0] - 0.44}]]
    lappend out [list [dict get $dv g] $xg [expr {-[dict get $g pady]}] down gate]
    return $out
}

# Left-edge assignment of intervals {net x0 x1} to tracks; returns {net track ...} and the count.
proc heamix::layout::left_edge {intervals} {
    set ends {}
    set assign {}
    foreach iv [lsort -real -index 1 $intervals] {
        lassign $iv net x0 x1
        set t 0
        while {$t < [llength $ends] && [lindex $ends $t] + 0.5 > $x0} { incr t }
        if {$t == [llength $ends]} { lappend ends $x1 } else { lset ends $t $x1 }
        dict set assign $net $t
    }
    list $assign [llength $ends]
}

# Trunk x for each net in more than one channel: the free slot nearest its median column,
# clear of the net's own columns.
proc heamix::layout::trunks {chans width} {
    variable trunk_pitch
    set cols {}
    set where {}
    dict for {ch nets} $chans {
        dict for {net xs} $nets {
            dict lappend cols $net {*}$xs
            dict lappend where $net $ch
        }
    }
    set want {}
    dict for {net chs} $where {
        if {[llength [lsort -unique $chs]] < 2} continue
        set xs [lsort -real [dict get $cols $net]]
        lappend want [list $net [lindex $xs [expr {[llength $xs] / 2}]]]
    }
    set slots {}
    for {set x 0.6} {$x < $width - 0.5} {set x [expr {$x + $trunk_pitch}]} { lappend slots [snap $x] }
    set taken {}
    set out {}
    # Nets with the most columns choose first.
    foreach w [lsort -integer -decreasing -command [list apply {{cols a b} {
            expr {[llength [dict get $cols [lindex $a 0]]] - [llength [dict get $cols [lindex $b 0]]]}
        }} $cols] $want] {
        lassign $w net x
        set best {}
        foreach s $slots {
            if {[dict exists $taken $s]} continue
            set clear 1
            foreach c [dict get $cols $net] {
                if {abs($c - $s) < 0.45} { set clear 0; break }
            }
            if {!$clear} continue
            if {$best eq "" || abs($s - $x) < abs($best - $x)} { set best $s }
        }
        if {$best eq ""} { heamix::fail "layout: no free trunk slot for net '$net'" }
        dict set taken $best 1
        dict set out $net $best
    }
    return $out
}

# Shapes of the whole cell: instances, painted boxes, labels. Units um.
proc heamix::layout::build {d} {
    variable col_w
    variable via1
    variable via2
    variable via3
    variable trk_w
    variable trk_pitch
    variable trunk_w
    set p [plan $d]
    set table [dict get $p table]
    set devx [dict get $p devx]
    set width [dict get $p width]
    # Terminals and channel membership per row; channel names ROW:bottom and ROW:top.
    set chans {}
    set rowterms {}
    set rowh {}
    set tapx 1.45
    foreach row [dict get $p rows] {
        lassign $row rname type tapside lhalf rhalf
        set terms {}
        set h 0.0
        foreach name [concat $lhalf $rhalf] {
            set dv [dict get $table $name]
            set g [geom $type [dict get $dv w] [dict get $dv l] [dict get $dv nf]]
            set h [expr {max($h, [dict get $g polyh])}]
            foreach t [terminals $dv [dict get $devx $name]] { lappend terms [linsert $t 0 $name] }
        }
        # The tap strip's own column, at the row's left margin.
        set rail [expr {$type eq "p" ? "VDD" : "VSS"}]
        lappend terms [list TAP$rname $rail $tapx 0.0 [expr {$tapside eq "top" ? "up" : "down"}] tap]
        foreach t $terms {
            lassign $t name net x y dir
            set ch $rname:[expr {$dir eq "up" ? "top" : "bottom"}]
            dict set chans $ch $net [concat [expr {[dict exists $chans $ch $net] ? [dict get $chans $ch $net] : {}}] $x]
        }
        dict set rowterms $rname $terms
        dict set rowh $rname [snap $h]
    }
    set tx [trunks $chans $width]
    # Track intervals, extended to the net's trunk; left-edge assignment per channel.
    set tracks {}
    dict for {ch nets} $chans {
        set ivs {}
        dict for {net xs} $nets {
            if {[dict exists $tx $net]} { lappend xs [dict get $tx $net] }
            set x0 [snap [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]]
            set x1 [snap [expr {max([tcl::mathfunc::max {*}$xs] + 0.3, $x0 + 0.7)}]]
            lappend ivs [list $net $x0 $x1]
        }
        lassign [left_edge $ivs] assign n
        dict set tracks $ch [dict create assign $assign n $n ivs $ivs]
    }
    # Vertical stack from the bottom.
    set y 2.0
    set rowy {}
    set tapy {}
    set tracky {}
    foreach row [dict get $p rows] {
        lassign $row rname type tapside
        set h [dict get $rowh $rname]
        set nb [dict get $tracks $rname:bottom n]
        # bottom channel: track 0 nearest the row
        for {set k 0} {$k < $nb} {incr k} {
            dict set tracky $rname:bottom $k [snap [expr {$y + ($nb - 1 - $k) * $trk_pitch + $trk_pitch / 2.0}]]
        }
        set y [expr {$y + $nb * $trk_pitch + 0.3}]
        if {$tapside eq "bottom"} {
            dict set tapy $rname [snap [expr {$y + 0.4}]]
            set y [expr {$y + 1.0}]
        }
        set yr [snap [expr {$y + $h + 0.2}]]
        dict set rowy $rname $yr
        set y [expr {$yr + $h + 0.2}]
        if {$tapside eq "top"} {
            dict set tapy $rname [snap [expr {$y + 0.6}]]
            set y [expr {$y + 1.0}]
        }
        set y [expr {$y + 0.3}]
        set nt [dict get $tracks $rname:top n]
        for {set k 0} {$k < $nt} {incr k} {
            dict set tracky $rname:top $k [snap [expr {$y + $k * $trk_pitch + $trk_pitch / 2.0}]]
        }
        set y [expr {$y + $nt * $trk_pitch}]
    }
    set height [snap [expr {$y + 2.0}]]
    set shapes {}
    set insts {}
    set labels {}
    # Devices, gate straps, tap strips, nwells, columns.
    foreach row [dict get $p rows] {
        lassign $row rname type tapside lhalf rhalf
        set yr [dict get $rowy $rname]
        foreach name [concat $lhalf $rhalf] {
            set dv [dict get $table $name]
            set cx [dict get $devx $name]
            set g [geom $type [dict get $dv w] [dict get $dv l] [dict get $dv nf]]
            lappend insts [list $name $type [dict get $dv w] [dict get $dv l] [dict get $dv nf] $cx $yr]
            # Gate straps over the top and bottom pads, joined by a bar at the gate column.
            set xg [snap [expr {$cx + [lindex [dict get $g stripes] 0] - 0.44}]]
            set xe [expr {$cx + [lindex [dict get $g fingers] end] + [dict get $g padx]}]
            set py [dict get $g pady]
            foreach s {-1 1} {
                lappend shapes [list metal1 [expr {$xg - 0.2}] [expr {$yr + $s * $py - 0.115}] $xe [expr {$yr + $s * $py + 0.115}]]
            }
            lappend shapes [list metal1 [expr {$xg - 0.13}] [expr {$yr - $py - 0.115}] [expr {$xg + 0.13}] [expr {$yr + $py + 0.115}]]
        }
        set yt [dict get $tapy $rname]
        if {$type eq "n"} {
            lassign {psd psc} dif con
        } else {
            lassign {nsd nsc} dif con
            set h [dict get $rowh $rname]
            set ylo [expr {min($yr - $h - 0.3, $yt - 0.5)}]
            set yhi [expr {max($yr + $h + 0.3, $yt + 0.5)}]
            lappend shapes [list nwell 1.1 $ylo [expr {$width - 1.1}] $yhi]
        }
        # NMOS substrate taps run into the guard ring; PMOS well taps stop inside the nwell.
        set x0 [expr {$type eq "n" ? 0.3 : 1.3}]
        set x1 [expr {$width - $x0}]
        lappend shapes [list $dif $x0 [expr {$yt - 0.25}] $x1 [expr {$yt + 0.25}]]
        lappend shapes [list locali $x0 [expr {$yt - 0.17}] $x1 [expr {$yt + 0.17}]]
        # Contacts stop 0.2 um inside the guard ring, clear of the ring's own contacts.
        set c0 [expr {$type eq "n" ? 0.8 : $x0 + 0.15}]
        set c1 [expr {$width - $c0}]
        lappend shapes [list $con $c0 [expr {$yt - 0.085}] $c1 [expr {$yt + 0.085}]]
        lappend shapes [list metal1 $x0 [expr {$yt - 0.15}] $x1 [expr {$yt + 0.15}]]
        lappend shapes [list mcon $c0 [expr {$yt - 0.085}] $c1 [expr {$yt + 0.085}]]
        foreach t [dict get $rowterms $rname] {
            lassign $t name net x ry dir kind
            set ch $rname:[expr {$dir eq "up" ? "top" : "bottom"}]
            set k [dict get $tracks $ch assign $net]
            set ytr [dict get $tracky $ch $k]
            set ys [expr {$kind eq "tap" ? $yt : $yr + $ry}]
            set y0 [expr {min($ys, $ytr) - 0.19}]
            set y1 [expr {max($ys, $ytr) + 0.19}]
            lappend shapes [list metal2 [expr {$x - $col_w / 2}] $y0 [expr {$x + $col_w / 2}] $y1]
            # metal1 and metal2 pads give each via its rule's overlap in one direction.
            if {$kind eq "gate"} {
                lappend shapes [list metal1 [expr {$x - 0.16}] [expr {$ys - 0.13}] [expr {$x + 0.16}] [expr {$ys + 0.13}]]
            } else {
                lappend shapes [list metal1 [expr {$x - 0.13}] [expr {$ys - 0.16}] [expr {$x + 0.13}] [expr {$ys + 0.16}]]
            }
            lappend shapes [list metal2 [expr {$x - 0.14}] [expr {$ytr - 0.185}] [expr {$x + 0.14}] [expr {$ytr + 0.185}]]
            lappend shapes [list via1 [expr {$x - $via1 / 2}] [expr {$ys - $via1 / 2}] [expr {$x + $via1 / 2}] [expr {$ys + $via1 / 2}]]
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
    dict create width $width height $height shapes $shapes insts $insts labels $labels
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

# Magic cell name of a generated device: type, width, length and fingers.
proc heamix::layout::cellname {type w l nf} {
    string map {. p} "heamix_${type}fet_w${w}_l${l}_nf${nf}"
}

proc heamix::layout::iu {v} { expr {round($v * 200.0)} }

proc heamix::layout::boxcmd {x0 y0 x1 y1} {
    format "box values %d %d %d %d" [iu $x0] [iu $y0] [iu $x1] [iu $y1]
}

# The Magic Tcl that draws the cell; run with magic -dnull -noconsole -rcfile <kit magicrc>.
proc heamix::layout::magic_script {d {top heamix_ilfd4}} {
    set kit [heamix::kit [dict get $d kit]]
    set b [build $d]
    set name [dict get $d name]
    set L [list \
        "# Generated by heamix::layout from designs/$name.dict; do not edit, run 'make layout'." \
        "# Draws $top with the kit's device generator, writes build/gds/$top.gds and build/lef/$top.lef." \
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
            set gen "[dict get $kit magic_prefix][dict get $kit [expr {$type eq "n" ? "nfet" : "pfet"}]]"
            lappend L "heamix_device $gen $cn {w $w l $l nf $nf m 1 guard 0 topc 1 botc 1 full_metal 1}"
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
}
