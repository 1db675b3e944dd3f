* Written for tests/netlist.test (merge-3.*): transistors whose parameters the merge does
* not read, each left as written.
.subckt cellu A B G VSS
X0 A G B VSS sky130_fd_pr__nfet_01v8 ad=0.33p pd=2.33 as=0.33 ps=2.33 w=2 l=0.15
X1 A G B VSS sky130_fd_pr__nfet_01v8 ad=0.33 pd=2.33 as=0.33 ps=2.33 w=2 l=0.15
X2 A G B VSS sky130_fd_pr__nfet_01v8 pd=2.33 as=0.33 ps=2.33 w=2 l=0.15
X3 A G B VSS sky130_fd_pr__nfet_01v8 ad = 0.33 pd=2.33 as=0.33 ps=2.33 w=2 l=0.15
X4 A G B VSS sky130_fd_pr__nfet_01v8 ad=0.33 pd=2.33 as=0.33 ps=2.33 w={2*1} l=0.15
.ends cellu
