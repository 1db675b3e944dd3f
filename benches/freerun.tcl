# ==============================================================================
# freerun.tcl  Sign-off bench freerun: f0, swing, phase error, start-up gain
# ==============================================================================
# Run by the sign-off command once per corner and once per mismatch sample:
# tclsh benches/freerun.tcl DICT. SIGNOFF_SEED is empty on a corner run (a window of
# 40 output periods and the start-up gain) and holds the sample's number on a
# mismatch sample run (20 periods, f0 alone matters). Prints f0_mhz, swing_mv,
# phase_err_deg, idd_ma, startup_gain, grown, transients, cpu_s and the four
# adjacent phase steps (heamix/freerun.tcl); a ring that has not grown prints
# f0_mhz 0 and phase_err_deg 180. Exits non-zero only when a run fails (an ngspice
# error, a missing or garbled file).

lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require heamix

if {[catch {
    if {$argc != 1} { heamix::fail "usage: tclsh benches/freerun.tcl DICT" }
    heamix::freerun::signoff [heamix::read [lindex $argv 0]]
} msg]} {
    puts stderr $msg
    exit 1
}
