# ==============================================================================
# probe.test  Tests of the redesign probe's readings (studies/redesign_probe.tcl)
# ==============================================================================
# The span it prints and the VTUNE it interpolates, on made-up grids whose answers
# are known; the variant netlist's edits on a short made-up netlist.

package require tcltest 2
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require heamix
source [file join $root tests helpers.tcl]
source [file join $root studies redesign_probe.tcl]

# ------------------------------------------------------------------------------
# Span
# ------------------------------------------------------------------------------

test probe-1.1 {the span runs outward to the last locked point on each side} -body {
    probe::span {-0.09 0 -0.06 1 -0.03 1 0.03 1 0.06 1 0.09 0}
} -result {-0.06 0.06}
test probe-1.2 {a hole ends the span, whatever locks beyond it} -body {
    probe::span {-0.09 1 -0.06 0 -0.03 1 0.03 1 0.06 0 0.09 1}
} -result {-0.03 0.03}
test probe-1.3 {unequal sides in both orders of the list} -body {
    list [probe::span {-0.06 1 -0.03 1 0.03 1 0.06 0}] [probe::span {0.06 0 0.03 1 -0.03 1 -0.06 1}] \
        [probe::span {-0.06 0 -0.03 1 0.03 1 0.06 1}]
} -result {{-0.06 0.03} {-0.06 0.03} {-0.03 0.06}}
test probe-1.4 {nothing locks beside the centre: both sides 0} -body {
    probe::span {-0.03 0 0.03 0}
} -result {0 0}

# ------------------------------------------------------------------------------
# Trim
# ------------------------------------------------------------------------------

test probe-2.1 {the crossing of 1 GHz, interpolated between the grid points around it} -body {
    probe::crossing {0.5 0.55 0.6 0.65} {1.5e9 1.2e9 0.9e9 0.8e9} 1e9
} -result 0.5833
test probe-2.2 {a grid point exactly at the target is the crossing} -body {
    probe::crossing {0.5 0.55 0.6} {1.2e9 1.0e9 0.9e9} 1e9
} -result 0.5500
test probe-2.3 {a grid that never falls through the target fails naming it} -body {
    list [catch {probe::crossing {0.5 0.55 0.6} {0.9e9 0.8e9 0.7e9} 1e9} e] [error_names $e {1e+09 0.5 0.6}]
} -result {1 ok}
test probe-2.4 {a dead ring (f0 0) past the crossing does not move it} -body {
    probe::crossing {0.55 0.6 0.65} {1.1e9 0.9e9 0} 1e9
} -result 0.5750

# ------------------------------------------------------------------------------
# Variant edits
# ------------------------------------------------------------------------------

test probe-3.1 {offset: the divide-by-4 gates and the reference's divide-by-4 device move to node B} -body {
    list [probe::edit_line {XR4P G4P VDD IBIAS VSS nfet w=1 l=5 m=1} {offset 0.08}] \
        [probe::edit_line {XI4R XR IBIAS VSS VSS nfet w=2 l=0.15 m=4} {offset 0.08}] \
        [probe::edit_line {XT_0 S0 GT0 X02 VSS nfet w=2 l=0.15 m=8} {offset 0.08}]
} -result {{XR4P G4P VDD B VSS nfet w=1 l=5 m=1} {XI4R XR B VSS VSS nfet w=2 l=0.15 m=4} {XT_0 S0 GT0 X02 VSS nfet w=2 l=0.15 m=8}}
test probe-3.2 {m: copies of a role's devices only, the reference's by m_ref} -body {
    list [probe::edit_line {XT_2 S2 GT2 X02 VSS nfet w=2 l=0.15 m=8} {m {T 16} m_ref {TR 8}}] \
        [probe::edit_line {XTR IBIAS IBIAS XR VSS nfet w=2 l=0.15 m=4} {m {T 16} m_ref {TR 8}}] \
        [probe::edit_line {XCT_0 GT0 IN2P GT0 VSS nfet w=2 l=2 m=1} {m {C 2}}] \
        [probe::edit_line {XC1_0 OUT0N OUT0P VDD VDD pfet w=1 l=0.15 m=3} {m {C 2}}]
} -result {{XT_2 S2 GT2 X02 VSS nfet w=2 l=0.15 m=16} {XTR IBIAS IBIAS XR VSS nfet w=2 l=0.15 m=8} {XCT_0 GT0 IN2P GT0 VSS nfet w=2 l=2 m=1} {XC1_0 OUT0N OUT0P VDD VDD pfet w=1 l=0.15 m=2}}
test probe-3.3 {caps: a coupling device becomes an ideal capacitor} -body {
    probe::edit_line {XC4P G4P IN4P G4P VSS nfet w=4 l=2 m=4} {caps 1e-13}
} -result {CC4P G4P IN4P 1e-13}
test probe-3.4 {an unknown edit fails naming it} -body {
    list [catch {probe::edit_line {XT_0 S0 GT0 X02 VSS nfet} {widen 2}} e] [error_names $e {widen}]
} -result {1 ok}

cleanupTests
