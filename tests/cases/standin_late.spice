* heamix_ilfd4 stand-in from plain sources: late
* ==============================================================================
* standin_late.spice  A divider made of ideal sources, for the bench's tests
* ==============================================================================
* Output at 1 GHz, fin/4 for the tests' fin of 4 GHz; one slip between 613 and 628 ns, then locked:
* inside the window of the bench's settled run at fin, 610 to 688 ns (600 settled periods), as a slip at 55 to 70 ns
* lies in the 52 to 130 ns window of a run without the settling
* (the detectors disagree).
* It draws 1.8 V / 900 ohm = 2 mA from VDD; IBIAS sinks into 1 kohm; OUT0P takes the kick.
.subckt heamix_ilfd4 IN4P IN4N IN2P IN2N VTUNE IBIAS OUTP OUTN OUTQP OUTQN VDD VSS
RDD    VDD    VSS    900
RIB    IBIAS  VSS    1k
RKICK  OUT0P  VSS    1k
* the divide-by-4 gate bias nodes that the bench reads (and starts with .ic), held at 0 V
RG4P   G4P    VSS    1meg
RG4N   G4N    VSS    1meg
* the divide-by-2 gate bias nodes, read by the divide-by-2 bench, likewise
RGT0   GT0    VSS    1meg
RGT2   GT2    VSS    1meg
BP     OUTP   VSS    v = 0.9 + 0.3*sin(6.283185307179586e9*time - 6.283185307179586*(3*pow(min(max((time-613n)/15n,0),1),2) - 2*pow(min(max((time-613n)/15n,0),1),3)))
BN     OUTN   VSS    v = 0.9 - 0.3*sin(6.283185307179586e9*time - 6.283185307179586*(3*pow(min(max((time-613n)/15n,0),1),2) - 2*pow(min(max((time-613n)/15n,0),1),3)))
RQP    OUTQP  VSS    1k
RQN    OUTQN  VSS    1k
.ends heamix_ilfd4
