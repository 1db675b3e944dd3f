* heamix_ilfd4 stand-in from plain sources: full swing just past the start-up count
* ==============================================================================
* standin_freerun_late.spice  A ring made of ideal sources, for the free-running bench's tests
* ==============================================================================
* The ring of standin_freerun_grown.spice, saturating at 21 ns: one output period past the
* bench's start-up count of 20 periods. By hand, over the window's first period (20 to 21 ns)
* the positive peak at 20.25 ns has exp(-0.75) = 0.47 of full swing and the negative peak at
* 20.75 ns exp(-0.25) = 0.78, 0.62 of the last period's peak-to-peak, under 0.95: not grown.
* It draws 1.8 V / 900 ohm = 2 mA from VDD; IBIAS sinks into 1 kohm; the outputs into 1 kohm.
.subckt heamix_ilfd4 IN4P IN4N IN2P IN2N VTUNE IBIAS OUTP OUTN OUTQP OUTQN VDD VSS
RDD    VDD    VSS    900
RIB    IBIAS  VSS    1k
RP     OUTP   VSS    1k
RN     OUTN   VSS    1k
RQP    OUTQP  VSS    1k
RQN    OUTQN  VSS    1k
* the ring nodes: stage i's differential output is 1.5 V x envelope x sin(2 pi 1e9 t - lag_i)
B0P    OUT0P   VSS    v = 0.9 + 0.75*min(1, exp((time - 21n)/1n))*sin(6.283185307179586e9*time)
B0N    OUT0N   VSS    v = 0.9 - 0.75*min(1, exp((time - 21n)/1n))*sin(6.283185307179586e9*time)
B1P    OUT1P   VSS    v = 0.9 + 0.75*min(1, exp((time - 21n)/1n))*sin(6.283185307179586e9*time - 0.785398163397448)
B1N    OUT1N   VSS    v = 0.9 - 0.75*min(1, exp((time - 21n)/1n))*sin(6.283185307179586e9*time - 0.785398163397448)
B2P    OUT2P   VSS    v = 0.9 + 0.75*min(1, exp((time - 21n)/1n))*sin(6.283185307179586e9*time - 1.5707963267949)
B2N    OUT2N   VSS    v = 0.9 - 0.75*min(1, exp((time - 21n)/1n))*sin(6.283185307179586e9*time - 1.5707963267949)
B3P    OUT3P   VSS    v = 0.9 + 0.75*min(1, exp((time - 21n)/1n))*sin(6.283185307179586e9*time - 2.35619449019234)
B3N    OUT3N   VSS    v = 0.9 - 0.75*min(1, exp((time - 21n)/1n))*sin(6.283185307179586e9*time - 2.35619449019234)
.ends heamix_ilfd4
