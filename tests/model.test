# ==============================================================================
# model.test  Tests of the sizing model: each relation against a hand calculation
# ==============================================================================
# Each relation at one point, its numbers written out; then the operating point on the
# characterisation against an ngspice operating point of the signed-off cell.

package require tcltest 2
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require heamix
source [file join $root tests helpers.tcl]

proc near {a b {rel 1e-4}} { expr {abs($a - $b) <= $rel * abs($b)} }

# ------------------------------------------------------------------------------
# Relations
# ------------------------------------------------------------------------------

# R = 5 kOhm, C = 40 fF: t_d = 0.69 x 5e3 x 40e-15 = 138 ps; f0 = 1 / (2 x 4 x 138 ps) = 905.80 MHz.
test model-1.1 {stage delay and f0 of four stages} -body {
    set td [heamix::model::delay 5e3 40e-15]
    list [near $td 138e-12] [near [heamix::model::f0 $td] 905.797e6]
} -result {1 1}

# g_out = 0.1 + 0.1 + 0.01 - 0.02 = 0.19 mS; gain 1.6 mS / 0.2 mS = 8; a stage whose g_out
# is not positive has no g_m R: 0.
test model-1.2 {output conductance and stage gain, and a latching stage} -body {
    list [near [heamix::model::g_out 0.1e-3 0.1e-3 0.02e-3 0.01e-3] 0.19e-3] \
        [near [heamix::model::gain 1.6e-3 0.2e-3] 8.0] [heamix::model::gain 1.6e-3 -1e-6] \
        [heamix::model::gain 1.6e-3 0.0]
} -result {1 1 0.0 0.0}

# 1 / cos(pi/4) = 1.414214: the least gain a four-stage ring starts with.
test model-1.3 {the start-up gain a four-stage ring needs} -body {
    near [heamix::model::gain_min 4] 1.414214
} -result 1

# K = 1/pi = 0.318310; K x 2 stages x eta 0.3 = 0.190986 of f0; the band, span over
# centre, twice that: 38.197 %.
test model-1.4 {ring factor, half range and lock range} -body {
    set k [heamix::model::ring_factor]
    set h [heamix::model::half_range $k 2 0.3]
    list [near $k 0.318310] [near $h 0.190986] [near [heamix::model::range_pct $h] 38.1972]
} -result {1 1 1}

# 0.3 V peak differential: 0.15 V a side, through 100 fF onto a 25 fF gate: 0.12 V.
test model-1.5 {gate drive through a coupling capacitor} -body {
    near [heamix::model::gate_drive 0.3 100e-15 25e-15] 0.12
} -result 1

# 0.1 mA at fo against (4/pi) x 0.3 mA = 0.381972 mA: eta 0.261799.
test model-1.6 {injection ratio against the switched tail current} -body {
    near [heamix::model::eta 0.1e-3 0.3e-3] 0.261799
} -result 1

# c21 = 4/(3 pi) = 0.424413.
test model-1.7 {conversion of a 2 fo tail current to fo by hard switching} -body {
    near $heamix::model::c21 0.424413
} -result 1

# g_sw 4 mS, g_bal 3 mS: (4 - 3) / (2 x 7) = 0.0714286, the same either way round (the
# share's swing has no sign); no conductance at all: 0.
test model-1.8 {c42 from the tail's conductance at the two S levels} -body {
    list [near [heamix::model::c42 4e-3 3e-3] 0.0714286] [near [heamix::model::c42 3e-3 4e-3] 0.0714286] \
        [heamix::model::c42 0.0 0.0]
} -result {1 1 0.0}

# Two tails of 3.5 mS against I4's 7 mS: 7 / (7 + 7) = 0.5; with I4 at 21 mS, 0.25.
test model-1.9 {share of the divide-by-4 current entering the tails} -body {
    list [near [heamix::model::x_share 3.5e-3 7e-3] 0.5] [near [heamix::model::x_share 3.5e-3 21e-3] 0.25]
} -result {1 1}

# I_T 0.3 mA, gm 1.5 mS: the pair steers over 2 x 0.3 / 1.5 = 0.4 V; an input of 1.0 V
# peak at 1 GHz crosses it at 2 pi x 1e9 x 1.0 V/s, in 63.66 ps, 0.127324 of a half period.
test model-1.10 {the crossing window's share of a half period} -body {
    near [heamix::model::crossing_duty 0.3e-3 1.5e-3 1.0 1e9] 0.127324
} -result 1

# duty 0.127324: x = 0.4; sinc(0.8) = 0.717356 / 0.8 = 0.896695, sinc(0.4) = 0.389418 / 0.4
# = 0.973546: ratio 0.921060; a window of no width: 1.
test model-1.11 {the crossing pulses' 4 fo component against their 2 fo component} -body {
    list [near [heamix::model::pulse_ratio 0.127324] 0.921060] [heamix::model::pulse_ratio 0.0]
} -result {1 1.0}

# 10 + 3 + 0.9 + 0.5 + 1.7 + 1.1 + 4 + 16.5 = 37.7 fF.
test model-1.12 {ring node capacitance} -body {
    near [heamix::model::node_c 10e-15 3e-15 0.9e-15 0.5e-15 1.7e-15 1.1e-15 4e-15 16.5e-15] 37.7e-15
} -result 1

# 4 x 0.3 + 0.175 + 8 x 0.0136 = 1.4838 mA.
test model-1.13 {supply current: four tails, the reference, eight buffers} -body {
    near [heamix::model::idd 0.3e-3 0.175e-3 0.0136e-3] 1.4838e-3
} -result 1

# The Miller factors: a span of two antiphase nodes 2; a pair device's gate and the next
# stage's inverted output 135 degrees apart: |1 - exp(j 135 deg)| = sqrt((1 + 0.707107)^2
# + 0.707107^2) = 1.847759.
test model-1.14 {the Miller factors of the overlaps} -body {
    list $heamix::model::miller_cross [near $heamix::model::miller_pair 1.847759]
} -result {2.0 1}

# False position with the bracket held: the root of x^2 - 2 on 0..2 (rising) and of
# 2 - x^2 (falling), to 1e-6 of the span; a function that keeps one sign holds the end.
test model-1.15 {the level solver, rising, falling and one-signed} -body {
    list [near [heamix::model::solve {apply {x { expr {$x * $x - 2} }}} 0.0 2.0] 1.414214 1e-5] \
        [near [heamix::model::solve {apply {x { expr {2 - $x * $x} }}} 0.0 2.0 -1] 1.414214 1e-5] \
        [heamix::model::solve {apply {x { expr {$x + 1} }}} 0.0 2.0] \
        [heamix::model::solve {apply {x { expr {$x - 5} }}} 0.0 2.0]
} -result {1 1 0.0 2.0}

test model-1.16 {a device whose finger is no characterised kind fails naming it} -body {
    set s [dict get [heamix::read [file join $root designs ilfd4_sky130.dict]] sizes]
    dict set s M w 3
    catch {heamix::model::design [heamix::kit sky130] $s 175e-6} m
    error_names $m {M {w 3} sky130}
} -result ok

# ------------------------------------------------------------------------------
# The operating point against ngspice
# ------------------------------------------------------------------------------

# The signed-off cell at 175 uA and VTUNE 0.6023 V, tt: the model's balance against
# ngspice's operating point of the whole schematic netlist (studies/op_point.tcl reads the
# same): tail current, output common mode and supply current within 3 %, S0 and the pair's
# gm within 5 %, X02 (a node near 70 mV) within 12 %, about 8 mV.
test model-2.1 {the model's operating point against an ngspice operating point of the cell} -setup {
    set dir [scratch model-op]
} -body {
    set d0 [heamix::read [file join $root designs ilfd4_sky130.dict]]
    set t [dict get [heamix::char::tables sky130 tt] tt]
    set p [heamix::model::op $t [heamix::model::design [heamix::kit sky130] [dict get $d0 sizes] 175e-6] 0.6023]
    heamix::write_file [file join $dir header.spice] [heamix::spice::header sky130 tt]
    set cell [file join $dir cell.spice]
    heamix::netlist::write $d0 $cell
    set m "@m.x1.xt_0.msky130_fd_pr__nfet_01v8"
    set g "@m.x1.xm1_0.msky130_fd_pr__nfet_01v8"
    heamix::write_file [file join $dir deck.sp] "* the cell at balance
.include header.spice
.include cell.spice
VDD VDD 0 1.8
IBIAS VDD IBIAS 175e-6
VTUNE VTUNE 0 0.6023
V4P IN4P 0 0.9
V4N IN4N 0 0.9
V2P IN2P 0 1.8
V2N IN2N 0 1.8
X1 IN4P IN4N IN2P IN2N VTUNE IBIAS OUTP OUTN OUTQP OUTQN VDD 0 heamix_ilfd4
.control
set num_threads=1
op
set numdgt=8
echo \"heamix op 1\" > op.out
let it = ${m}\[id\]
let gm = ${g}\[gm\]
let idd = -i(vdd)
let vcm = v(x1.out0p)
let vs = v(x1.s0)
let vx = v(x1.x02)
print it gm idd vcm vs vx >> op.out
.endc
.end
"
    heamix::spice::run [list $dir] 1
    set f [open [file join $dir op.out]]; set text [read $f]; close $f
    foreach k {it gm idd vcm vs vx} { regexp "$k = (\\S+)" $text -> sim($k) }
    set out {}
    foreach {k mk tol} {it it 0.03 vcm vcm 0.03 vs vs 0.05 vx vx 0.12 idd idd 0.03 gm gm_m 0.05} {
        lappend out [list $k [expr {abs([dict get $p $mk] / $sim($k) - 1) <= $tol}]]
    }
    set out
} -cleanup { file delete -force $dir } -result {{it 1} {vcm 1} {vs 1} {vx 1} {idd 1} {gm 1}}

cleanupTests
