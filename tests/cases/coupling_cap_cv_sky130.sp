* heamix_ilfd4 coupling capacitor against the input DC level, SKY130 tt
* ==============================================================================
* coupling_cap_cv_sky130.sp  MOS coupling capacitance against pin DC level
* ==============================================================================
* Run from the project root: ngspice -b tests/cases/coupling_cap_cv_sky130.sp
* nfet w 4 l 2 (the divider's C4 finger), internal node held at 1.1 V, AC at 4 GHz.
* ngspice expands $PDK_ROOT in the .lib path; it stops with an error when the variable is unset.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt

* A: gate on pin, d=s on internal node (the divider's orientation)
VPA PA 0 dc 0 ac 1
VNA NA 0 dc 1.1
XA NA PA NA 0 sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 m=1
* B: gate on internal node, d=s on pin
VPB PB 0 dc 0 ac 1
VNB NB 0 dc 1.1
XB PB NB PB 0 sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 m=1
* C: pfet, gate on internal node, d=s on pin, well at VDD
VPC PC 0 dc 0 ac 1
VNC NC 0 dc 1.1
XC PC NC PC VD sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 m=1
* D: pfet, gate on pin, d=s on internal node, well at VDD
VPD PD 0 dc 0 ac 1
VND ND 0 dc 1.1
XD ND PD ND VD sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 m=1
VD VD 0 1.8
.control
set num_threads=1
let vp = 0
echo "vpin_v cA_gate_pin_fF cB_gate_int_fF cC_pfet_gate_int_fF cD_pfet_gate_pin_fF (coupling C seen by the internal node)"
while vp le 2.01
  alter vpa dc = $&vp
  alter vpb dc = $&vp
  alter vpc dc = $&vp
  alter vpd dc = $&vp
  ac lin 1 4e9 4e9
  * coupling C from the current into the held internal node
  let ca = abs(imag(i(vna)))/(2*pi*4e9)*1e15
  let cb = abs(imag(i(vnb)))/(2*pi*4e9)*1e15
  let cc = abs(imag(i(vnc)))/(2*pi*4e9)*1e15
  let cd = abs(imag(i(vnd)))/(2*pi*4e9)*1e15
  echo "$&vp $&ca $&cb $&cc $&cd"
  let vp = vp + 0.1
end
.endc
.end
