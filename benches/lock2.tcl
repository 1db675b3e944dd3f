# ==============================================================================
# lock2.tcl  Sign-off bench lock2: the divide-by-2 band
# ==============================================================================
# Run by the sign-off command once per corner: tclsh benches/lock2.tcl DICT.
# The same pass as lock4 with the drive on IN2 around 2 fo, the ring at the corner's
# stored trim (one trim for both ratios, DR3) and IN4 idle at the dict's idle level.
# Prints fin_lo_ghz, fin_hi_ghz (divide-by-2 input), range_pct, centre_err_pct,
# idd_ma, transients and disagreements (heamix/lockpass.tcl); no false locks, which
# are the divide-by-4 input's row. Exits non-zero only when a
# run fails (an ngspice error, a missing or garbled file).

lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require heamix

if {[catch {
    if {$argc != 1} { heamix::fail "usage: tclsh benches/lock2.tcl DICT" }
    heamix::bench::signoff [heamix::read [lindex $argv 0]] 2
} msg]} {
    puts stderr $msg
    exit 1
}
