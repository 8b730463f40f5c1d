.subckt serstep10_array vdd vss vbp vbc t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 b0 b1 b2 b3 b4 iop ion

* thermometer segments, 32 units
xseg0 vdd vss vbp vbc t0 iop ion serstep10_array_segment n=32 wn=8.7 nfn=3 wp=1.1
xseg1 vdd vss vbp vbc t1 iop ion serstep10_array_segment n=32 wn=8.7 nfn=3 wp=1.1
xseg2 vdd vss vbp vbc t2 iop ion serstep10_array_segment n=32 wn=8.7 nfn=3 wp=1.1
xseg3 vdd vss vbp vbc t3 iop ion serstep10_array_segment n=32 wn=8.7 nfn=3 wp=1.1
xseg4 vdd vss vbp vbc t4 iop ion serstep10_array_segment n=32 wn=8.7 nfn=3 wp=1.1
xseg5 vdd vss vbp vbc t5 iop ion serstep10_array_segment n=32 wn=8.7 nfn=3 wp=1.1
xseg6 vdd vss vbp vbc t6 iop ion serstep10_array_segment n=32 wn=8.7 nfn=3 wp=1.1
xseg7 vdd vss vbp vbc t7 iop ion serstep10_array_segment n=32 wn=8.7 nfn=3 wp=1.1
xseg8 vdd vss vbp vbc t8 iop ion serstep10_array_segment n=32 wn=8.7 nfn=3 wp=1.1
xseg9 vdd vss vbp vbc t9 iop ion serstep10_array_segment n=32 wn=8.7 nfn=3 wp=1.1
xseg10 vdd vss vbp vbc t10 iop ion serstep10_array_segment n=32 wn=8.7 nfn=3 wp=1.1
xseg11 vdd vss vbp vbc t11 iop ion serstep10_array_segment n=32 wn=8.7 nfn=3 wp=1.1
xseg12 vdd vss vbp vbc t12 iop ion serstep10_array_segment n=32 wn=8.7 nfn=3 wp=1.1
xseg13 vdd vss vbp vbc t13 iop ion serstep10_array_segment n=32 wn=8.7 nfn=3 wp=1.1
xseg14 vdd vss vbp vbc t14 iop ion serstep10_array_segment n=32 wn=8.7 nfn=3 wp=1.1
xseg15 vdd vss vbp vbc t15 iop ion serstep10_array_segment n=32 wn=8.7 nfn=3 wp=1.1
xseg16 vdd vss vbp vbc t16 iop ion serstep10_array_segment n=32 wn=8.7 nfn=3 wp=1.1
xseg17 vdd vss vbp vbc t17 iop ion serstep10_array_segment n=32 wn=8.7 nfn=3 wp=1.1
xseg18 vdd vss vbp vbc t18 iop ion serstep10_array_segment n=32 wn=8.7 nfn=3 wp=1.1
xseg19 vdd vss vbp vbc t19 iop ion serstep10_array_segment n=32 wn=8.7 nfn=3 wp=1.1
xseg20 vdd vss vbp vbc t20 iop ion serstep10_array_segment n=32 wn=8.7 nfn=3 wp=1.1
xseg21 vdd vss vbp vbc t21 iop ion serstep10_array_segment n=32 wn=8.7 nfn=3 wp=1.1
xseg22 vdd vss vbp vbc t22 iop ion serstep10_array_segment n=32 wn=8.7 nfn=3 wp=1.1
xseg23 vdd vss vbp vbc t23 iop ion serstep10_array_segment n=32 wn=8.7 nfn=3 wp=1.1
xseg24 vdd vss vbp vbc t24 iop ion serstep10_array_segment n=32 wn=8.7 nfn=3 wp=1.1
xseg25 vdd vss vbp vbc t25 iop ion serstep10_array_segment n=32 wn=8.7 nfn=3 wp=1.1
xseg26 vdd vss vbp vbc t26 iop ion serstep10_array_segment n=32 wn=8.7 nfn=3 wp=1.1
xseg27 vdd vss vbp vbc t27 iop ion serstep10_array_segment n=32 wn=8.7 nfn=3 wp=1.1
xseg28 vdd vss vbp vbc t28 iop ion serstep10_array_segment n=32 wn=8.7 nfn=3 wp=1.1
xseg29 vdd vss vbp vbc t29 iop ion serstep10_array_segment n=32 wn=8.7 nfn=3 wp=1.1
xseg30 vdd vss vbp vbc t30 iop ion serstep10_array_segment n=32 wn=8.7 nfn=3 wp=1.1

* binary segments
xsegb0 vdd vss vbp vbc b0 iop ion serstep10_array_segment n=1 wn=3.36 nfn=1 wp=0.42
xsegb1 vdd vss vbp vbc b1 iop ion serstep10_array_segment n=2 wn=3.36 nfn=1 wp=0.42
xsegb2 vdd vss vbp vbc b2 iop ion serstep10_array_segment n=4 wn=3.36 nfn=1 wp=0.42
xsegb3 vdd vss vbp vbc b3 iop ion serstep10_array_segment n=8 wn=4.2 nfn=2 wp=0.52
xsegb4 vdd vss vbp vbc b4 iop ion serstep10_array_segment n=16 wn=5.7 nfn=2 wp=0.7

* dummies on the gate poly of the unit rows: two ring columns on each of the 32 rows and the binary group's spare unit
xdummy vdd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=162.5 l=20 nf=65 ad=47.125 as=47.125 pd=362.7 ps=362.7

* wire
cvbp vbp vss 200f
cvbc vbc vss 200f
ciop iop vss 150f
cion ion vss 150f
.ends

* Merged fingers match a single unit only under ngbehavior=hsa, which the kit spinit and signoff set.
* Without it ngspice bins on the total width and a merged segment carries less per unit.
.subckt serstep10_array_segment vdd vss vbp vbc sel iop ion n=1 wn=3.36 nfn=1 wp=0.42

* source and cascode
xsrc src vbp vdd vdd sky130_fd_pr__pfet_01v8 w={2.5*n} l=20 nf={n} ad={0.725*n} as={0.725*n} pd={5.58*n} ps={5.58*n}  $ a quarter of the 8-bit unit's w/l at its overdrive; the kit bins no pfet_01v8 longer than 20.2 um
xcas mid vbc src vdd sky130_fd_pr__pfet_01v8_lvt w={2.5*n} l=2.5 nf={n} ad={0.725*n} as={0.725*n} pd={5.58*n} ps={5.58*n}  $ a quarter of the 8-bit cascode's w/l, so vbc and the source vsd stay where they were

* the unit drains are pulled below ground while vbp falls at wake-up, so a small substrate diode
* holds them above -0.9 v
xclamp vss src sky130_fd_pr__diode_pw2nd_05v5 area=0.25 perim=2

* switch pair
xswp iop gp mid vdd sky130_fd_pr__pfet_01v8_lvt w={0.5*n} l=0.35 nf={n} ad={0.145*n} as={0.145*n} pd={1.58*n} ps={1.58*n}  $ the 8-bit switch's current density, so the cascode drain sits where it did
xswn ion gn mid vdd sky130_fd_pr__pfet_01v8_lvt w={0.5*n} l=0.35 nf={n} ad={0.145*n} as={0.145*n} pd={1.58*n} ps={1.58*n}

* driver, sized with the switch gate and its wire, and with an eight-times stronger pull-down,
* so that both switch gates cross low and the pair makes before it breaks
xinv1n gp sel vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf={nfn} ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58*nfn} ps={2*wn+0.58*nfn}
xinv1p gp sel vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xinv2n gn gp vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf={nfn} ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58*nfn} ps={2*wn+0.58*nfn}
xinv2p gn gp vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}

* wire
csrc src vss 40f  $ drain track across the matrix
cmid mid vss {2e-15+0.1e-15*n}
cgp gp vss 15f
cgn gn vss 15f
.ends
