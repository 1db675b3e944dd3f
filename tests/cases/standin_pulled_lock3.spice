* heamix_ilfd4 stand-in from plain sources: pulled, locking at ratio 3
* ==============================================================================
* standin_pulled_lock3.spice  A divider made of ideal sources, for the bench's tests
* ==============================================================================
* A ring in the phase domain: the output's phase is 2 pi f0 t, f0 = 1 GHz, plus the voltage on
* PH, a 1 F node that integrates the phase's rate. Any drive on IN4 slows the ring, as a
* drive near 3 f0 moves the extracted cell (the project's design review, R4-1): the rate falls
* by 2 pi f0 0.05 u^2, u the drive over its 0.3 V peak, whose square averages one half, so 2.5 %
* whatever the drive's frequency. The divide-by-4 input locks the ring by Adler's rule: the
* term K4 u cos(4 phase) has the slow part K4/2 sin(drive phase - 4 phase), so the ring holds
* drive/4 within about 8 % of 4 x 0.975 GHz (K4 = 4 pi 0.96 GHz 0.08); beyond that band the
* same term pulls the ring toward drive/4, so that under a 3 GHz drive it runs at 0.9596 GHz,
* 4 % below f0 in all, and under 5 GHz at 0.9849 GHz (runs of the lock bench on this file).
* At ratio 3 the term K3 u cos(3 phase), K3 = 4 pi 0.96 GHz 0.0005, locks it likewise over
* about 0.1 % of the drive (the narrowest false lock that the lock bench resolves), around the
* drive where the ring under drive runs at drive/3, near 2.884 GHz. Nothing couples at ratio 5.
* It draws 1.8 V / 900 ohm = 2 mA from VDD; IBIAS sinks into 1 kohm; OUT0P takes the kick.
.subckt heamix_ilfd4 IN4P IN4N IN2P IN2N VTUNE IBIAS OUTP OUTN OUTQP OUTQN VDD VSS
RDD    VDD    VSS    900
RIB    IBIAS  VSS    1k
RKICK  OUT0P  VSS    1k
* the divide-by-4 and divide-by-2 gate bias nodes that the benches read, held at 0 V
RG4P   G4P    VSS    1meg
RG4N   G4N    VSS    1meg
RGT0   GT0    VSS    1meg
RGT2   GT2    VSS    1meg
BU     U      VSS    v = (v(IN4P) - v(IN4N)) / 0.3
CPH    PH     VSS    1
RPH    PH     VSS    1e15
BPH    VSS    PH     i = -6.283185307179586e9 * 0.05 * v(U) * v(U) + 9.6510e8 * v(U) * cos(4 * (6.283185307179586e9 * time + v(PH))) + 6.0319e6 * v(U) * cos(3 * (6.283185307179586e9 * time + v(PH)))
BP     OUTP   VSS    v = 0.9 + 0.3 * sin(6.283185307179586e9 * time + v(PH))
BN     OUTN   VSS    v = 0.9 - 0.3 * sin(6.283185307179586e9 * time + v(PH))
RQP    OUTQP  VSS    1k
RQN    OUTQN  VSS    1k
.ends heamix_ilfd4
