Serstep DAC transfer curve into the load, from the codes at the segment boundaries
.include $ROOT/cells/serstep_ref.spice
.include $ROOT/cells/serstep_array.spice
.include $ROOT/cells/serstep_out.spice

* supply and reference
vdd vdd 0 {vdd}
iref vdd iref 10u
rref vdd iref 100meg

* dac, reference at its reset trim, normal mode
xref vdd 0 iref trim0 trim1 trim2 trim3 trim4 en vbp vbc serstep_ref
xarray vdd 0 vbp vbc t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 b0 b1 b2 b3 iopa iona serstep_array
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
bt0 t0src 0 v = v(code) > 15.5 ? {vdd} : 0
bt1 t1src 0 v = v(code) > 31.5 ? {vdd} : 0
bt2 t2src 0 v = v(code) > 47.5 ? {vdd} : 0
bt3 t3src 0 v = v(code) > 63.5 ? {vdd} : 0
bt4 t4src 0 v = v(code) > 79.5 ? {vdd} : 0
bt5 t5src 0 v = v(code) > 95.5 ? {vdd} : 0
bt6 t6src 0 v = v(code) > 111.5 ? {vdd} : 0
bt7 t7src 0 v = v(code) > 127.5 ? {vdd} : 0
bt8 t8src 0 v = v(code) > 143.5 ? {vdd} : 0
bt9 t9src 0 v = v(code) > 159.5 ? {vdd} : 0
bt10 t10src 0 v = v(code) > 175.5 ? {vdd} : 0
bt11 t11src 0 v = v(code) > 191.5 ? {vdd} : 0
bt12 t12src 0 v = v(code) > 207.5 ? {vdd} : 0
bt13 t13src 0 v = v(code) > 223.5 ? {vdd} : 0
bt14 t14src 0 v = v(code) > 239.5 ? {vdd} : 0
bb0 b0src 0 v = {vdd} * (floor(v(code) + 0.5) - 2 * floor(v(code) / 2 + 0.25))
bb1 b1src 0 v = {vdd} * (floor(v(code) / 2 + 0.25) - 2 * floor(v(code) / 4 + 0.125))
bb2 b2src 0 v = {vdd} * (floor(v(code) / 4 + 0.125) - 2 * floor(v(code) / 8 + 0.0625))
bb3 b3src 0 v = {vdd} * (floor(v(code) / 8 + 0.0625) - 2 * floor(v(code) / 16 + 0.03125))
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
rb0 b0src b0 100
rb1 b1src b1 100
rb2 b2src b2 100
rb3 b3src b3 100

.control
set num_threads=1
* under the kit's hspice compatibility ngspice solves every point from its initial guess,
* where the direct newton attempt always fails, so go straight to gmin stepping
* the tighter reltol keeps a point from stopping early on vbp, whose large gate load makes the
* newton steps small long before the error is, which read up to 0.7 lsb off at ss
option noopiter klu reltol=1e-4

* code 0, the binary weights, the thermometer steps and full scale; serstep.superposition
* rebuilds the other codes from these
set appendwrite
set wr_singlescale
foreach code 0 1 2 4 8 16 32 48 64 80 96 112 128 144 160 176 192 208 224 240 255
  alter vcode dc = $code
  op
  let code = $code
  let iout = i(vmeasp)
  wrdata dac_points.dat code v(outp) iout
end
quit
.endc
.end
