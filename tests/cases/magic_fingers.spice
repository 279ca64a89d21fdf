* a small netlist in the form that Magic extracts, written for the finger-merging test
.subckt cell a b g vdd vss
X0 a g b vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.58 ps=5.16 w=1 l=0.15
X1 b g a vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X2 a g b vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=5.16 as=0.29 ps=2.58 w=2 l=0.15
X3 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 ad=1 pd=4 as=1 ps=4 w=1 l=0.15
X4 a vss sky130_fd_pr__res_high_po_0p69 l=24.4
C0 a b 1.5f
C1 g vss 0.2f
.ends
