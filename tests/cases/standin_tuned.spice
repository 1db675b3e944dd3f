* heamix_ilfd4 stand-in from plain sources: tuned, stopped above 0.65 V
* ==============================================================================
* standin_tuned.spice  A ring made of ideal sources, for the benches' trim tests
* ==============================================================================
* f0 = 1 GHz - 2 GHz/V x (VTUNE - 0.6 V): 1 GHz at 0.6 V; above 0.65 V the ring does not run
* (the outputs sit at 0.9 V), as the schematic of a sized dict latches at the model's trim
* (studies/model). A trim search from 0.66 V must step down and trim to 0.6 V.
* It draws 1.8 V / 900 ohm = 2 mA from VDD; IBIAS sinks into 1 kohm; the kick into OUT0P
* goes into its ideal source, which the kick does not move.
.subckt heamix_ilfd4 IN4P IN4N IN2P IN2N VTUNE IBIAS OUTP OUTN OUTQP OUTQN VDD VSS
RDD    VDD    VSS    900
RIB    IBIAS  VSS    1k
* the slow bias nodes the lock bench reads, held at 0 V
RG4P   G4P    VSS    1meg
RG4N   G4N    VSS    1meg
RGT0   GT0    VSS    1meg
RGT2   GT2    VSS    1meg
* stage i's differential output: 1.5 V x a x sin(2 pi f t - 45 i degrees)
B0P    OUT0P   VSS    v = 0.9 + (v(VTUNE) > 0.65 ? 0 : 0.75)*sin(6.283185307179586*(1e9 - 2e9*(v(VTUNE) - 0.6))*time - 0)
B0N    OUT0N   VSS    v = 0.9 - (v(VTUNE) > 0.65 ? 0 : 0.75)*sin(6.283185307179586*(1e9 - 2e9*(v(VTUNE) - 0.6))*time - 0)
B1P    OUT1P   VSS    v = 0.9 + (v(VTUNE) > 0.65 ? 0 : 0.75)*sin(6.283185307179586*(1e9 - 2e9*(v(VTUNE) - 0.6))*time - 0.785398163397448)
B1N    OUT1N   VSS    v = 0.9 - (v(VTUNE) > 0.65 ? 0 : 0.75)*sin(6.283185307179586*(1e9 - 2e9*(v(VTUNE) - 0.6))*time - 0.785398163397448)
B2P    OUT2P   VSS    v = 0.9 + (v(VTUNE) > 0.65 ? 0 : 0.75)*sin(6.283185307179586*(1e9 - 2e9*(v(VTUNE) - 0.6))*time - 1.5707963267949)
B2N    OUT2N   VSS    v = 0.9 - (v(VTUNE) > 0.65 ? 0 : 0.75)*sin(6.283185307179586*(1e9 - 2e9*(v(VTUNE) - 0.6))*time - 1.5707963267949)
B3P    OUT3P   VSS    v = 0.9 + (v(VTUNE) > 0.65 ? 0 : 0.75)*sin(6.283185307179586*(1e9 - 2e9*(v(VTUNE) - 0.6))*time - 2.35619449019234)
B3N    OUT3N   VSS    v = 0.9 - (v(VTUNE) > 0.65 ? 0 : 0.75)*sin(6.283185307179586*(1e9 - 2e9*(v(VTUNE) - 0.6))*time - 2.35619449019234)
* the output buffers follow stage 0 and stage 2
EOP    OUTP   VSS    OUT0P  VSS    1
EON    OUTN   VSS    OUT0N  VSS    1
EQP    OUTQP  VSS    OUT2P  VSS    1
EQN    OUTQN  VSS    OUT2N  VSS    1
.ends heamix_ilfd4
