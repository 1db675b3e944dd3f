# ==============================================================================
# size.test  Tests of heamix::size: its words, its bounds, its picks and its dict
# ==============================================================================
# The bounds' requests were found by running the loop on requests a few per cent apart
# while these tests were written: each pair is just past the bound and just inside it (the
# inside request may stop at another bound, but never at this one). A change to the loop
# or the model that moves a bound fails the pair, and the pair is found again.

package require tcltest 2
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require heamix
source [file join $root tests helpers.tcl]

# The error of a request, and whether it wrote its -o file.
proc size_error {args} {
    set dir [scratch size-err]
    set o [file join $dir out.dict]
    set code [catch {heamix::size {*}$args -o $o} msg]
    set wrote [file exists $o]
    file delete -force $dir
    if {!$code} { return "no error" }
    expr {$wrote ? "wrote a file: $msg" : $msg}
}

# A request that must be met: the dict it returns, written to -o in a scratch folder.
proc size_ok {tag args} {
    set dir [scratch size-$tag]
    set d [heamix::size {*}$args -o [file join $dir out.dict]]
    file delete -force $dir
    return $d
}

# ------------------------------------------------------------------------------
# Words
# ------------------------------------------------------------------------------

test size-1.1 {an unknown kit is one line naming it, nothing written} -body {
    error_names [size_error -kit nokit -ratio 4 -fin 4e9 -idd 3m] {nokit}
} -result ok

test size-1.2 {-ratio 3 names the word} -body {
    error_names [size_error -kit sky130 -ratio 3 -fin 4e9 -idd 3m] {-ratio 3}
} -result ok

test size-1.3 {-ratio 8 is a later release, naming its row} -body {
    error_names [size_error -kit sky130 -ratio 8 -fin 4e9 -idd 3m] {-ratio 8 unbuilt:ilfd8_sky130}
} -result ok

test size-1.4 {a missing -fin names it} -body {
    error_names [size_error -kit sky130 -ratio 4 -idd 3m] {-fin}
} -result ok

test size-1.5 {-fin -4e9 names the word} -body {
    error_names [size_error -kit sky130 -ratio 4 -fin -4e9 -idd 3m] {-fin -4e9}
} -result ok

test size-1.6 {-idd 0 names the word} -body {
    error_names [size_error -kit sky130 -ratio 4 -fin 4e9 -idd 0] {-idd 0}
} -result ok

test size-1.7 {an unknown option names it} -body {
    error_names [size_error -kit sky130 -ratio 4 -fin 4e9 -idd 3m -speed fast] {-speed}
} -result ok

test size-1.8 {-kit sg13g2 is not built yet, naming its rows} -body {
    error_names [size_error -kit sg13g2 -ratio 4 -fin 8e9 -idd 3m] {sg13g2 unbuilt:heamix_size unbuilt:ilfd4_sg13g2}
} -result ok

test size-1.9 {-block ringvco is not built yet, naming its rows} -body {
    error_names [size_error -kit sky130 -block ringvco -ratio 4 -fin 4e9 -idd 3m] {ringvco unbuilt:heamix_size unbuilt:ringvco_sky130}
} -result ok

test size-1.10 {an unknown block, a missing -kit, -ratio and -idd each name their word} -body {
    list [error_names [size_error -kit sky130 -block mixer -ratio 4 -fin 4e9 -idd 3m] {mixer}] \
        [error_names [size_error -ratio 4 -fin 4e9 -idd 3m] {-kit}] \
        [error_names [size_error -kit sky130 -fin 4e9 -idd 3m] {-ratio}] \
        [error_names [size_error -kit sky130 -ratio 4 -fin 4e9] {-idd}]
} -result {ok ok ok ok}

test size-1.11 {a garbled -fin, a -fin out of range and a -fin with a lone M name the word} -body {
    list [error_names [size_error -kit sky130 -ratio 4 -fin 4abc -idd 3m] {-fin 4abc}] \
        [error_names [size_error -kit sky130 -ratio 4 -fin 4e12 -idd 3m] {-fin 4e12}] \
        [error_names [size_error -kit sky130 -ratio 4 -fin 4000M -idd 3m] {-fin 4000M}]
} -result {ok ok ok}

# A folder that cannot take the file: a plain file standing where the folder would be
# (a read-only folder would not stop root, who runs CI on some machines).
test size-1.12 {a bad -name, a folder as -o and a folder that cannot be made each name the word} -setup {
    set dir [scratch size-o]
    close [open [file join $dir plain] w]
} -body {
    list [error_names [size_error -kit sky130 -ratio 4 -fin 4e9 -idd 3m -name 9lives] {9lives}] \
        [error_names [catch {heamix::size -kit sky130 -ratio 4 -fin 4e9 -idd 3m -o $dir} m; set m] [list $dir]] \
        [error_names [catch {heamix::size -kit sky130 -ratio 4 -fin 4e9 -idd 3m -o [file join $dir plain x.dict]} m; set m] [list plain]] \
        [file exists [file join $dir plain x.dict]]
} -cleanup {
    file delete -force $dir
} -result {ok ok ok 0}

# -idd within the kit's plausible currents (heamix/kits/sky130.tcl, size idd: 0.1 mA to
# 30 mA), checked before any characterisation runs: a current with its scale word forgotten
# (3 A for 3 mA) is refused by name at once; 1e9 A used to reach the default name and blame a
# -name never typed. Just past and just inside each end.
foreach {tag word want} {
    amps       3        {-idd '3' {0.1 to 30 mA}}
    giga       1e9      {-idd '1e9' {0.1 to 30 mA}}
    over       30.01m   {-idd '30.01m'}
    under      99.9u    {-idd '99.9u'}
} {
    test size-1.idd_$tag "-idd $word is refused at once, naming it and the kit's range" -body {
        set m [size_error -kit sky130 -ratio 4 -fin 4e9 -idd $word]
        list [error_names $m $want] [string first -name $m] [string first "cannot be met" $m]
    } -result {ok -1 -1}
}
test size-1.idd_inside {-idd at each end of the kit's range passes its check} -body {
    set facts [heamix::kit sky130]
    list [heamix::size::idd_word 30m $facts] [heamix::size::idd_word 0.1m $facts]
} -result {0.03 0.0001}

# A request that cannot be met reads 'heamix: the request cannot be met: BOUND: ...',
# one prefix, not 'heamix: heamix::size: ...'; a missing -kit names size once too.
test size-1.prefix {the bound's line and a missing word's line carry one prefix} -body {
    set a [size_error -kit sky130 -ratio 4 -fin 4e9 -idd 1.25m]
    set b [size_error -ratio 4 -fin 4e9 -idd 3m]
    list [string match "heamix: the request cannot be met: current: *" $a] \
        [regexp {heamix::size} $a] [string match "heamix: size needs -kit *" $b]
} -result {1 0 1}

# -o outside the project: the line that says where the dict went prints its whole path,
# not its file name alone.
test size-1.o_outside {-o outside the project prints the path written} -setup {
    set dir [file join [file dirname $root] heamix-size-out-[pid]]
    file delete -force $dir
} -body {
    set o [file join $dir x.dict]
    set out [exec tclsh [file join $root heamix main.tcl] size "-kit sky130 -ratio 4 -fin 4e9 -idd 3m" $o]
    list [regexp -line "^heamix::size: wrote [string map {. \\.} [file normalize $o]]\$" $out] [file isfile $o]
} -cleanup {
    file delete -force $dir
} -result {1 1}

# A folder that refuses new files (immutable, which stops root too): -o into it is one line
# naming the folder, before any run.
test size-1.o_readonly {-o into a folder that refuses files fails naming it, nothing written} -setup {
    set dir [readonly_dir size-ro]
} -body {
    set o [file join $dir x.dict]
    set r [catch {heamix::size -kit sky130 -ratio 4 -fin 4e9 -idd 3m -o $o} m]
    list $r [error_names $m [list $dir {not writable}]] [file exists $o]
} -cleanup {
    unmark_dir $dir
} -result {1 ok 0}

# ------------------------------------------------------------------------------
# Bounds: just past and just inside
# ------------------------------------------------------------------------------

# current: two tail fingers draw 0.5045 mA at tt; 0.4 of -idd is the budget.
test size-2.1 {current: -idd 1.25m is past the bound} -body {
    error_names [size_error -kit sky130 -ratio 4 -fin 4e9 -idd 1.25m] {current:}
} -result ok

test size-2.2 {current: -idd 1.3m is inside it} -body {
    set m [size_error -kit sky130 -ratio 4 -fin 4e9 -idd 1.3m]
    list [string match "heamix:*" $m] [string match "*current:*" $m]
} -result {1 0}

# headroom: the tail's drain level S - X under 0.15 V at ff_cold for a slow ring.
test size-2.3 {headroom: -fin 1.2e9 is past the bound} -body {
    error_names [size_error -kit sky130 -ratio 4 -fin 1.2e9 -idd 3m] {headroom: ff_cold}
} -result ok

test size-2.4 {headroom: -fin 1.3e9 is inside it and met} -body {
    dict get [size_ok hr -kit sky130 -ratio 4 -fin 1.3e9 -idd 3m] fin
} -result 1.3e+09

# frequency: the ring at VTUNE 0.6 V with 64 load fingers reaches 10.73 GHz at tt with the
# tail the divide-by-2 band asks for.
test size-2.5 {frequency: -ratio 2 -fin 21.5e9 is past the bound} -body {
    error_names [size_error -kit sky130 -ratio 2 -fin 21.5e9 -idd 3m] {frequency: 10.7500 GHz}
} -result ok

test size-2.6 {frequency: -ratio 2 -fin 21e9 is inside it} -body {
    set m [size_error -kit sky130 -ratio 2 -fin 21e9 -idd 3m]
    list [string match "heamix:*" $m] [string match "*frequency:*" $m]
} -result {1 0}

# area: the estimate over 100 um x 100 um.
test size-2.7 {area: -idd 4.5m is past the bound} -body {
    error_names [size_error -kit sky130 -ratio 4 -fin 4e9 -idd 4.5m] {area: 100 um}
} -result ok

test size-2.8 {area: -idd 4m is inside it and met} -body {
    expr {[dict get [size_ok area -kit sky130 -ratio 4 -fin 4e9 -idd 4m] predicted area_um2] <= 10000}
} -result 1

# start-up: the gain at ss_hot at the range's lowest VTUNE under 1.6.
test size-2.9 {start-up: -fin 6.5e9 is past the bound} -body {
    error_names [size_error -kit sky130 -ratio 4 -fin 6.5e9 -idd 3m] {start-up: ss_hot 1.6}
} -result ok

test size-2.10 {start-up: -fin 6e9 is inside it and met, its gain at least 1.6} -body {
    expr {[dict get [size_ok su -kit sky130 -ratio 4 -fin 6e9 -idd 3m] predicted startup_gain] >= 1.6}
} -result 1

# injection: C4's plate widened up to the kit's largest, 30 um, on a candidate with the
# signed-off cell's counts (n 8, loads 4, I4 16, 7 um couplings, 175 uA). The band at 30 um
# at its worst corner, B: a target 0.1 % above B is past the bound, one 0.1 % below is met
# at 30 um or less. (Written first for the loop's first knob, I4's width: the model's band
# fell from 19.6 % at 16 fingers to 4.1 % at 64, so no width could be past the bound;
# the knob became C4.)
test size-2.11 {injection: a divide-by-4 target just past and just inside what C4 can give} -setup {
    set dir [scratch size-inj]
} -body {
    set req [heamix::size::request [list -kit sky130 -ratio 4 -fin 4e9 -idd 3m -o [file join $dir x.dict]]]
    set tables [heamix::char::tables sky130 {tt ss_hot ff_cold}]
    set ev [heamix::size::evaluate $req $tables 8 4 16 7 7 175e-6 1e9]
    set top [lindex [heamix::size::worst [heamix::size::evaluate $req $tables 8 4 16 7 30 175e-6 1e9] lock4] 1]
    set past [catch {heamix::size::size_c4 $req $tables $ev [expr {$top * 1.001}]} m]
    set inside [heamix::size::size_c4 $req $tables $ev [expr {$top * 0.999}]]
    list $past [error_names $m {injection: {divide-by-4 band} {30 um}}] \
        [expr {[dict get $inside c4] <= 30}] [expr {[lindex [heamix::size::worst $inside lock4] 1] >= $top * 0.999}]
} -cleanup { file delete -force $dir } -result {1 ok 1 1}

# ------------------------------------------------------------------------------
# Picks: unequal values in both orders
# ------------------------------------------------------------------------------

test size-3.1 {the worst band is the least, whichever corner comes first} -body {
    set a {corner {tt {lock4 {range_pct 20.0}} ss_hot {lock4 {range_pct 18.0}}}}
    set b {corner {ss_hot {lock4 {range_pct 18.0}} tt {lock4 {range_pct 20.0}}}}
    set c {corner {tt {lock4 {range_pct 17.0}} ss_hot {lock4 {range_pct 18.0}}}}
    list [heamix::size::worst $a lock4] [heamix::size::worst $b lock4] [heamix::size::worst $c lock4]
} -result {{ss_hot 18.0} {ss_hot 18.0} {tt 17.0}}

test size-3.2 {the most current is the greatest, whichever corner comes first} -body {
    set a {corner {tt {op {idd 1.2e-3}} ff_cold {op {idd 1.4e-3}}}}
    set b {corner {ff_cold {op {idd 1.4e-3}} tt {op {idd 1.2e-3}}}}
    set c {corner {tt {op {idd 1.5e-3}} ff_cold {op {idd 1.4e-3}}}}
    list [heamix::size::most_current $a] [heamix::size::most_current $b] [heamix::size::most_current $c]
} -result {{ff_cold 1.4e-3} {ff_cold 1.4e-3} {tt 1.5e-3}}

# trims 0.55, 0.62 and 0.70 V from vt_mid 0.6 V in 0.1 V steps, 0.1 V to spare:
# lo 0.6 -> 0.5 -> 0.4 (0.45 needs it), hi 0.6 -> 0.7 -> 0.8; the order of the trims
# does not matter.
test size-3.3 {the VTUNE range holds every trim with its margin} -body {
    list [heamix::size::vt_range {0.55 0.62 0.70} 1.8] [heamix::size::vt_range {0.70 0.55 0.62} 1.8] \
        [heamix::size::vt_range {0.05 1.75} 1.8]
} -result {{lo 0.4 hi 0.8} {lo 0.4 hi 0.8} {lo 0.0 hi 1.8}}

test size-3.4 {finger counts past 64 go into equal copies} -body {
    lmap n {1 64 65 130 200} { heamix::size::split_fingers $n }
} -result {{1 1} {64 1} {33 2} {44 3} {50 4}}

# The signed-off cell: 1037.784 um^2 of fingers and plates (each finger (w + 1)(l + 1),
# each MIM (w + 2)(l + 2), times its count in the cell), times 4.8: 4981.36 um^2, against
# its drawn 65.45 um x 76.82 um = 5027.9 um^2.
test size-3.5 {the area estimate of the signed-off cell by hand} -body {
    set s [dict get [heamix::read [file join $root designs ilfd4_sky130.dict]] sizes]
    format %.2f [heamix::size::area $s]
} -result 4981.36

# ------------------------------------------------------------------------------
# The dict
# ------------------------------------------------------------------------------

# The 4 GHz request: the dict reads back, carries every key the plan names, the
# netlist writer takes it, the lock bench's own checks of a design and a corner take it
# (no transient here: studies/model runs the benches on sized dicts), and the same
# request twice writes the same bytes. The model's trims go under predicted, where the
# bench starts its trim search, and bias trim stays empty; the model's wiring estimate
# (the kit's 16.5 fF a ring node) goes with them for -wiring to read.
test size-4.1 {the 4 GHz request writes a dict that the reader, the netlist writer and the bench take; twice the same bytes} -setup {
    set dir [scratch size-dict]
} -body {
    set a [file join $dir a.dict]
    set b [file join $dir b.dict]
    set d [heamix::size -kit sky130 -ratio 4 -fin 4e9 -idd 3m -o $a]
    heamix::size -kit sky130 -ratio 4 -fin 4e9 -idd 3m -o $b
    set fa [open $a]; set ta [read $fa]; close $fa
    set fb [open $b]; set tb [read $fb]; close $fb
    set r [heamix::read $a]
    set net [heamix::netlist::spice $r]
    set ctx [heamix::bench::context $r ss_hot 1.8 4 0.3]
    list [expr {$ta eq $tb}] [expr {[heamix::format_dict $r] eq [heamix::format_dict $d]}] [lsort [dict keys $r]] \
        [regexp {^# Generated by heamix::size -kit sky130 -ratio 4} $ta] [regexp {\.subckt heamix_ilfd4 } $net] \
        [dict get $ctx trim] [expr {[dict get $ctx trim_start] == [dict get $r predicted trim ss_hot]}] \
        [dict get $r bias trim] [dict keys [dict get $r predicted wiring]] \
        [lsort -unique [dict values [dict get $r predicted wiring]]] \
        [regexp {^ngspice-[0-9]} [dict get $r provenance ngspice]] [regexp {20[0-9][0-9]-} $ta]
} -cleanup { file delete -force $dir } -result {1 1 {bias block char fin format idd kit name predicted provenance ratio sizes} 1 1 {} 1 {} {OUT0P OUT0N OUT1P OUT1N OUT2P OUT2N OUT3P OUT3N} 1.65e-14 1 0}

cleanupTests
