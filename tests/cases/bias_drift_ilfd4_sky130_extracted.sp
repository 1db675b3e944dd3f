* heamix_ilfd4 bias drift under the divide-by-4 drive, extracted cell, SKY130 tt
* ==============================================================================
* bias_drift_ilfd4_sky130_extracted.sp  Slow bias settling in a 600 ns lock run
* ==============================================================================
* Run from the project root after 'make all' and
* 'signoff extract signoff/ilfd4_sky130.toml heamix_ilfd4':
*   ngspice -b tests/cases/bias_drift_ilfd4_sky130_extracted.sp
* The lock bench's stimulus (heamix::bench, tt, input DC level 1.7 V, 8 fC kick),
* run for 600 ns instead of 130 ns. For each 50 ns it prints the mean of the
* divide-by-4 gate bias G4P, of the tail gate GT0 and of S0, the mean supply
* current, and the output frequency over 40 cycles. (A vector may not be named
* gt, lt, eq and the like: ngspice reads those as operators.)
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/extracted/heamix_ilfd4.spice
.temp 27
.param fin=4e9

VDD    VDD    0      1.8
IBIAS  VDD    IBIAS  250u
VTUNE  VTUNE  0      0.36
V4P    IN4P   0      sin(1.7 0.15 {fin} 0 0 0)
V4N    IN4N   0      sin(1.7 0.15 {fin} 0 0 180)
V2P    IN2P   0      dc 1.8
V2N    IN2N   0      dc 1.8

X1 IN4P IN4N IN2P IN2N VTUNE IBIAS OUTP OUTN OUTQP OUTQN VDD 0 heamix_ilfd4

CLP    OUTP   0      10f
CLN    OUTN   0      10f
CLQP   OUTQP  0      10f
CLQN   OUTQN  0      10f
IKICK  0      x1.out0p  pulse(0 20u 0 10p 10p 0.4n 1)

.tran 10p 600n 0 10p

.control
set num_threads=1
foreach f 4.00e9 3.76e9 4.24e9
  alterparam fin=$f
  reset
  run
  let outd = v(outp) - v(outn)
  let k = 0
  while k < 12
    let a = k*50n
    let b = a + 50n
    meas tran vg4 avg v(x1.g4p) from=$&a to=$&b
    meas tran vgt avg v(x1.gt0) from=$&a to=$&b
    meas tran vs0 avg v(x1.s0) from=$&a to=$&b
    meas tran idd avg i(vdd) from=$&a to=$&b
    meas tran t1 when outd=0 rise=1 td=$&a
    meas tran t2 when outd=0 rise=41 td=$&a
    let g4_mv = vg4*1e3
    let gt_mv = vgt*1e3
    let s0_mv = vs0*1e3
    let idd_ma = -idd*1e3
    let fout_ghz = 40/(t2-t1)/1e9
    let t_ns = a*1e9
    echo "fin $f from_ns $&t_ns g4_mv $&g4_mv gt_mv $&gt_mv s0_mv $&s0_mv idd_ma $&idd_ma fout_ghz $&fout_ghz"
    let k = k + 1
  end
  destroy all
end
.endc
.end
