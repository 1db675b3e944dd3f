* heamix_ilfd4 stand-in from plain sources: a dead ring
* ==============================================================================
* standin_freerun_dead.spice  A ring made of ideal sources, for the free-running bench's tests
* ==============================================================================
* All eight ring nodes at a constant 0.9 V: the ring never swings, as a starved ring's.
* It draws 1.8 V / 900 ohm = 2 mA from VDD; IBIAS sinks into 1 kohm; the outputs into 1 kohm.
.subckt heamix_ilfd4 IN4P IN4N IN2P IN2N VTUNE IBIAS OUTP OUTN OUTQP OUTQN VDD VSS
RDD    VDD    VSS    900
RIB    IBIAS  VSS    1k
RP     OUTP   VSS    1k
RN     OUTN   VSS    1k
RQP    OUTQP  VSS    1k
RQN    OUTQN  VSS    1k
* the ring nodes, each held at 0.9 V: no stage swings
V0P    OUT0P   VSS    0.9
V0N    OUT0N   VSS    0.9
V1P    OUT1P   VSS    0.9
V1N    OUT1N   VSS    0.9
V2P    OUT2P   VSS    0.9
V2N    OUT2N   VSS    0.9
V3P    OUT3P   VSS    0.9
V3N    OUT3N   VSS    0.9
.ends heamix_ilfd4
