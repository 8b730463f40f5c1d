* merge cases
.subckt cell vdd vss a b g h
X1 a g b vss sky130_fd_pr__nfet_01v8_lvt ad=1.0 pd=5.0 as=0.1 ps=0.5 w=2 l=0.5
X2 b g a vss sky130_fd_pr__nfet_01v8_lvt ad=0.2 pd=1.0 as=2.0 ps=10.0 w=2 l=0.5
X3 a g b vss sky130_fd_pr__nfet_01v8_lvt ad=4.0 pd=20.0 as=0.4 ps=2.0 w=2 l=0.5
X4 a h b vss sky130_fd_pr__nfet_01v8_lvt ad=1.0 pd=5.0 as=0.1 ps=0.5 w=2 l=0.5
X5 a g b vss sky130_fd_pr__nfet_01v8_lvt ad=1.0 pd=5.0 as=0.1 ps=0.5 w=2 l=1
X6 a g b vss sky130_fd_pr__nfet_01v8_lvt ad=1.0 pd=5.0 as=0.1 ps=0.5 w=3 l=0.5
X7 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt ad=1.0 pd=5.0 as=30.0 ps=200.0 w=2 l=0.5
X8 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 ad=1.0 pd=5.0 as=1.0 ps=5.0 w=4 l=8
X9 g vss sky130_fd_pr__cap_mim_m3_1 l=16 w=16
Cw0 a b 1.5e-15
Cw1 g vss 2.25e-14
.ends cell
