* first look, extracted: heamix_ilfd4 divide-by-4 lock at 4 GHz on SKY130 tt, IN2 idle at 0 V then at 1.8 V
* Run from the project root: ngspice -b tests/cases/first_look_ilfd4_sky130_extracted.sp
* tt, 27 C, VDD 1.8 V; ideal IBIAS 250 uA into the cell; VTUNE at the tt trim 0.36 V (trimmed on the
* extracted netlist, docs/first-design.md).
* IN4: 300 mV peak differential (150 mV each side) at 4 GHz around 1.8 V, the common mode
* at which the gate-on-pin MOS coupling capacitor is inverted (its channel sits at VB, about 1 V).
* 10 fF on each output port; no ideal wiring stand-ins: the netlist is the Magic extraction
* (make all; signoff extract signoff/ilfd4_sky130.toml), wiring capacitance included.
* The ring starts from a stated imbalance (.ic on OUT0P/OUT0N),
* since a balanced ring with a symmetric drive need not leave balance in a simulator.
* Output frequency from rising crossings of OUTP through its own mean, over 60 output
* cycles ending near the end of the run; locked at divide-by-4 it reads 1.0000 GHz.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/extracted/heamix_ilfd4.spice
.temp 27
VDD VDD 0 1.8
IBIAS VDD IBIAS 250u
VTUNE VTUNE 0 0.36
* divide-by-4 input, differential sine at fin = 4 GHz
V4P IN4P 0 sin(1.8 0.15 4e9 0 0 0)
V4N IN4N 0 sin(1.8 0.15 4e9 0 0 180)
* divide-by-2 input idle (no signal); first run at 0 V, second at 1.8 V
V2P IN2P 0 dc 0
V2N IN2N 0 dc 0
X1 IN4P IN4N IN2P IN2N VTUNE IBIAS OUTP OUTN OUTQP OUTQN VDD 0 heamix_ilfd4
CLP OUTP 0 10f
CLN OUTN 0 10f
CLQP OUTQP 0 10f
CLQN OUTQN 0 10f
.ic v(x1.out0p)=1.3 v(x1.out0n)=0.9
.tran 2p 104n 0 5p
.control
set num_threads=1
run
meas tran vmid avg v(outp) from=40n to=100n
meas tran ta when v(outp)=vmid rise=1 td=40n
meas tran tb when v(outp)=vmid rise=61 td=40n
let fout_ghz_in2_0v = 60/(tb-ta)/1e9
print fout_ghz_in2_0v
alter V2P dc=1.8
alter V2N dc=1.8
run
meas tran vmid avg v(outp) from=40n to=100n
meas tran ta when v(outp)=vmid rise=1 td=40n
meas tran tb when v(outp)=vmid rise=61 td=40n
let fout_ghz_in2_1v8 = 60/(tb-ta)/1e9
print fout_ghz_in2_1v8
.endc
.end
