* Written for tests/netlist.test (merge-*): a cell whose transistors are fingers as an
* extraction writes them, with areas and perimeters in the extraction's units.
.subckt cellm A B G VDD VSS
* two fingers A-B drawn each way round, outer finger with the larger source area
X0 A G B VSS sky130_fd_pr__nfet_01v8 ad=0.33 pd=2.33 as=0.62 ps=4.62 w=2 l=0.15
X1 B G A VSS sky130_fd_pr__nfet_01v8 ad=0.33 pd=2.33 as=0.33 ps=2.33 w=2 l=0.15
* a third finger of the same pair, with m=2 as written
X2 A G B VSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.2 ps=2 w=2 l=0.15 m=2
* same nets, other width: not a finger of the group above
X3 A G B VSS sky130_fd_pr__nfet_01v8 ad=0.33 pd=2.33 as=0.33 ps=2.33 w=1 l=0.15
* other gate: not a finger either
X4 A B B VSS sky130_fd_pr__nfet_01v8 ad=0.33 pd=2.33 as=0.33 ps=2.33 w=2 l=0.15
* dummies: every terminal on VSS (left out); gate on G, the rest on VSS (kept)
X5 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.12 pd=1.4 as=16.9 ps=132 w=0.42 l=0.15
X6 VSS G VSS VSS sky130_fd_pr__nfet_01v8 ad=0.12 pd=1.4 as=0.12 ps=1.4 w=0.42 l=0.15
X7 vss G vss VSS sky130_fd_pr__nfet_01v8 ad=0.2 pd=2 as=0.2 ps=2 w=0.42 l=0.15
* p fingers, one of them written on two lines
X8 A G VDD VDD sky130_fd_pr__pfet_01v8 ad=0.165 pd=1.33 as=0.31 ps=2.62 w=1 l=0.15
X9 VDD G A VDD sky130_fd_pr__pfet_01v8 ad=0.165 pd=1.33
+ as=0.165 ps=1.33 w=1 l=0.15
* a capacitor: not a transistor
X10 A VDD sky130_fd_pr__cap_mim_m3_1 l=7 w=7
C0 A VSS 1.5e-15
.ends cellm

.subckt cellq A B G VSS
* the same pair in another cell: merged in its own cell only
X0 A G B VSS sky130_fd_pr__nfet_01v8 ad=0.33 pd=2.33 as=0.33 ps=2.33 w=2 l=0.15
.ends cellq
