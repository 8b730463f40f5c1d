.subckt serstep_array vdd vss vbp vbc t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 b0 b1 b2 b3 iop ion

* thermometer segments, 16 units
xseg0 vdd vss vbp vbc t0 iop ion serstep_array_segment n=16
xseg1 vdd vss vbp vbc t1 iop ion serstep_array_segment n=16
xseg2 vdd vss vbp vbc t2 iop ion serstep_array_segment n=16
xseg3 vdd vss vbp vbc t3 iop ion serstep_array_segment n=16
xseg4 vdd vss vbp vbc t4 iop ion serstep_array_segment n=16
xseg5 vdd vss vbp vbc t5 iop ion serstep_array_segment n=16
xseg6 vdd vss vbp vbc t6 iop ion serstep_array_segment n=16
xseg7 vdd vss vbp vbc t7 iop ion serstep_array_segment n=16
xseg8 vdd vss vbp vbc t8 iop ion serstep_array_segment n=16
xseg9 vdd vss vbp vbc t9 iop ion serstep_array_segment n=16
xseg10 vdd vss vbp vbc t10 iop ion serstep_array_segment n=16
xseg11 vdd vss vbp vbc t11 iop ion serstep_array_segment n=16
xseg12 vdd vss vbp vbc t12 iop ion serstep_array_segment n=16
xseg13 vdd vss vbp vbc t13 iop ion serstep_array_segment n=16
xseg14 vdd vss vbp vbc t14 iop ion serstep_array_segment n=16

* binary segments
xsegb0 vdd vss vbp vbc b0 iop ion serstep_array_segment n=1
xsegb1 vdd vss vbp vbc b1 iop ion serstep_array_segment n=2
xsegb2 vdd vss vbp vbc b2 iop ion serstep_array_segment n=4
xsegb3 vdd vss vbp vbc b3 iop ion serstep_array_segment n=8

* wire
cvbp vbp vss 100f
cvbc vbc vss 100f
ciop iop vss 150f
cion ion vss 150f
.ends

* Merged fingers match a single unit only under ngbehavior=hsa, which the kit spinit and signoff set.
* Without it ngspice bins on the total width and a merged segment carries about 4 % less per unit.
.subckt serstep_array_segment vdd vss vbp vbc sel iop ion n=1

* source and cascode
xsrc src vbp vdd vdd sky130_fd_pr__pfet_01v8 w={4*n} l=8 nf={n} ad={1.16*n} as={1.16*n} pd={8.58*n} ps={8.58*n}  $ long l for matching and output impedance
xcas mid vbc src vdd sky130_fd_pr__pfet_01v8_lvt w={4*n} l=1 nf={n} ad={1.16*n} as={1.16*n} pd={8.58*n} ps={8.58*n}  $ vbc from serstep_ref sets vsd of the source near 0.5 v, low vt keeps vbc above 0.35 v

* switch pair
xswp iop gp mid vdd sky130_fd_pr__pfet_01v8_lvt w={2*n} l=0.35 nf={n} ad={0.58*n} as={0.58*n} pd={4.58*n} ps={4.58*n}  $ low vt keeps the on switch source near 0.8 v at ss, -40 c
xswn ion gn mid vdd sky130_fd_pr__pfet_01v8_lvt w={2*n} l=0.35 nf={n} ad={0.58*n} as={0.58*n} pd={4.58*n} ps={4.58*n}

* driver
xinv1n gp sel vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinv1p gp sel vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xinv2n gn gp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinv2p gn gp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* wire
csrc src vss {1e-15*n}
cmid mid vss {2e-15+0.5e-15*n}
.ends
