* no ends
.subckt cell vss a b g
X1 a g b vss sky130_fd_pr__nfet_01v8_lvt ad=1.0 pd=5.0 as=0.1 ps=0.5 w=2 l=0.5
X2 a g b vss sky130_fd_pr__nfet_01v8_lvt ad=1.0 pd=5.0 as=0.1 ps=0.5 w=2 l=0.5
