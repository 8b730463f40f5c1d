Serstep memory settling after S1 closes on a 3 LSB step
.include $ROOT/cells/serstep_core.spice

.param codea=0 codeb=15
.param ttm=0.5u tsten=0.5u ts1on=0.5u ts1off=3u ts2on=3.1u tstep=3.2u tclose=4u
.param tedge=0.2n

.include $ROOT/benches/parts/core_controls.spice

* m1 holds 12 units (ib0, ib1), then takes 15 (code 15) when s1 closes again
vtm tm_source 0 pwl(0 0 {ttm} 0 {ttm+tedge} {vdd})
rtm tm_source tm 1k
vsten sten_source 0 pwl(0 0 {tsten} 0 {tsten+tedge} {vdd})
rsten sten_source sten 1k
vs1 s1_source 0 pwl(0 0 {ts1on} 0 {ts1on+tedge} {vdd} {ts1off} {vdd} {ts1off+tedge} 0 {tclose} 0 {tclose+tedge} {vdd})
rs1 s1_source s1 1k
vs2 s2_source 0 pwl(0 0 {ts2on} 0 {ts2on+tedge} {vdd} {tclose} {vdd} {tclose+tedge} 0)
rs2 s2_source s2 1k
vbias bias_source 0 pwl(0 0 {tsten} 0 {tsten+tedge} {vdd} {tstep} {vdd} {tstep+tedge} 0)
rbe0 bias_source be0 1k
rbe1 bias_source be1 1k

.control
set num_threads=1
save v(xcore.xsd.g1)
tran 0.2n 5.5u

* memory gate from 12 to 15 units
meas tran gate12 avg v(xcore.xsd.g1) from=2.8u to=3u
meas tran gate15 avg v(xcore.xsd.g1) from=5.3u to=5.5u
let volts_per_lsb = (gate15 - gate12) / 3
let error_lsb = abs(v(xcore.xsd.g1) - gate15) / volts_per_lsb
meas tran tsettled when error_lsb=0.01 cross=last from=4u
meas tran gatepeak max v(xcore.xsd.g1) from=4u to=5.5u
let settle_ns = (tsettled - 4u) * 1e9
let overshoot_pct = 100 * (gatepeak - gate15) / (gate15 - gate12)
echo "settle_ns = $&settle_ns"
echo "overshoot_pct = $&overshoot_pct"

* hold droop of the 12 unit memory, scaled to 5 us
meas tran holdstart find v(xcore.xsd.g1) at=3.5u
meas tran holdend find v(xcore.xsd.g1) at=3.95u
let droop_lsb = abs(holdend - holdstart) / volts_per_lsb * 5 / 0.45
echo "droop_lsb = $&droop_lsb"
.endc
.end
