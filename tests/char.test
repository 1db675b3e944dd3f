# ==============================================================================
# char.test  Tests of the characterisation: its deck, parser, lookup, cache and second simulations
# ==============================================================================

package require tcltest 2
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require heamix
source [file join $root tests helpers.tcl]

# One ngspice run's output: the deck of sky130 tt at 0.3 V steps (tests/cases/char_fixture.tcl).
set fixture [file join $root tests cases char_sky130_tt_coarse.out]

# A copy of the fixture with one edit (a string map on its text), in a scratch folder.
proc edited {tag map} {
    set dir [scratch char-$tag]
    set f [open $::fixture r]; set text [read $f]; close $f
    set path [file join $dir char.out]
    set f [open $path w]; puts -nonewline $f [string map $map $text]; close $f
    return $path
}

proc read_error {path} {
    if {![catch {heamix::char::read $path} msg]} { return "read: no error" }
    return $msg
}

# ------------------------------------------------------------------------------
# Parser
# ------------------------------------------------------------------------------

# The fixture's grid and one row read by eye (line 24): vgs 1.5 V, vds 0.6 V, n2_id 5.5809401e-04.
test char-1.1 {the fixture reads to its grid, its kinds and a value read from its text} -body {
    set t [heamix::char::read $fixture]
    list [dict get $t kinds] [dict get $t body_kind] [dict get $t iv x] [dict get $t iv y] \
        [dict get $t body y] [format %.5e [heamix::char::at [dict get $t iv] n2_id 1.5 0.6]] \
        [format %.4e [dict get $t mim]]
} -result {{n2 n1 n042 p1} n2 {0.0 0.3 0.6 0.9 1.2 1.5 1.8} {0.0 0.3 0.6 0.9 1.2 1.5 1.8} {0.0 0.3 0.6} 5.58094e-04 1.0224e-13}

test char-1.2 {a missing column fails in one line naming it} -body {
    set p [edited nocol {" p1_gm " " p1_xx "}]
    error_names [read_error $p] [list p1_gm $p]
} -cleanup { file delete -force [file dirname $p] } -result ok

test char-1.3 {a garbled number fails in one line naming its line} -body {
    set p [edited garbled {"5.5809401e-04" "5.58x9401e-04"}]
    error_names [read_error $p] [list "5.58x9401e-04" "line 24" $p]
} -cleanup { file delete -force [file dirname $p] } -result ok

test char-1.4 {an empty file fails in one line} -body {
    set dir [scratch char-empty]
    set p [file join $dir char.out]
    close [open $p w]
    error_names [read_error $p] [list empty $p]
} -cleanup { file delete -force $dir } -result ok

test char-1.5 {a missing file fails in one line naming it} -body {
    error_names [read_error /nonexistent/char.out] {/nonexistent/char.out}
} -result ok

test char-1.6 {a run that stopped before its closing 'end' fails} -body {
    set p [edited noend {"\nend\n" "\n"}]
    error_names [read_error $p] [list end $p]
} -cleanup { file delete -force [file dirname $p] } -result ok

# With its section line gone, the MIM's line reads as a short row of the body table.
test char-1.7 {a run with no MIM section fails naming the line} -body {
    set p [edited nomim {"table mim\n" ""}]
    error_names [read_error $p] [list "line 77" $p]
} -cleanup { file delete -force [file dirname $p] } -result ok

test char-1.8 {a row with a number missing fails naming its line} -body {
    set p [edited short {"  5.5809401e-04 " " "}]
    error_names [read_error $p] [list line numbers $p]
} -cleanup { file delete -force [file dirname $p] } -result ok

# ------------------------------------------------------------------------------
# Lookup
# ------------------------------------------------------------------------------

# A 2 x 2 grid: q = 1, 2 (x = 0, 1 at y = 0) and 3, 5 (at y = 1). At (0.5, 0.5) the
# bilinear mean is (1 + 2 + 3 + 5) / 4 = 2.75; at (0.25, 0) 1 + 0.25 = 1.25; outside the
# grid the edge holds: (2, 1) reads 5.
test char-2.1 {bilinear lookup at hand-computed points, held at the grid's edge} -body {
    set g {x {0.0 1.0} y {0.0 1.0} q {v {1.0 2.0 3.0 5.0}}}
    list [heamix::char::at $g v 0.5 0.5] [heamix::char::at $g v 0.25 0.0] [heamix::char::at $g v 2.0 1.0] \
        [heamix::char::at $g v -1.0 -1.0]
} -result {2.75 1.25 5.0 1.0}

# ------------------------------------------------------------------------------
# Deck and cache
# ------------------------------------------------------------------------------

test char-3.1 {the deck names every kind and probe through the kit's file} -body {
    set deck [heamix::char::deck sky130 tt]
    list [regexp {Xn2 +vd vg 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15} $deck] \
        [regexp {Xp1 +pd pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15} $deck] \
        [regexp {let p1_cgg = @m.xp1.msky130_fd_pr__pfet_01v8\[cgg\] \+ @m.xp1.msky130_fd_pr__pfet_01v8\[cgdo\] \+ @m.xp1.msky130_fd_pr__pfet_01v8\[cgso\]} $deck] \
        [regexp {dc VG 0 1.8 0.05 VD 0 1.8 0.1} $deck] [regexp {XCM +cm 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7} $deck]
} -result {1 1 1 1 1}

test char-3.2 {an unknown kit and an unknown corner fail before any run} -body {
    list [error_names [catch {heamix::char::tables nokit tt} m; set m] {nokit}] \
        [error_names [catch {heamix::char::tables sky130 hot} m; set m] {hot}]
} -result {ok ok}

# The cache: one run per corner when cold, none when warm, one again for a run that
# no longer reads; the key names the kit and corner and no machine's folders.
test char-3.3 {cold, warm and spoiled cache: runs made 1, 0, 1} -setup {
    set dir [scratch char-cache]
} -body {
    heamix::char::tables sky130 tt $dir cold
    heamix::char::tables sky130 tt $dir warm
    set f [lindex [glob -directory $dir sky130_tt_*] 0]
    set h [open [file join $f char.out] a]; puts $h garbage; close $h
    heamix::char::tables sky130 tt $dir spoiled
    list $cold $warm $spoiled [regexp {^sky130_tt_[0-9a-f]{8}$} [file tail $f]] \
        [expr {[string first $::env(PDK_ROOT) [file tail $f]] < 0}]
} -cleanup { file delete -force $dir } -result {1 0 1 1 1}

# ------------------------------------------------------------------------------
# Second simulations
# ------------------------------------------------------------------------------

# gm of one finger of n2 at vgs 0.9 V, vds 0.9 V, tt, against the slope of its drain
# current over a DC sweep of 0.89 to 0.91 V: within 5 %, which a factor of 2 or a table
# read at the wrong level misses.
test char-4.1 {gm from the probes against the slope of a DC sweep of the drain current} -setup {
    set dir [scratch char-gm]
} -body {
    set t [dict get [heamix::char::tables sky130 tt] tt]
    set gm [heamix::char::at [dict get $t iv] n2_gm 0.9 0.9]
    heamix::write_file [file join $dir header.spice] [heamix::spice::header sky130 tt]
    heamix::write_file [file join $dir deck.sp] "* gm by the slope of a DC sweep
.include header.spice
VG g 0 0.9
VD d 0 0.9
XN d g 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15
.control
set num_threads=1
dc VG 0.89 0.91 0.01
let slope = (i(vd)\[0\] - i(vd)\[2\]) / 0.02
echo \"heamix gm slope 1\" > slope.out
print slope >> slope.out
.endc
.end
"
    heamix::spice::run [list $dir] 1
    set f [open [file join $dir slope.out]]; set text [read $f]; close $f
    regexp {slope = (\S+)} $text -> slope
    list [expr {abs($gm / $slope - 1) < 0.05}] [format %.3g $gm] [format %.3g $slope]
} -cleanup { file delete -force $dir } -match glob -result {1 *}

# The ring node OUT0P of the signed-off cell at its tt trim: the model's capacitance of
# the devices on it (node_c less the wiring estimate and the Miller excess, since the AC
# run holds every other node) against the admittance of an AC run at 1 GHz of the same
# devices at the model's operating point: within 10 % (the model's BSIM4 cgg without its
# overlaps read 37 % low on the next pair's gate here, which this case caught).
test char-4.2 {a ring node's capacitance against an AC run's admittance} -setup {
    set dir [scratch char-node]
} -body {
    set d0 [heamix::read [file join $root designs ilfd4_sky130.dict]]
    set t [dict get [heamix::char::tables sky130 tt] tt]
    set d [heamix::model::design [heamix::kit sky130] [dict get $d0 sizes] 175e-6]
    set vt 0.6023
    set p [heamix::model::op $t $d $vt]
    set c_dev [expr {[dict get $p c_node] - [dict get $d wire] - [dict get $p c_miller]}]
    set vcm [dict get $p vcm]
    set vs [dict get $p vs]
    set vbo [heamix::model::solve [list apply {{t d vb vcm x} {
        expr {[heamix::model::role_id $t $d BF [expr {$vcm - $x}] [expr {1.8 - $x}]] - [heamix::model::role_id $t $d BS $vb $x]}
    }} $t $d [dict get $p vb] $vcm] 0.0 $vcm -1]
    set n sky130_fd_pr__nfet_01v8
    set pf sky130_fd_pr__pfet_01v8
    heamix::write_file [file join $dir header.spice] [heamix::spice::header sky130 tt]
    heamix::write_file [file join $dir deck.sp] "* OUT0P's devices, every other node held at the model's levels
.include header.spice
VN node 0 dc $vcm ac 1
VCM cm 0 $vcm
VON on 0 $vcm
VS s 0 $vs
VT vt 0 $vt
VDD vdd 0 1.8
VBO bo 0 $vbo
XM1 node cm s 0 $n w=2 l=0.15 m=4
XL1 node vt vdd vdd $pf w=1 l=0.15 m=4
XC1 node on vdd vdd $pf w=1 l=0.15 m=2
XC2 on node vdd vdd $pf w=1 l=0.15 m=2
XMN cm node s 0 $n w=2 l=0.15 m=4
XBF vdd node bo 0 $n w=1 l=0.15 m=1
.control
set num_threads=1
ac lin 1 1e9 1e9
let c = -imag(i(vn)) / (2 * pi * 1e9)
echo \"heamix node c 1\" > node.out
print c >> node.out
.endc
.end
"
    heamix::spice::run [list $dir] 1
    set f [open [file join $dir node.out]]; set text [read $f]; close $f
    regexp {c = (\S+)} $text -> c_ac
    list [expr {abs($c_dev / $c_ac - 1) < 0.10}] [format %.3g $c_dev] [format %.3g $c_ac]
} -cleanup { file delete -force $dir } -match glob -result {1 *}

cleanupTests
