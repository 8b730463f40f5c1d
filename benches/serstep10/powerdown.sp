Serstep 10-bit self-test blocks powered down, normal mode
.include $ROOT/cells/serstep10_ref.spice
.include $ROOT/cells/serstep10_array.spice
.include $ROOT/cells/serstep_out.spice
.include $ROOT/cells/serstep10_sd.spice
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

xref vdd 0 iref trimlow trimlow trimlow trimlow trimhigh en vbp vbc serstep10_ref
xarray vdd 0 vbp vbc code code code code code code code code code code code code code code code code
+ code code code code code code code code code code code code code code code
+ code code code code code iop ion serstep10_array
xout vdd 0 iop ion low outp outn iin serstep_out
xsd vddst 0 vbp vbc iin low low low low low iico serstep10_sd
xico vddst 0 iico low cko serstep_ico

* wire
cvbp vbp 0 200f
cvbc vbc 0 200f
ciop iop 0 200f
cion ion 0 200f
ciin iin 0 40f
ciico iico 0 20f
ccko cko 0 5f

.control
set num_threads=1
save i(vddst) v(vbp)
tran 10n 24u

* the bias sources' leakage follows vbp, which takes some 16 us to settle after en,
* so the current is read only once vbp has stopped moving
meas tran vbpearly find v(vbp) at=20u
meas tran vbplate find v(vbp) at=24u
let vbp_drift_mv = abs(vbplate - vbpearly) * 1e3
echo "vbp_drift_mv = $&vbp_drift_mv"
meas tran idd avg i(vddst) from=22u to=24u
let idd_off_ua = -idd * 1e6
if vbp_drift_mv lt 0.5
  echo "idd_off_ua = $&idd_off_ua"
else
  echo "powerdown: vbp still moving, no current read"
end
.endc
.end
