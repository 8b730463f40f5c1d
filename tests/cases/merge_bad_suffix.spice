* a scale suffix twice
.subckt cell vdd vbp a
X1 a vbp vdd vdd sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=3.4kk w=4 l=8
.ends cell
