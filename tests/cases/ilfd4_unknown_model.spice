* heamix_ilfd4 with a device of a model that no kit has
* ==============================================================================
* ilfd4_unknown_model.spice  A netlist on which ngspice stops with an error
* ==============================================================================
.subckt heamix_ilfd4 IN4P IN4N IN2P IN2N VTUNE IBIAS OUTP OUTN OUTQP OUTQN VDD VSS
XM1 OUTP IN4P VSS VSS no_such_model w=1 l=0.15
RDD VDD VSS 900
.ends heamix_ilfd4
