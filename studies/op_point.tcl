# ==============================================================================
# op_point.tcl  The divider's operating point at balance
# ==============================================================================
# tclsh studies/op_point.tcl NETLIST IBIAS VTUNE DIR ?CORNER?
# An ngspice operating point of the cell in NETLIST (a schematic netlist of
# heamix_ilfd4) with IBIAS and VTUNE as given, the inputs on 0.9 V and 1.8 V idle
# levels (at DC a coupling capacitor carries no current, so the levels do not
# matter), at CORNER (default tt): the supply current, the bias and stage nodes,
# and drain current, vdsat, gm and gds of stage 0's pair device M1_0, its tail
# T_0 and the divide-by-4 device I4P. The redesign record (doc/redesign.md,
# section 2) reads the first and the second cell with it.

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require heamix

lassign $argv netlist ibias vtune dir corner
if {$netlist eq "" || $ibias eq "" || $vtune eq "" || $dir eq ""} {
    puts stderr "usage: tclsh studies/op_point.tcl NETLIST IBIAS VTUNE DIR ?CORNER?"
    exit 1
}
if {$corner eq ""} { set corner tt }
if {[catch {
    if {![file readable $netlist]} { heamix::fail "no netlist '$netlist'" }
    set ib [heamix::value $ibias ibias A]
    set vt [heamix::value $vtune vtune V]
    file mkdir $dir
    heamix::write_file [file join $dir header.spice] [heamix::spice::header sky130 $corner]
} e]} {
    puts stderr $e
    exit 1
}
set nodes {ibias x1.g4p x1.gt0 x1.xr x1.x02 x1.s0 x1.out0p}
set devs {xm1_0 nfet xt_0 nfet xi4p nfet}
set prints [list "print -i(vdd) [join [lmap n $nodes {format v(%s) $n}]]"]
foreach {dev t} $devs {
    set m "@m.x1.$dev.msky130_fd_pr__${t}_01v8"
    lappend prints "print ${m}\[id\] ${m}\[vdsat\] ${m}\[gm\] ${m}\[gds\]"
}
heamix::write_file [file join $dir op.sp] "* heamix_ilfd4 operating point at balance, $corner
* Written by studies/op_point.tcl.
.include [file normalize [file join $dir header.spice]]
.include [file normalize $netlist]
VDD    VDD    0      1.8
IBIAS  VDD    IBIAS  $ib
VTUNE  VTUNE  0      $vt
V4P    IN4P   0      0.9
V4N    IN4N   0      0.9
V2P    IN2P   0      1.8
V2N    IN2N   0      1.8
X1 IN4P IN4N IN2P IN2N VTUNE IBIAS OUTP OUTN OUTQP OUTQN VDD 0 heamix_ilfd4
.control
set num_threads=1
op
[join $prints \n]
.endc
.end
"
heamix::write_file [file join $dir .spiceinit] "set ngbehavior=hsa\nset ng_nomodcheck\n"
if {[catch {exec env SPICE_USERINIT_DIR=[file normalize $dir] sh -c "cd '$dir' && ngspice -b op.sp" 2>@1} out]} {
    puts stderr "op_point: ngspice failed: [lindex [split $out \n] end]"
    exit 1
}
set got 0
foreach line [split $out \n] {
    if {[regexp {^\s*(\S+) = (\S+)$} $line -> k v] && ![string match *analysis* $k]} {
        puts [format "%-48s %s" $k $v]
        incr got
    }
}
if {$got != [llength $nodes] + 1 + 4 * [llength $devs] / 2} {
    puts stderr "op_point: read $got values, not [expr {[llength $nodes] + 1 + 2 * [llength $devs]}] (ngspice output in $dir)"
    exit 1
}
