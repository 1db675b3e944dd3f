# ==============================================================================
# char_fixture.tcl  Writes char_sky130_tt_coarse.out, the characterisation parser's fixture
# ==============================================================================
# tclsh tests/cases/char_fixture.tcl: the characterisation deck of sky130 tt
# (heamix::char::deck) with coarse steps (0.3 V on the gate, the drain and the body),
# run once by ngspice in build/fixtures/char; its output is copied here as
# char_sky130_tt_coarse.out, which tests/char.test reads. Written by 'make fixtures'.

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path $root
package require heamix

set dir [file join $root build fixtures char]
file delete -force $dir
file mkdir $dir
heamix::write_file [file join $dir header.spice] [heamix::spice::header sky130 tt]
heamix::write_file [file join $dir deck.sp] [heamix::char::deck sky130 tt {gate 0.3 drain 0.3 body 0.3}]
heamix::spice::write_init $dir
heamix::spice::run [list $dir] 1
heamix::char::read [file join $dir char.out]
file copy -force [file join $dir char.out] [file join $root tests cases char_sky130_tt_coarse.out]
puts "wrote tests/cases/char_sky130_tt_coarse.out"
