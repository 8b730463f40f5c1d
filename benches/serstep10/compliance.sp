Serstep 10-bit DAC output compliance, load and memory input against 0 V
.include $ROOT/cells/serstep10_ref.spice
.include $ROOT/cells/serstep10_array.spice
.include $ROOT/cells/serstep_out.spice

* supply and reference
vdd vdd 0 {vdd}
iref vdd iref 10u
rref vdd iref 100meg

* dac at the reset trim
xref vdd 0 iref trim0 trim1 trim2 trim3 trim4 en vbp vbc serstep10_ref
xarray vdd 0 vbp vbc t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 b0 b1 b2 b3 b4 iopa iona serstep10_array
vmeasp iopa iop 0
vmeasn iona ion 0
xout vdd 0 iop ion tm outp outn iin serstep_out

* outp held at 0 v through a bench source in the reference case
vhold holdsrc 0 0
rhold holdsrc outp 1e12

* memory input, 0.7 v or 0 v
viin iin 0 0.7

* static controls
ven ensrc 0 {vdd}
ren ensrc en 100
vtm tmsrc 0 0
rtm tmsrc tm 100
vlow low 0 0
vhigh high 0 {vdd}
rtrim0 low trim0 100
rtrim1 low trim1 100
rtrim2 low trim2 100
rtrim3 low trim3 100
rtrim4 high trim4 100

* segment inputs, t0 on its own source for the memory case
vfull fullsrc 0 {vdd}
vt0 t0src 0 {vdd}
rt0 t0src t0 100
rt1 fullsrc t1 100
rt2 fullsrc t2 100
rt3 fullsrc t3 100
rt4 fullsrc t4 100
rt5 fullsrc t5 100
rt6 fullsrc t6 100
rt7 fullsrc t7 100
rt8 fullsrc t8 100
rt9 fullsrc t9 100
rt10 fullsrc t10 100
rt11 fullsrc t11 100
rt12 fullsrc t12 100
rt13 fullsrc t13 100
rt14 fullsrc t14 100
rt15 fullsrc t15 100
rt16 fullsrc t16 100
rt17 fullsrc t17 100
rt18 fullsrc t18 100
rt19 fullsrc t19 100
rt20 fullsrc t20 100
rt21 fullsrc t21 100
rt22 fullsrc t22 100
rt23 fullsrc t23 100
rt24 fullsrc t24 100
rt25 fullsrc t25 100
rt26 fullsrc t26 100
rt27 fullsrc t27 100
rt28 fullsrc t28 100
rt29 fullsrc t29 100
rt30 fullsrc t30 100
rb0 fullsrc b0 100
rb1 fullsrc b1 100
rb2 fullsrc b2 100
rb3 fullsrc b3 100
rb4 fullsrc b4 100
.control
set num_threads=1
save i(vmeasp) i(viin) v(vdd) v(outp) v(iop) v(iin) v(xarray.xseg0.mid) v(xarray.xseg0.src)

* load case, full scale into the load
op
let iload = i(vmeasp)
let s0leak = abs(i(viin)) * 1e9
let sourcevsd = v(vdd) - v(xarray.xseg0.src)
let cascodevsd = v(xarray.xseg0.src) - v(xarray.xseg0.mid)
echo outp_v = $&v(outp)
echo iop_v = $&v(iop)
echo source_vsd_v = $&sourcevsd
echo cascode_vsd_v = $&cascodevsd
echo s0_leak_na = $&s0leak
alter rhold = 1e-3
op
let izero = i(vmeasp)
let loss = 1023 * (izero - op1.iload) / izero
echo loss_lsb = $&loss
alter rhold = 1e12

* memory case, test mode, t0 alone through s0
alter vfull dc = 0
alter vtm dc = $&op1.v(vdd)
alter viin dc = 0.7
op
let imem = i(vmeasp)
let sourcevsdmem = v(vdd) - v(xarray.xseg0.src)
let cascodevsdmem = v(xarray.xseg0.src) - v(xarray.xseg0.mid)
let sdrop = v(iop) - v(iin)
echo memory_source_vsd_v = $&sourcevsdmem
echo memory_cascode_vsd_v = $&cascodevsdmem
echo s0_drop_v = $&sdrop
alter viin dc = 0
op
let lossmem = 1023 * (i(vmeasp) - op3.imem) / op2.izero
echo loss_lsb = $&lossmem
quit
.endc
.end
