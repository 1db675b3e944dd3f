# ==============================================================================
# startup_gain_check.tcl  The bench's start-up gain against a one-stage DC sweep
# ==============================================================================
# tclsh studies/startup_gain_check.tcl DIR ?CORNERS?
# A second simulation of the free-running bench's start-up gain (the plan, section
# 4.2; heamix/freerun.tcl reads gm(M1) / (gds(M1) + gds(L1) + gds(C1) - gm(C1)) off
# the whole cell's operating point). Here stage 0 of designs/ilfd4_sky130.dict stands
# alone: its pair, triode loads and cross-coupled pair from the dict's sizes, its tail
# T_0 with the gate and X02 held at the whole cell's operating-point voltages, the
# next stage's pair (M1_1, M2_1) as its load, and its inputs at the ring's balanced
# common mode with a differential step of +/-0.5 mV. The gain is the change of the
# differential output over the input step, from two operating points. CORNERS
# defaults to 'tt ss_hot ff_cold'. Prints both readings and their ratio.

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require heamix

lassign $argv dir corners
if {$dir eq ""} {
    puts stderr "usage: tclsh studies/startup_gain_check.tcl DIR ?CORNERS?"
    exit 1
}
if {$corners eq ""} { set corners {tt ss_hot ff_cold} }
set d [heamix::read [file join $root designs ilfd4_sky130.dict]]
set facts [heamix::kit [dict get $d kit]]

# Each run folder gets the bench's .spiceinit (one thread, ngbehavior=hsa, which the
# kit's models are read under: without it ff_cold reads a gain of 8.56 against 8.11).
proc spiceinit {f} { heamix::spice::write_init $f }

# One instance line from the dict's sizes, as heamix::netlist writes it.
proc dev {d facts name role type pins} {
    set s [dict get $d sizes $role]
    set model [dict get $facts [expr {$type eq "n" ? "nfet" : "pfet"}]]
    format "X%s %s %s w=%s l=%s m=%d" $name $pins $model [dict get $s w] [dict get $s l] \
        [expr {[dict get $s nf] * [dict get $s m]}]
}

foreach c $corners {
    set f [file join $dir $c]
    file mkdir $f
    heamix::write_file [file join $f header.spice] [heamix::spice::header [dict get $d kit] $c]
    heamix::write_file [file join $f heamix_ilfd4.spice] [heamix::netlist::spice $d]
    set trim [dict get $d bias trim $c]
    set bias [dict get $d bias]
    # 1. the whole cell's operating point: the ring's common mode, GT0, X02, and the
    # bench's own gain reading from the same probes
    set n m[dict get $facts nfet]
    set p m[dict get $facts pfet]
    heamix::write_file [file join $f deck.sp] [subst {* heamix_ilfd4 operating point for the one-stage gain check, $c
.include [file join $f header.spice]
.include [file join $f heamix_ilfd4.spice]
VDD    VDD    0      [dict get $facts vdd]
IBIAS  VDD    IBIAS  [dict get $bias ibias]
VTUNE  VTUNE  0      $trim
V4P    IN4P   0      dc [dict get $bias input dc]
V4N    IN4N   0      dc [dict get $bias input dc]
V2P    IN2P   0      dc [dict get $bias input idle]
V2N    IN2N   0      dc [dict get $bias input idle]
X1 IN4P IN4N IN2P IN2N VTUNE IBIAS OUTP OUTN OUTQP OUTQN VDD 0 heamix_ilfd4
CLP OUTP 0 10f
CLN OUTN 0 10f
CLQP OUTQP 0 10f
CLQN OUTQN 0 10f
.control
set num_threads=1
op
set numdgt=12
let vcm = v(x1.out3n)
let vgt = v(x1.gt0)
let vx = v(x1.x02)
let g = @m.x1.xm1_0.$n\[gm\] / (@m.x1.xm1_0.$n\[gds\] + @m.x1.xl1_0.$p\[gds\] + @m.x1.xc1_0.$p\[gds\] - @m.x1.xc1_0.$p\[gm\])
echo "cell" > op.out
print vcm vgt vx g >> op.out
rusage time
.endc
.end
}]
    spiceinit $f
    lappend first $f
}
heamix::spice::run $first [llength $first]

proc read_op {path} {
    set fh [open $path r]
    set text [read $fh]
    close $fh
    set out {}
    foreach k {vcm vgt vx g} {
        if {![regexp -line "^$k = ($::heamix::number)\$" $text -> v]} { heamix::fail "$path: no '$k = number'" }
        dict set out $k $v
    }
    return $out
}

# 2. stage 0 alone, its inputs at the common mode +/- 0.25 mV a side, twice (step +1 and -1)
set second {}
foreach c $corners {
    set f [file join $dir $c]
    set op [read_op [file join $f op.out]]
    set stage [join [list \
        [dev $d $facts M1_0 M n "OUT0N INN S0 0"] \
        [dev $d $facts M2_0 M n "OUT0P INP S0 0"] \
        [dev $d $facts L1_0 L p "OUT0N VTUNE VDD VDD"] \
        [dev $d $facts L2_0 L p "OUT0P VTUNE VDD VDD"] \
        [dev $d $facts C1_0 C p "OUT0N OUT0P VDD VDD"] \
        [dev $d $facts C2_0 C p "OUT0P OUT0N VDD VDD"] \
        [dev $d $facts T_0 T n "S0 GT X 0"] \
        [dev $d $facts M1_1 M n "N1N OUT0P S1 0"] \
        [dev $d $facts M2_1 M n "N1P OUT0N S1 0"]] \n]
    foreach sense {1 -1} tag {up down} {
        set g [file join $f $tag]
        file mkdir $g
        set dv [expr {$sense * 0.25e-3}]
        heamix::write_file [file join $g deck.sp] [subst {* stage 0 of heamix_ilfd4 alone, differential input step $sense x 0.5 mV, $c
.include [file join $f header.spice]
VDD    VDD    0      [dict get $facts vdd]
VTUNE  VTUNE  0      $trim
* the tail's gate and X02 at the whole cell's operating point
VGT    GT     0      [dict get $op vgt]
VX     X      0      [dict get $op vx]
* inputs at the ring's balanced common mode; M2_0's gate INP, M1_0's gate INN
VINP   INP    0      [expr {[dict get $op vcm] + $dv}]
VINN   INN    0      [expr {[dict get $op vcm] - $dv}]
* the next stage's pair as the load, its drains at the common mode, its tail held
VN1N   N1N    0      [dict get $op vcm]
VN1P   N1P    0      [dict get $op vcm]
VS1    S1     0      0.33
$stage
.control
set num_threads=1
op
set numdgt=12
let vod = v(out0p) - v(out0n)
echo "stage" > op.out
print vod >> op.out
rusage time
.endc
.end
}]
        spiceinit $g
        lappend second $g
    }
}
heamix::spice::run $second [llength $second]

foreach c $corners {
    set f [file join $dir $c]
    set op [read_op [file join $f op.out]]
    set vod {}
    foreach tag {up down} {
        set fh [open [file join $f $tag op.out] r]
        set text [read $fh]
        close $fh
        if {![regexp -line "^vod = ($::heamix::number)\$" $text -> v]} { heamix::fail "$f/$tag: no 'vod = number'" }
        lappend vod $v
    }
    set gain [expr {([lindex $vod 0] - [lindex $vod 1]) / 1e-3}]
    puts [format "%s: bench reading gm / g_out %.3f; one stage alone, dVout / dVin over +/-0.5 mV %.3f (outputs %+.4f and %+.4f mV); ratio %.4f" \
        $c [dict get $op g] $gain [expr {1e3 * [lindex $vod 0]}] [expr {1e3 * [lindex $vod 1]}] \
        [expr {$gain / [dict get $op g]}]]
}
