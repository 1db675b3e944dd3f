* heamix_ilfd4 stand-in from plain sources: f0 jumps across 1 GHz at 0.9 V
* ==============================================================================
* standin_trim_jump.spice  A ring made of ideal sources, for the benches' trim tests
* ==============================================================================
* f0 is 1.1 GHz at VTUNE up to 0.9 V and 0.9 GHz above: no VTUNE puts it within 0.2 % of
* 1 GHz, so a trim search for 1 GHz closes on 0.9 V and does not converge.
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
B0P    OUT0P   VSS    v = 0.9 + 0.75*sin(6.283185307179586*((v(VTUNE) > 0.9 ? 0.9e9 : 1.1e9))*time - 0)
B0N    OUT0N   VSS    v = 0.9 - 0.75*sin(6.283185307179586*((v(VTUNE) > 0.9 ? 0.9e9 : 1.1e9))*time - 0)
B1P    OUT1P   VSS    v = 0.9 + 0.75*sin(6.283185307179586*((v(VTUNE) > 0.9 ? 0.9e9 : 1.1e9))*time - 0.785398163397448)
B1N    OUT1N   VSS    v = 0.9 - 0.75*sin(6.283185307179586*((v(VTUNE) > 0.9 ? 0.9e9 : 1.1e9))*time - 0.785398163397448)
B2P    OUT2P   VSS    v = 0.9 + 0.75*sin(6.283185307179586*((v(VTUNE) > 0.9 ? 0.9e9 : 1.1e9))*time - 1.5707963267949)
B2N    OUT2N   VSS    v = 0.9 - 0.75*sin(6.283185307179586*((v(VTUNE) > 0.9 ? 0.9e9 : 1.1e9))*time - 1.5707963267949)
B3P    OUT3P   VSS    v = 0.9 + 0.75*sin(6.283185307179586*((v(VTUNE) > 0.9 ? 0.9e9 : 1.1e9))*time - 2.35619449019234)
B3N    OUT3N   VSS    v = 0.9 - 0.75*sin(6.283185307179586*((v(VTUNE) > 0.9 ? 0.9e9 : 1.1e9))*time - 2.35619449019234)
* the output buffers follow stage 0 and stage 2
EOP    OUTP   VSS    OUT0P  VSS    1
EON    OUTN   VSS    OUT0N  VSS    1
EQP    OUTQP  VSS    OUT2P  VSS    1
EQN    OUTQN  VSS    OUT2N  VSS    1
.ends heamix_ilfd4
