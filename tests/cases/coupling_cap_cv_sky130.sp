* Coupling capacitor of heamix_ilfd4 against the input DC level: an nfet w 4 l 2, internal node held at 1.1 V, tt, AC at 4 GHz; run: ngspice -b tests/cases/coupling_cap_cv_sky130.sp
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
* A: gate on pin, d=s on internal node (the starting point)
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
  * coupling: current into the held internal-node source from the pin's AC
  let ca = abs(imag(i(vna)))/(2*pi*4e9)*1e15
  let cb = abs(imag(i(vnb)))/(2*pi*4e9)*1e15
  let cc = abs(imag(i(vnc)))/(2*pi*4e9)*1e15
  let cd = abs(imag(i(vnd)))/(2*pi*4e9)*1e15
  echo "$&vp $&ca $&cb $&cc $&cd"
  let vp = vp + 0.1
end
.endc
.end
