# ==============================================================================
# sky130.tcl  SKY130 devices, corners and layout rules
# ==============================================================================

# corners: as the specification names them, with its res and cap corners: the divider's
# MIM coupling capacitors read the cap corner, as the sign-off command's runs do.
# min and max: a finger's least width and length (the layout rules' diffusion and poly)
# and its largest (the kit's model bins end at 100 um in both).
# mim: the MIM capacitor between metal3 (c1) and the capm plate under metal4 (c0); its
# plate's least and largest side, as the kit's Magic generator takes them.
# char: what the sizing tool's characterisation (heamix/char.tcl) runs: one finger of each
# kind the loop may choose (the model bins by finger width, so each finger width is its own
# kind), read through the BSIM4 operating-point probes. BSIM4's cgg and cdd leave out the
# overlaps, so the gate's capacitance is cgg + cgdo + cgso and the drain's cdd + cgdo + capbd
# (the junction); with them the devices on a ring node read within 4 % of an AC run's
# admittance (tests/char.test, char-4.2). The gate-to-drain capacitance that the model
# multiplies by the swing across it is the overlap cgdo. body_kind is the pair's kind, read
# again with its source above its body. mim_plate is the coupling's plate.
# size: what the sizing loop (heamix/size.tcl) takes from the kit: the kind of each role, and
# wire_ring, the wiring estimate of each ring node: the mean of the eight ring nodes' whole
# extracted capacitance (16.05 to 17.10 fF, to VSS and to other nets) on the signed-off cell
# (studies/ring_caps.tcl on the extraction of 409511f), taken as a capacitance to ground;
# idd, the supply currents heamix::size takes (A): from 0.1 mA, a fifth of what the least
# cell draws (two tail fingers at the loop's starting density: 0.50 mA at tt on the model),
# to 30 mA, ten times the specification's 3 mA bound, so that a current with its scale word
# forgotten (-idd 3 for 3 mA, -idd 3u) stops at the request by name.
# xschem: what heamix::schematic draws with: the kit's xschem start-up file (which sets
# the kit's symbol library), and each device type's symbol under that library with the
# model name the symbol takes (the symbol writes the sky130_fd_pr__ prefix itself). The
# transistors are the kit's three-terminal symbols, whose body is an attribute written
# after the pins: the body net reads beside each device, with no wire drawn across the
# device's size annotation (the four-terminal symbol's body pin sits under it). format is
# each symbol's own lvs_format, which every instance takes as its format.
namespace eval heamix::kit::sky130 {
    variable facts {
        name sky130
        signoff_kit sky130
        vdd 1.8
        nfet sky130_fd_pr__nfet_01v8
        pfet sky130_fd_pr__pfet_01v8
        models sky130A/libs.tech/combined/sky130.lib.spice
        corners {
            tt      {process tt temp 27 res typical cap typical}
            ss_hot  {process ss temp 125 res high cap high}
            ff_cold {process ff temp -40 res low cap low}
        }
        min {w 0.42 l 0.15}
        max {w 100 l 100}
        mim {model sky130_fd_pr__cap_mim_m3_1 min {w 2 l 2} max {w 30 l 30}}
        char {
            kinds {
                n2   {type n w 2    l 0.15}
                n1   {type n w 1    l 0.15}
                n042 {type n w 0.42 l 0.15}
                p1   {type p w 1    l 0.15}
            }
            body_kind n2
            probe {@m.%s.m%s[%s]}
            probe_params {id gm gds cgg cdd cgdo cgso capbd}
            map {id id gm gm gds gds}
            gate_caps {cgg cgdo cgso}
            drain_caps {cdd cgdo capbd}
            gate_drain_caps {cgdo}
            mim_plate {w 7 l 7}
        }
        size {
            kinds {M n2 L p1 C p1 T n2 I4 n2 TR n2 I4R n2}
            wire_ring 16.5e-15
            idd {1e-4 3e-2}
        }
        xschem {
            rc sky130A/libs.tech/xschem/xschemrc
            symbols {
                n {symbol sky130_fd_pr/nfet3_01v8.sym model nfet_01v8
                   format {@spiceprefix@name @pinlist @body sky130_fd_pr__@model L=@L W=@W nf=@nf m=@mult}}
                p {symbol sky130_fd_pr/pfet3_01v8.sym model pfet_01v8
                   format {@spiceprefix@name @pinlist @body sky130_fd_pr__@model L=@L W=@W nf=@nf m=@mult}}
                c {symbol sky130_fd_pr/cap_mim_m3_1.sym model cap_mim_m3_1
                   format {@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L m=@MF}}
            }
        }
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
            capm_m3_space 1.34
        }
    }
}
