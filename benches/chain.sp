Serstep whole circuit, self-test measurements base, b0 and t7 with one cycle each
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/cells/serstep_core.spice
.include $ROOT/benches/parts/chain_circuit.spice

.param iref=10u
.param tedge=0.2n
.csparam half={vccd/2}

* first run: base and b0, measurements 0 to 1
* second run: t7, measurement 12
vstart start_source 0 pwl(0 0 1u 0 {1u+tedge} {vccd} 1.5u {vccd} {1.5u+tedge} 0 30u 0 {30u+tedge} {vccd} 30.5u {vccd} {30.5u+tedge} 0)
rstart start_source bist_start 100
rcycles vccd cycles 1k
vfirst2 first2_source 0 pwl(0 0 29.5u 0 {29.5u+tedge} {vccd})
rfirst2 first2_source first2 1k
vfirst3 first3_source 0 pwl(0 0 29.5u 0 {29.5u+tedge} {vccd})
rfirst3 first3_source first3 1k
vlast0 last0_source 0 pwl(0 {vccd} 29.5u {vccd} {29.5u+tedge} 0)
rlast0 last0_source last0 1k
vlast2 last2_source 0 pwl(0 0 29.5u 0 {29.5u+tedge} {vccd})
rlast2 last2_source last2 1k
vlast3 last3_source 0 pwl(0 0 29.5u 0 {29.5u+tedge} {vccd})
rlast3 last3_source last3 1k
rfirst0 first0 0 1k
rfirst1 first1 0 1k
rfirst4 first4 0 1k
rlast1 last1 0 1k
rlast4 last4 0 1k

* result select: 0 and 1 after the first run, 12 after the second
vsel0 sel0_source 0 pwl(0 0 28.75u 0 {28.75u+tedge} {vccd} 29.25u {vccd} {29.25u+tedge} 0)
rsel0 sel0_source sel0 1k
vsel2 sel2_source 0 pwl(0 0 29.25u 0 {29.25u+tedge} {vccd})
rsel2 sel2_source sel2 1k
vsel3 sel3_source 0 pwl(0 0 29.25u 0 {29.25u+tedge} {vccd})
rsel3 sel3_source sel3 1k
rsel1 sel1 0 1k
rsel4 sel4 0 1k

.control
set num_threads=1
set xtrtol=7
save result done error busy i(vdd) v(tm) v(sten)
tran 1n 46.5u
meas tran done1 find v(done) at=28.6u
meas tran done2 find v(done) at=46.3u
meas tran base_counts find v(result) at=28.7u
meas tran b0_counts find v(result) at=29.2u
meas tran t7_counts find v(result) at=46.4u
meas tran error1 find v(error) at=28.7u
meas tran error2 find v(error) at=46.4u
meas tran idd avg i(vdd) from=4u to=24u
if done1 lt half or done2 lt half
  echo "chain: self-test not done before the read"
  quit 1
end
if error1 gt half or error2 gt half
  echo "chain: bist_error set"
  quit 1
end
let b0_step = b0_counts - base_counts
let t7_step = t7_counts - base_counts
let idd_ma = -idd * 1e3
echo "baseline_counts = $&base_counts"
echo "step_counts = $&b0_step"
echo "step_counts = $&t7_step"
echo "idd_test_ma = $&idd_ma"
.endc
.end
