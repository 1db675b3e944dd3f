* heamix_ilfd4 first look, extracted cell, SKY130 tt
* ==============================================================================
* first_look_ilfd4_sky130_extracted.sp  Divide-by-4 lock on the extracted cell
* ==============================================================================
* Run from the project root after 'make all' and
* 'signoff extract signoff/ilfd4_sky130.toml heamix_ilfd4':
*   ngspice -b tests/cases/first_look_ilfd4_sky130_extracted.sp
* ngspice expands $PDK_ROOT in the .lib path; it stops with an error when the variable is unset.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/extracted/heamix_ilfd4.spice
.temp 27
.param fin=4e9

* supplies and bias; VTUNE at the tt trim of the design dict
VDD    VDD    0      1.8
IBIAS  VDD    IBIAS  250u
VTUNE  VTUNE  0      0.36

* divide-by-4 drive, 300 mV peak differential; the 1.8 V common mode keeps the
* gate-on-pin coupling capacitor inverted
V4P    IN4P   0      sin(1.8 0.15 {fin} 0 0 0)
V4N    IN4N   0      sin(1.8 0.15 {fin} 0 0 180)

* divide-by-2 input idle
V2P    IN2P   0      dc 0
V2N    IN2N   0      dc 0

X1 IN4P IN4N IN2P IN2N VTUNE IBIAS OUTP OUTN OUTQP OUTQN VDD 0 heamix_ilfd4

* output load
CLP    OUTP   0      10f
CLN    OUTN   0      10f
CLQP   OUTQP  0      10f
CLQN   OUTQN  0      10f

* A balanced ring under a symmetric drive need not leave balance in a simulator.
.ic v(x1.out0p)=1.3 v(x1.out0n)=0.9
.tran 2p 200n 0 5p

* Output over 60 rising crossings of OUTP through its mean, after 130 ns of settling;
* at 4 GHz also the mean supply current over 130 to 190 ns, IBIAS included.
* slip_deg: output phase lost against fin/4 over those 60 cycles; near 0 when locked,
* negative when the output runs fast.
.control
set num_threads=1
* fin 4 GHz, IN2 idle at 0 V, then at 1.8 V
foreach in2 0 1.8
  alter V2P dc=$in2
  alter V2N dc=$in2
  run
  meas tran vmid avg v(outp) from=130n to=190n
  meas tran ta when v(outp)=vmid rise=1 td=130n
  meas tran tm when v(outp)=vmid rise=31 td=130n
  meas tran tb when v(outp)=vmid rise=61 td=130n
  let fout_ghz = 60/(tb-ta)/1e9
  let fout1_ghz = 30/(tm-ta)/1e9
  let fout2_ghz = 30/(tb-tm)/1e9
  let slip_deg = 360*((tb-ta)*4e9/4 - 60)
  meas tran idd avg i(VDD) from=130n to=190n
  let idd_ma = -idd*1e3
  echo "fin_ghz = 4 in2_v = $in2 fout_ghz = $&fout_ghz halves $&fout1_ghz $&fout2_ghz slip_deg = $&slip_deg idd_ma = $&idd_ma"
  destroy all
end
* edge points of the hand-sizing record (3.68, 4.32) and of a 2 % grid (3.76, 4.24),
* IN2 idle at 1.8 V
foreach f 3.68e9 3.76e9 4.24e9 4.32e9
  alterparam fin=$f
  reset
  alter V2P dc=1.8
  alter V2N dc=1.8
  run
  meas tran vmid avg v(outp) from=130n to=190n
  meas tran ta when v(outp)=vmid rise=1 td=130n
  meas tran tm when v(outp)=vmid rise=31 td=130n
  meas tran tb when v(outp)=vmid rise=61 td=130n
  let fout_ghz = 60/(tb-ta)/1e9
  let fout1_ghz = 30/(tm-ta)/1e9
  let fout2_ghz = 30/(tb-tm)/1e9
  let slip_deg = 360*((tb-ta)*$f/4 - 60)
  let fin_ghz = $f/1e9
  echo "fin_ghz = $&fin_ghz in2_v = 1.8 fout_ghz = $&fout_ghz halves $&fout1_ghz $&fout2_ghz slip_deg = $&slip_deg"
  destroy all
end
.endc
.end
