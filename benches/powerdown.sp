Serstep self-test blocks powered down, normal mode
.include $ROOT/cells/serstep_ref.spice
.include $ROOT/cells/serstep_array.spice
.include $ROOT/cells/serstep_out.spice
.include $ROOT/cells/serstep_sd.spice
.include $ROOT/cells/serstep_ico.spice

* the self-test blocks on a supply of their own
vdd vdd 0 {vdd}
vddst vddst 0 {vdd}
iref vdd iref 10u
rref vdd iref 100meg
ven en_source 0 {vdd}
ren en_source en 1k
rtrimlow trimlow 0 1k
rtrimhigh vdd trimhigh 1k

* full scale in normal mode, every self-test control low
rcode vdd code 1k
rlow low 0 1k

xref vdd 0 iref trimlow trimlow trimlow trimlow trimhigh en vbp vbc serstep_ref
xarray vdd 0 vbp vbc code code code code code code code code code code code code code code code
+ code code code code iop ion serstep_array
xout vdd 0 iop ion low outp outn iin serstep_out
xsd vddst 0 vbp vbc iin low low low low low iico serstep_sd
xico vddst 0 iico low cko serstep_ico

* wire
cvbp vbp 0 60f
cvbc vbc 0 60f
ciop iop 0 80f
cion ion 0 80f
ciin iin 0 20f
ccko cko 0 5f

.control
set num_threads=1
save i(vddst)
tran 1n 2u
meas tran idd avg i(vddst) from=1.5u to=2u
let idd_off_ua = -idd * 1e6
echo "idd_off_ua = $&idd_off_ua"
.endc
.end
