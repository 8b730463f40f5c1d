* scale suffixes as magic writes them
.subckt cell vdd vbp a
X1 a vbp vdd vdd sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.58 as=465.13681 ps=3.45782k w=4 l=8
X2 vdd vbp a vdd sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=8
X3 a vbp vdd vdd sky130_fd_pr__pfet_01v8 ad=1160m pd=8.58 as=1.16 ps=8.58 w=4 l=8
.ends cell
