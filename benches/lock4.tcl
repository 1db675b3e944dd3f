# ==============================================================================
# lock4.tcl  Sign-off bench lock4: the divide-by-4 band and false locks
# ==============================================================================
# Run by the sign-off command once per corner: tclsh benches/lock4.tcl DICT.
# Prints fin_lo_ghz, fin_hi_ghz, range_pct, centre_err_pct, false_locks, idd_ma,
# transients and disagreements (heamix/lockpass.tcl); exits non-zero only when a
# run fails (an ngspice error, a missing or garbled file).

lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require heamix

if {[catch {
    if {$argc != 1} { heamix::fail "usage: tclsh benches/lock4.tcl DICT" }
    heamix::bench::signoff [heamix::read [lindex $argv 0]] 4
} msg]} {
    puts stderr $msg
    exit 1
}
