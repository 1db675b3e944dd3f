# ==============================================================================
# main.tcl  Command line of the Makefile
# ==============================================================================

lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require heamix

proc main {argv} {
    if {[llength $argv] != 3} {
        heamix::fail "usage: tclsh heamix/main.tcl netlist|layout DICT OUT, schematic DICT DIR, svg DIR OUTDIR, or size \"OPTIONS\" OUT"
    }
    lassign $argv what dictfile out
    # size: the second word is heamix::size's options, the third its -o
    if {$what eq "size"} {
        heamix::size {*}$dictfile -o $out
        return
    }
    # svg: the second word is the sheets' folder, the third the pictures'
    if {$what eq "svg"} {
        heamix::schematic::svg $dictfile $out
        return
    }
    if {$what ni {netlist layout schematic}} { heamix::fail "unknown command '$what' (netlist, layout, schematic, svg, size)" }
    set d [heamix::read $dictfile]
    # schematic: the third word is the sheets' folder, which takes the netlist too
    if {$what eq "schematic"} {
        heamix::schematic $d -dir $out -netlist [file join $out heamix_ilfd4.spice]
        return
    }
    # the folder is checked before the first file goes into it
    heamix::writable_dir [file dirname [file normalize $out]] "the folder of '$out'"
    switch -- $what {
        netlist { heamix::netlist::write $d $out }
        layout  { heamix::layout::write $d $out }
        default { heamix::fail "unknown command '$what' (netlist, layout, schematic, svg, size)" }
    }
}

if {[catch {main $argv} msg]} {
    puts stderr $msg
    exit 1
}
