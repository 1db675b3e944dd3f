# ==============================================================================
# main.tcl  Command line of the Makefile
# ==============================================================================

lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require heamix

proc main {argv} {
    if {[llength $argv] != 3} {
        heamix::fail "usage: tclsh heamix/main.tcl netlist|layout DICT OUT, or size \"OPTIONS\" OUT"
    }
    lassign $argv what dictfile out
    # size: the second word is heamix::size's options, the third its -o
    if {$what eq "size"} {
        heamix::size {*}$dictfile -o $out
        return
    }
    if {$what ni {netlist layout}} { heamix::fail "unknown command '$what' (netlist, layout, size)" }
    set d [heamix::read $dictfile]
    # the folder is checked before the first file goes into it
    heamix::writable_dir [file dirname [file normalize $out]] "the folder of '$out'"
    switch -- $what {
        netlist { heamix::netlist::write $d $out }
        layout  { heamix::layout::write $d $out }
        default { heamix::fail "unknown command '$what' (netlist, layout, size)" }
    }
}

if {[catch {main $argv} msg]} {
    puts stderr $msg
    exit 1
}
