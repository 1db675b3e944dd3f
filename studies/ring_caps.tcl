# ==============================================================================
# ring_caps.tcl  Wiring capacitance of the ring nodes on the extracted cell
# ==============================================================================
# tclsh studies/ring_caps.tcl ?NETLIST?
# Prints each ring node's (OUT0P ... OUT3N) extracted wiring capacitance to VSS, to
# other nets and in all, from NETLIST (default build/extracted/heamix_ilfd4.spice,
# written by 'make extract'), and each stage's difference between its two nodes.
# Exits 1 when a stage's two nodes differ by more than 10 % of the smaller.

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require heamix

lassign $argv netlist
if {$netlist eq ""} { set netlist [file join $root build extracted heamix_ilfd4.spice] }
if {[catch {heamix::layout::ring_caps $netlist} caps]} {
    puts stderr $caps
    exit 1
}
puts [heamix::layout::ring_table $caps]
set bad [heamix::layout::ring_unbalanced $caps]
foreach {i diff} $bad {
    puts [format "stage %d: OUT%dP and OUT%dN differ by %.1f %%, over %.0f %%" $i $i $i \
        [expr {100 * $diff}] [expr {100 * $heamix::layout::ring_balance}]]
}
exit [expr {[llength $bad] > 0}]
