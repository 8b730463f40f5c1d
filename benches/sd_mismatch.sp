Serstep ico count in the up gate of a -3 LSB step, with mismatch
.include $ROOT/cells/serstep_core.spice

* code 7 to 4 with ib0 on, so m1 holds 15 units and the ico gets its standing current less 3 units
.param codea=7 codeb=4
.param ttm=0.2u tsten=0.2u ts1on=0.2u ts1off=1.7u ts2on=1.8u tstep=1.9u
.param gateon=2.9u gateoff=6.9u
.param tedge=0.2n
.csparam vdd_level={vdd}
.csparam gate_on={gateon}
.csparam gate_off={gateoff}

.include $ROOT/benches/parts/core_controls.spice

* sequence controls
vtm tm_source 0 pwl(0 0 {ttm} 0 {ttm+tedge} {vdd})
rtm tm_source tm 1k
vsten sten_source 0 pwl(0 0 {tsten} 0 {tsten+tedge} {vdd})
rsten sten_source sten 1k
vs1 s1_source 0 pwl(0 0 {ts1on} 0 {ts1on+tedge} {vdd} {ts1off} {vdd} {ts1off+tedge} 0)
rs1 s1_source s1 1k
vs2 s2_source 0 pwl(0 0 {ts2on} 0 {ts2on+tedge} {vdd})
rs2 s2_source s2 1k
vbias bias_source 0 pwl(0 0 {tsten} 0 {tsten+tedge} {vdd})
rbe0 bias_source be0 1k
rbe1 0 be1 1k

.control
set num_threads=1
save v(cko) v(xcore.iin) v(xcore.xsd.dif)
tran 1n 6.9u

* memory input and difference node, which move with the seed
meas tran iin_v find v(xcore.iin) at=1.6u
meas tran dif_v find v(xcore.xsd.dif) at=2.8u
echo "memory_input_v = $&iin_v"
echo "difference_node_v = $&dif_v"

* rising cko edges inside the up gate, with hysteresis so that numerical ringing counts nothing
let high = v(cko) gt 0.7 * vdd_level
let low = v(cko) lt 0.3 * vdd_level
let stamps = time
let points = length(stamps)
let edges = 0
let armed = 0
let index = 0
while index < points
  if low[index]
    let armed = 1
  end
  if high[index] & armed
    let armed = 0
    if stamps[index] > gate_on
      if stamps[index] <= gate_off
        let edges = edges + 1
      end
    end
  end
  let index = index + 1
end
echo "min_gate_counts = $&edges"
.endc
.end
