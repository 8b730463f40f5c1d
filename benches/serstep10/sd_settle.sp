Serstep 10-bit memory settling after S1 closes on a 3 LSB step, hold droop and ISUB headroom
.include $ROOT/cells/serstep10_core.spice

.param codea=0 codeb=3 codec=3 coded=3
.param ttm=0.2u tsten=0.2u ts1on=0.2u ts1off=1.7u ts2on=1.8u tstep=1.9u tclose=6.9u tnext=7u tstep2=7.1u
.param tedge=0.2n

.include $ROOT/benches/serstep10/parts/core_controls.spice

* m1 holds 8 ua (code 0 with ib0) over the whole hold, then takes 8.75 ua (code 3 with ib0) when s1 closes again
vtm tm_source 0 pwl(0 0 {ttm} 0 {ttm+tedge} {vdd})
rtm tm_source tm 1k
vsten sten_source 0 pwl(0 0 {tsten} 0 {tsten+tedge} {vdd})
rsten sten_source sten 1k
vs1 s1_source 0 pwl(0 0 {ts1on} 0 {ts1on+tedge} {vdd} {ts1off} {vdd} {ts1off+tedge} 0 {tclose} 0 {tclose+tedge} {vdd})
rs1 s1_source s1 1k
vs2 s2_source 0 pwl(0 0 {ts2on} 0 {ts2on+tedge} {vdd} {tclose} {vdd} {tclose+tedge} 0)
rs2 s2_source s2 1k
vbe0 be0_source 0 pwl(0 0 {tsten} 0 {tsten+tedge} {vdd})
rbe0 be0_source be0 1k
rbe1 be1 0 1k

* isub replica: one unit on a copy of vbp, its drain swept once the memory has taken its sample
erepgate repgate 0 xcore.vbp 0 1
xrep repdrain repgate vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58
vrepsweep vdd repdrain pwl(0 0.8 2.8u 0.8 6.8u 0)

.control
set num_threads=1
save v(xcore.xsd.g1) v(vdd) v(xcore.xsd.isubs) v(repdrain) i(vrepsweep)
tran 0.5n 8.2u

* memory gate from 8 to 8.75 ua
meas tran gatelow avg v(xcore.xsd.g1) from=1.5u to=1.7u
meas tran gatehigh avg v(xcore.xsd.g1) from=8u to=8.2u
let volts_per_lsb = (gatehigh - gatelow) / 3
let error_lsb = abs(v(xcore.xsd.g1) - gatehigh) / volts_per_lsb
meas tran tsettled when error_lsb=0.01 cross=last from=6.9u
meas tran gatepeak max v(xcore.xsd.g1) from=6.9u to=8.2u
let settle_ns = (tsettled - 6.9u) * 1e9
let overshoot_pct = 100 * (gatepeak - gatehigh) / (gatehigh - gatelow)
echo "settle_ns = $&settle_ns"
echo "overshoot_pct = $&overshoot_pct"
echo "volts_per_lsb = $&volts_per_lsb"

* droop over the whole hold: s1 open, s2 closed, code step, 1 us settle, 4 us gate
meas tran holdstart find v(xcore.xsd.g1) at=1.72u
meas tran holdend find v(xcore.xsd.g1) at=6.9u
let droop_lsb = abs(holdend - holdstart) / volts_per_lsb
echo "droop_lsb = $&droop_lsb"

* isub headroom at the ico's standing current, against the vsd where a replica loses 1 % of its current
let isubdrop = v(vdd) - v(xcore.xsd.isubs)
let repdrop = v(vdd) - v(repdrain)
let repcurrent = abs(i(vrepsweep))
meas tran isubvsd find isubdrop at=1.6u
meas tran isubvsdhold find isubdrop at=6.8u
meas tran tatvsd when repdrop=isubvsd fall=1 from=2.8u
meas tran iatvsd find repcurrent at=tatvsd
let ilow = 0.99 * iatvsd
meas tran tknee when repcurrent=ilow cross=1 from=2.8u
meas tran vsdknee find repdrop at=tknee
let isub_margin_v = isubvsd - vsdknee
let isub_margin_hold_v = isubvsdhold - vsdknee
echo "isub_vsd_v = $&isubvsd"
echo "isub_vdsat_v = $&vsdknee"
echo "isub_margin_v = $&isub_margin_v"
echo "isub_margin_hold_v = $&isub_margin_hold_v"
.endc
.end
