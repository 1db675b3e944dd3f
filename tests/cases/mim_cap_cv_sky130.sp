* heamix_ilfd4 MIM coupling capacitor against the input DC level, SKY130 tt
* ==============================================================================
* mim_cap_cv_sky130.sp  MIM coupling capacitance against pin DC level
* ==============================================================================
* Run from the project root: ngspice -b tests/cases/mim_cap_cv_sky130.sp
* The divider's CT and C4 (sky130_fd_pr__cap_mim_m3_1, 7 um x 7 um): top plate on the
* internal node held at 0.9 V, bottom plate on the pin swept 0 to 2 V, AC at 4 GHz;
* beside it the first cell's MOS coupling (nfet w 4 l 2, gate on the pin) for comparison.
* ngspice expands $PDK_ROOT in the .lib path; it stops with an error when the variable is unset.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt

* MIM: c0 (top) on the internal node, c1 (bottom, metal3) on the pin
VPM PM 0 dc 0 ac 1
VNM NM 0 dc 0.9
XM NM PM sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=1
* MOS, the first cell's orientation: gate on the pin, drain and source on the internal node
VPA PA 0 dc 0 ac 1
VNA NA 0 dc 0.9
XA NA PA NA 0 sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 m=1
.control
set num_threads=1
let vp = 0
echo "vpin_v c_mim_fF c_mos_fF (coupling C seen by the internal node)"
while vp le 2.01
  alter vpm dc = $&vp
  alter vpa dc = $&vp
  ac lin 1 4e9 4e9
  let cm = abs(imag(i(vnm)))/(2*pi*4e9)*1e15
  let ca = abs(imag(i(vna)))/(2*pi*4e9)*1e15
  echo "$&vp $&cm $&ca"
  let vp = vp + 0.2
end
.endc
.end
