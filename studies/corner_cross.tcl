# ==============================================================================
# corner_cross.tcl  The divider at corners the specification does not name
# ==============================================================================
# tclsh studies/corner_cross.tcl NETLIST DIR ?JOBS? ?CASE ...?
# For designs/ilfd4_sky130.dict on NETLIST (the extraction): at each crossed corner,
# the ring trimmed to fo by VTUNE (the PLL would do so), then the lock bench's shortest
# pass: the point at fin with its bias settled, and the two stored divide-by-4 edges of
# the specification's corner with the same process, from the settled bias. Prints per
# case the trim, f0, idd at fin and the three verdicts; where a stored edge does not lock,
# the band's own search (grid and bisection from the stored edges, as the bench's) gives
# the band there and its range. Cases run one after another, each with JOBS
# runs at once (default 6), in DIR/CASE. The table goes into the corner-crossing record,
# doc/corner-cross.md.

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require heamix
source [file join $root studies redesign_probe.tcl]

namespace eval cross {
    # name {process P temp T res R cap C vdd V edges CORNER}
    variable cases {
        ss_cold_1v80   {process ss temp -40 res typical cap typical vdd 1.80 edges ss_hot}
        ss_cold_1v62   {process ss temp -40 res typical cap typical vdd 1.62 edges ss_hot}
        ff_hot_1v80    {process ff temp 125 res typical cap typical vdd 1.80 edges ff_cold}
        ff_hot_1v62    {process ff temp 125 res typical cap typical vdd 1.62 edges ff_cold}
        ss_hot_1v62    {process ss temp 125 res high cap high vdd 1.62 edges ss_hot}
        ff_cold_1v62   {process ff temp -40 res low cap low vdd 1.62 edges ff_cold}
        tt_1v62        {process tt temp 27 res typical cap typical vdd 1.62 edges tt}
        ss_hot_rclow   {process ss temp 125 res low cap low vdd 1.80 edges ss_hot}
        ff_cold_rchigh {process ff temp -40 res high cap high vdd 1.80 edges ff_cold}
    }
    # VTUNE grids of the trim: coarse, then fine around the crossing of fo.
    variable coarse {0.00 0.90 0.05}
    variable fine_step 0.005
}

proc cross::grid {lo hi step} {
    set vs {}
    for {set k 0} {$lo + $k * $step <= $hi + 1e-9} {incr k} { lappend vs [format %.4f [expr {$lo + $k * $step}]] }
    return $vs
}

# A corner's context: the design's levels, the case's supply, header and stored edges.
proc cross::ctx {d name c netlist dir jobs} {
    set ctx [heamix::bench::context $d [dict get $c edges] [dict get $c vdd] 4 0.3]
    dict set ctx corner $name
    dict set ctx jobs $jobs
    dict set ctx tclsh 1
    file mkdir $dir
    set hdr [file join $dir header_$name.spice]
    heamix::write_file $hdr [heamix::spice::corner_header [dict get $d kit] $name [dict filter $c key process temp res cap]]
    dict set ctx header [file normalize $hdr]
    dict set ctx netlist [file normalize $netlist]
    dict set ctx dir $dir
    heamix::bench::reset_tally
    return $ctx
}

# f0 over a VTUNE list: {vtune f0 ...}.
proc cross::f0s {ctx vs} {
    set out {}
    foreach v $vs p [heamix::bench::runs $ctx [lmap v $vs {heamix::bench::freerun_point $ctx $v}]] {
        lappend out $v [dict get $p fout]
    }
    return $out
}

# The VTUNE that puts f0 at fo: a coarse grid, then a fine one around its crossing.
proc cross::trim {ctx} {
    variable coarse
    variable fine_step
    set fo [dict get $ctx fo]
    set c [f0s $ctx [grid {*}$coarse]]
    set v [probe::crossing [dict keys $c] [dict values $c] $fo]
    set lo [expr {max(0.0, floor($v / $fine_step) * $fine_step - $fine_step)}]
    set f [f0s $ctx [grid $lo [expr {$lo + 3 * $fine_step}] $fine_step]]
    if {[catch {probe::crossing [dict keys $f] [dict values $f] $fo} v2]} { return $v }
    return $v2
}

proc cross::run_case {d name c netlist dir jobs} {
    set ctx [ctx $d $name $c $netlist [file join $dir $name] $jobs]
    set stored [dict get $ctx stored]
    if {![dict exists $stored lo] || ![dict exists $stored hi]} {
        heamix::fail "case $name: the dict stores no divide-by-4 edges at [dict get $c edges]"
    }
    puts "$name: [dict get $c process], [dict get $c temp] C, res [dict get $c res], cap [dict get $c cap], VDD [dict get $c vdd] V; runs in [dict get $ctx dir]"
    flush stdout
    if {[catch {trim $ctx} vt]} {
        puts "$name: no trim: $vt"
        return [dict create case $name trim "" f0 0 fin 0 lo 0 hi 0 idd 0 range ""]
    }
    dict set ctx trim $vt
    set fin [expr {4 * [dict get $ctx fo]}]
    set p [lindex [heamix::bench::runs $ctx [list [heamix::bench::point fin $fin 4 \
        settle [heamix::bench::bias_settle $ctx]]]] 0]
    set pf [lindex [heamix::bench::runs $ctx [list [heamix::bench::freerun_point $ctx $vt]]] 0]
    puts [heamix::bench::summary $name $fin $p [dict get $p folder]]
    set out [dict create case $name trim $vt f0 [dict get $pf fout] fin [dict get $p locked] \
        idd [dict get $p idd] lo 0 hi 0]
    dict set out range ""
    if {[dict get $p locked]} {
        set ic [dict get $p bias]
        set pts [lmap k {lo hi} { heamix::bench::point $k [dict get $stored $k] 4 ic $ic }]
        foreach k {lo hi} q [heamix::bench::runs $ctx $pts] {
            puts [heamix::bench::summary $name [dict get $stored $k] $q [dict get $q folder]]
            dict set out $k [dict get $q locked]
        }
        # A stored edge that does not lock: the band's own search from the stored edges
        # gives the band there, and its range.
        if {![dict get $out lo] || ![dict get $out hi]} {
            dict set ctx ic $ic
            set band [heamix::band::edges $fin [list heamix::bench::locked_at $ctx] $stored 1]
            lassign [heamix::band::figures $fin $band] range centre
            puts [format "%s: band %.4f to %.4f GHz, %.3f %%, centre %.3f %% from fin" $name \
                [expr {[dict get $band lo] / 1e9}] [expr {[dict get $band hi] / 1e9}] $range $centre]
            dict set out range $range
        }
    }
    return $out
}

proc cross::main {argv} {
    variable cases
    set names [lassign $argv netlist dir jobs]
    if {$netlist eq "" || $dir eq ""} {
        heamix::fail "usage: tclsh studies/corner_cross.tcl NETLIST DIR ?JOBS? ?CASE ...? (cases: [join [dict keys $cases] {, }])"
    }
    if {![file readable $netlist]} { heamix::fail "no netlist '$netlist'" }
    if {$jobs eq ""} { set jobs 6 }
    if {![llength $names]} { set names [dict keys $cases] }
    foreach n $names {
        if {![dict exists $cases $n]} { heamix::fail "unknown case '$n' (cases: [join [dict keys $cases] {, }])" }
    }
    set d [heamix::read [file join $::root designs ilfd4_sky130.dict]]
    set rows {}
    foreach n $names {
        set r [run_case $d $n [dict get $cases $n] $netlist [file normalize $dir] $jobs]
        set c [dict get $cases $n]
        lappend rows [format "| %-14s | %s | %4d | %-4s %-4s | %.2f | %s | %s | %s | %s | %s | %s |" $n \
            [dict get $c process] [dict get $c temp] [dict get $c res] [dict get $c cap] [dict get $c vdd] \
            [expr {[dict get $r trim] eq "" ? "none" : [format %.4f [dict get $r trim]]}] \
            [format %.4f [expr {[dict get $r f0] / 1e9}]] [format %.3f [expr {[dict get $r idd] * 1e3}]] \
            [join [lmap k {fin lo hi} { expr {[dict get $r $k] ? "locked" : "no"} }] " | "] \
            [expr {[dict get $r range] eq "" ? "-" : [format %.2f [dict get $r range]]}] [dict get $c edges]]
        flush stdout
    }
    puts "| case | process | temp C | res cap | VDD V | VTUNE V | f0 GHz | idd mA at fin | fin | stored low edge | stored high edge | band % where an edge failed | edges of |"
    puts "|---|---|---|---|---|---|---|---|---|---|---|---|---|"
    puts [join $rows \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {cross::main $argv} e]} {
        puts stderr $e
        exit 1
    }
}
