# ==============================================================================
# pkgIndex.tcl  Package index of heamix
# ==============================================================================

package ifneeded heamix 0.1 [list apply {{dir} {
    foreach f {heamix.tcl kits/sky130.tcl netlist.tcl schematic.tcl char.tcl model.tcl size.tcl layout.tcl spice.tcl detect.tcl band.tcl falselock.tcl bench.tcl lockpass.tcl freerun.tcl} {
        uplevel #0 [list source [file join $dir $f]]
    }
    package provide heamix 0.1
}} $dir]
