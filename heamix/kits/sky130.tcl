# ==============================================================================
# sky130.tcl  SKY130 devices, corners and layout rules
# ==============================================================================

# corners: as the specification names them. A MOS-only cell reads the process
# section alone; the res and cap corners act on its extraction.
# min and max: a finger's least width and length (the layout rules' diffusion and poly)
# and its largest (the kit's model bins end at 100 um in both).
namespace eval heamix::kit::sky130 {
    variable facts {
        name sky130
        signoff_kit sky130
        vdd 1.8
        nfet sky130_fd_pr__nfet_01v8
        pfet sky130_fd_pr__pfet_01v8
        models sky130A/libs.tech/combined/sky130.lib.spice
        corners {
            tt      {process tt temp 27}
            ss_hot  {process ss temp 125}
            ff_cold {process ff temp -40}
        }
        min {w 0.42 l 0.15}
        max {w 100 l 100}
        magicrc sky130A/libs.tech/magic/sky130A.magicrc
        magic_prefix sky130::
        rules {
            grid 0.005
            m1_width 0.14 m1_space 0.14
            m2_width 0.14 m2_space 0.14
            m3_width 0.30 m3_space 0.30
            m4_width 0.30 m4_space 0.30
            via1 0.26 via2 0.28 via3 0.32
            poly_space 0.21
            diff_space 0.27 nwell_space 1.27 nwell_enclose_pdiff 0.18
            tap_distance 15
        }
    }
}
