* heamix_ilfd4 stand-in from plain sources: stage 2 six degrees late
* ==============================================================================
* standin_freerun_skew.spice  A ring made of ideal sources, for the free-running bench's tests
* ==============================================================================
* A four-stage ring at 1 GHz at full swing from 5 ns, stage 2 lagging stage 0 by 96 degrees
* in place of 90: by hand the adjacent steps are 45, 51, 39 and 45 degrees, a phase error
* of 6 degrees.
* It draws 1.8 V / 900 ohm = 2 mA from VDD; IBIAS sinks into 1 kohm; the outputs into 1 kohm.
.subckt heamix_ilfd4 IN4P IN4N IN2P IN2N VTUNE IBIAS OUTP OUTN OUTQP OUTQN VDD VSS
RDD    VDD    VSS    900
RIB    IBIAS  VSS    1k
RP     OUTP   VSS    1k
RN     OUTN   VSS    1k
RQP    OUTQP  VSS    1k
RQN    OUTQN  VSS    1k
* the ring nodes: stage i's differential output is 1.5 V x envelope x sin(2 pi 1e9 t - lag_i)
B0P    OUT0P   VSS    v = 0.9 + 0.75*min(1, exp((time - 5n)/1n))*sin(6.283185307179586e9*time)
B0N    OUT0N   VSS    v = 0.9 - 0.75*min(1, exp((time - 5n)/1n))*sin(6.283185307179586e9*time)
B1P    OUT1P   VSS    v = 0.9 + 0.75*min(1, exp((time - 5n)/1n))*sin(6.283185307179586e9*time - 0.785398163397448)
B1N    OUT1N   VSS    v = 0.9 - 0.75*min(1, exp((time - 5n)/1n))*sin(6.283185307179586e9*time - 0.785398163397448)
B2P    OUT2P   VSS    v = 0.9 + 0.75*min(1, exp((time - 5n)/1n))*sin(6.283185307179586e9*time - 1.67551608191456)
B2N    OUT2N   VSS    v = 0.9 - 0.75*min(1, exp((time - 5n)/1n))*sin(6.283185307179586e9*time - 1.67551608191456)
B3P    OUT3P   VSS    v = 0.9 + 0.75*min(1, exp((time - 5n)/1n))*sin(6.283185307179586e9*time - 2.35619449019234)
B3N    OUT3N   VSS    v = 0.9 - 0.75*min(1, exp((time - 5n)/1n))*sin(6.283185307179586e9*time - 2.35619449019234)
.ends heamix_ilfd4
