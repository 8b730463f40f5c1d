Serstep 10-bit DAC transfer curve, every code swept into the load
.include $ROOT/cells/serstep10_ref.spice
.include $ROOT/cells/serstep10_array.spice
.include $ROOT/cells/serstep_out.spice

* supply and reference
vdd vdd 0 {vdd}
iref vdd iref 10u
rref vdd iref 100meg

* dac, reference at its reset trim, normal mode
xref vdd 0 iref trim0 trim1 trim2 trim3 trim4 en vbp vbc serstep10_ref
xarray vdd 0 vbp vbc t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 b0 b1 b2 b3 b4 iopa iona serstep10_array
vmeasp iopa iop 0
vmeasn iona ion 0
xout vdd 0 iop ion tm outp outn iin serstep_out
viin iinsrc 0 0.6
riin iinsrc iin 1k

* static controls
ven ensrc 0 {vdd}
ren ensrc en 100
vtm tmsrc 0 0
rtm tmsrc tm 100
vtrim0 trim0src 0 0
rtrim0 trim0src trim0 100
vtrim1 trim1src 0 0
rtrim1 trim1src trim1 100
vtrim2 trim2src 0 0
rtrim2 trim2src trim2 100
vtrim3 trim3src 0 0
rtrim3 trim3src trim3 100
vtrim4 trim4src 0 {vdd}
rtrim4 trim4src trim4 100

* code decoder
vcode code 0 0
bt0 t0src 0 v = v(code) > 31.5 ? {vdd} : 0
bt1 t1src 0 v = v(code) > 63.5 ? {vdd} : 0
bt2 t2src 0 v = v(code) > 95.5 ? {vdd} : 0
bt3 t3src 0 v = v(code) > 127.5 ? {vdd} : 0
bt4 t4src 0 v = v(code) > 159.5 ? {vdd} : 0
bt5 t5src 0 v = v(code) > 191.5 ? {vdd} : 0
bt6 t6src 0 v = v(code) > 223.5 ? {vdd} : 0
bt7 t7src 0 v = v(code) > 255.5 ? {vdd} : 0
bt8 t8src 0 v = v(code) > 287.5 ? {vdd} : 0
bt9 t9src 0 v = v(code) > 319.5 ? {vdd} : 0
bt10 t10src 0 v = v(code) > 351.5 ? {vdd} : 0
bt11 t11src 0 v = v(code) > 383.5 ? {vdd} : 0
bt12 t12src 0 v = v(code) > 415.5 ? {vdd} : 0
bt13 t13src 0 v = v(code) > 447.5 ? {vdd} : 0
bt14 t14src 0 v = v(code) > 479.5 ? {vdd} : 0
bt15 t15src 0 v = v(code) > 511.5 ? {vdd} : 0
bt16 t16src 0 v = v(code) > 543.5 ? {vdd} : 0
bt17 t17src 0 v = v(code) > 575.5 ? {vdd} : 0
bt18 t18src 0 v = v(code) > 607.5 ? {vdd} : 0
bt19 t19src 0 v = v(code) > 639.5 ? {vdd} : 0
bt20 t20src 0 v = v(code) > 671.5 ? {vdd} : 0
bt21 t21src 0 v = v(code) > 703.5 ? {vdd} : 0
bt22 t22src 0 v = v(code) > 735.5 ? {vdd} : 0
bt23 t23src 0 v = v(code) > 767.5 ? {vdd} : 0
bt24 t24src 0 v = v(code) > 799.5 ? {vdd} : 0
bt25 t25src 0 v = v(code) > 831.5 ? {vdd} : 0
bt26 t26src 0 v = v(code) > 863.5 ? {vdd} : 0
bt27 t27src 0 v = v(code) > 895.5 ? {vdd} : 0
bt28 t28src 0 v = v(code) > 927.5 ? {vdd} : 0
bt29 t29src 0 v = v(code) > 959.5 ? {vdd} : 0
bt30 t30src 0 v = v(code) > 991.5 ? {vdd} : 0
bb0 b0src 0 v = {vdd} * (floor(v(code) + 0.5) - 2 * floor(v(code) / 2 + 0.25))
bb1 b1src 0 v = {vdd} * (floor(v(code) / 2 + 0.25) - 2 * floor(v(code) / 4 + 0.125))
bb2 b2src 0 v = {vdd} * (floor(v(code) / 4 + 0.125) - 2 * floor(v(code) / 8 + 0.0625))
bb3 b3src 0 v = {vdd} * (floor(v(code) / 8 + 0.0625) - 2 * floor(v(code) / 16 + 0.03125))
bb4 b4src 0 v = {vdd} * (floor(v(code) / 16 + 0.03125) - 2 * floor(v(code) / 32 + 0.015625))
rt0 t0src t0 100
rt1 t1src t1 100
rt2 t2src t2 100
rt3 t3src t3 100
rt4 t4src t4 100
rt5 t5src t5 100
rt6 t6src t6 100
rt7 t7src t7 100
rt8 t8src t8 100
rt9 t9src t9 100
rt10 t10src t10 100
rt11 t11src t11 100
rt12 t12src t12 100
rt13 t13src t13 100
rt14 t14src t14 100
rt15 t15src t15 100
rt16 t16src t16 100
rt17 t17src t17 100
rt18 t18src t18 100
rt19 t19src t19 100
rt20 t20src t20 100
rt21 t21src t21 100
rt22 t22src t22 100
rt23 t23src t23 100
rt24 t24src t24 100
rt25 t25src t25 100
rt26 t26src t26 100
rt27 t27src t27 100
rt28 t28src t28 100
rt29 t29src t29 100
rt30 t30src t30 100
rb0 b0src b0 100
rb1 b1src b1 100
rb2 b2src b2 100
rb3 b3src b3 100
rb4 b4src b4 100

.control
set num_threads=1
save v(outp) i(vmeasp)
* under the kit's hspice compatibility ngspice solves every sweep point from its initial guess,
* where the direct newton attempt always fails, so go straight to gmin stepping
* the tighter reltol keeps a point from stopping early on vbp, whose large gate load makes the
* newton steps small long before the error is
option noopiter klu reltol=1e-4
dc vcode 0 1023 1
let iout = i(vmeasp)
set wr_singlescale
set wr_vecnames
wrdata dac_sweep.dat v(outp) iout
quit
.endc
.end
