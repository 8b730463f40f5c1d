Serstep 10-bit code steps in normal mode, 0 to 1023 and back, then the carry 511 to 512 and back
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/cells/serstep10_core.spice

* code edges: 0 to 1023, 1023 to 0, 0 to 511 (not judged), 511 to 512, 512 to 511,
* each followed by a 500 ns hold whose last 100 ns give its settled level
* a full-scale step kicks vbc, which recovers with a time constant near 110 ns, so a 300 ns hold
* left the output still moving at ss and 85 c
.param edge1=0.2u edge2=0.7u edge3=1.2u edge4=1.7u edge5=2.2u
.param tedge=0.2n

* supplies
vdd vdd 0 {vdd}
vccd vccd 0 {vccd}

* reference current and static pins, normal mode at the reset trim code
iref vdd iref 10u
rref vdd iref 100meg
ven en_source 0 {vdd}
ren en_source en 1k
rtrimlow trimlow 0 1k
rtrimhigh vdd trimhigh 1k
rtm tm 0 1k
rs1 s1 0 1k
rs2 s2 0 1k
rbe0 be0 0 1k
rbe1 be1 0 1k
rsten sten 0 1k

* register outputs of the code, one source a group of pins that switch together
vthigh thigh 0 pwl(0 0 {edge1} 0 {edge1+tedge} {vccd} {edge2} {vccd} {edge2+tedge} 0)
vtlow tlow 0 pwl(0 0 {edge1} 0 {edge1+tedge} {vccd} {edge2} {vccd} {edge2+tedge} 0 {edge3} 0 {edge3+tedge} {vccd})
vtcarry tcarry 0 pwl(0 0 {edge1} 0 {edge1+tedge} {vccd} {edge2} {vccd} {edge2+tedge} 0
+ {edge4} 0 {edge4+tedge} {vccd} {edge5} {vccd} {edge5+tedge} 0)
vbinary binary 0 pwl(0 0 {edge1} 0 {edge1+tedge} {vccd} {edge2} {vccd} {edge2+tedge} 0
+ {edge3} 0 {edge3+tedge} {vccd} {edge4} {vccd} {edge4+tedge} 0 {edge5} 0 {edge5+tedge} {vccd})

* kit buffers between the code register and the core
xbuft0 tlow 0 0 vccd vccd t0 sky130_fd_sc_hd__buf_2
xbuft1 tlow 0 0 vccd vccd t1 sky130_fd_sc_hd__buf_2
xbuft2 tlow 0 0 vccd vccd t2 sky130_fd_sc_hd__buf_2
xbuft3 tlow 0 0 vccd vccd t3 sky130_fd_sc_hd__buf_2
xbuft4 tlow 0 0 vccd vccd t4 sky130_fd_sc_hd__buf_2
xbuft5 tlow 0 0 vccd vccd t5 sky130_fd_sc_hd__buf_2
xbuft6 tlow 0 0 vccd vccd t6 sky130_fd_sc_hd__buf_2
xbuft7 tlow 0 0 vccd vccd t7 sky130_fd_sc_hd__buf_2
xbuft8 tlow 0 0 vccd vccd t8 sky130_fd_sc_hd__buf_2
xbuft9 tlow 0 0 vccd vccd t9 sky130_fd_sc_hd__buf_2
xbuft10 tlow 0 0 vccd vccd t10 sky130_fd_sc_hd__buf_2
xbuft11 tlow 0 0 vccd vccd t11 sky130_fd_sc_hd__buf_2
xbuft12 tlow 0 0 vccd vccd t12 sky130_fd_sc_hd__buf_2
xbuft13 tlow 0 0 vccd vccd t13 sky130_fd_sc_hd__buf_2
xbuft14 tlow 0 0 vccd vccd t14 sky130_fd_sc_hd__buf_2
xbuft15 tcarry 0 0 vccd vccd t15 sky130_fd_sc_hd__buf_2
xbuft16 thigh 0 0 vccd vccd t16 sky130_fd_sc_hd__buf_2
xbuft17 thigh 0 0 vccd vccd t17 sky130_fd_sc_hd__buf_2
xbuft18 thigh 0 0 vccd vccd t18 sky130_fd_sc_hd__buf_2
xbuft19 thigh 0 0 vccd vccd t19 sky130_fd_sc_hd__buf_2
xbuft20 thigh 0 0 vccd vccd t20 sky130_fd_sc_hd__buf_2
xbuft21 thigh 0 0 vccd vccd t21 sky130_fd_sc_hd__buf_2
xbuft22 thigh 0 0 vccd vccd t22 sky130_fd_sc_hd__buf_2
xbuft23 thigh 0 0 vccd vccd t23 sky130_fd_sc_hd__buf_2
xbuft24 thigh 0 0 vccd vccd t24 sky130_fd_sc_hd__buf_2
xbuft25 thigh 0 0 vccd vccd t25 sky130_fd_sc_hd__buf_2
xbuft26 thigh 0 0 vccd vccd t26 sky130_fd_sc_hd__buf_2
xbuft27 thigh 0 0 vccd vccd t27 sky130_fd_sc_hd__buf_2
xbuft28 thigh 0 0 vccd vccd t28 sky130_fd_sc_hd__buf_2
xbuft29 thigh 0 0 vccd vccd t29 sky130_fd_sc_hd__buf_2
xbuft30 thigh 0 0 vccd vccd t30 sky130_fd_sc_hd__buf_2
xbufb0 binary 0 0 vccd vccd b0 sky130_fd_sc_hd__buf_2
xbufb1 binary 0 0 vccd vccd b1 sky130_fd_sc_hd__buf_2
xbufb2 binary 0 0 vccd vccd b2 sky130_fd_sc_hd__buf_2
xbufb3 binary 0 0 vccd vccd b3 sky130_fd_sc_hd__buf_2
xbufb4 binary 0 0 vccd vccd b4 sky130_fd_sc_hd__buf_2

* wire
cwt0 t0 0 10f
cwt1 t1 0 10f
cwt2 t2 0 10f
cwt3 t3 0 10f
cwt4 t4 0 10f
cwt5 t5 0 10f
cwt6 t6 0 10f
cwt7 t7 0 10f
cwt8 t8 0 10f
cwt9 t9 0 10f
cwt10 t10 0 10f
cwt11 t11 0 10f
cwt12 t12 0 10f
cwt13 t13 0 10f
cwt14 t14 0 10f
cwt15 t15 0 10f
cwt16 t16 0 10f
cwt17 t17 0 10f
cwt18 t18 0 10f
cwt19 t19 0 10f
cwt20 t20 0 10f
cwt21 t21 0 10f
cwt22 t22 0 10f
cwt23 t23 0 10f
cwt24 t24 0 10f
cwt25 t25 0 10f
cwt26 t26 0 10f
cwt27 t27 0 10f
cwt28 t28 0 10f
cwt29 t29 0 10f
cwt30 t30 0 10f
cwb0 b0 0 10f
cwb1 b1 0 10f
cwb2 b2 0 10f
cwb3 b3 0 10f
cwb4 b4 0 10f

* analog core, tm, s1, s2, be0, be1 and sten held low
xcore vdd 0 iref trimlow trimlow trimlow trimlow trimhigh en
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30
+ b0 b1 b2 b3 b4 tm s1 s2 be0 be1 sten outp outn cko serstep10_core

* external loads beside the 2 kohm loads, logic input on cko
coutp outp 0 2p
coutn outn 0 2p
ccko cko 0 5f

.control
set num_threads=1
* the glitch area moves by 10 % with the time points under the default reltol, and within 1 %
* of a 0.05 ns reference at this tolerance and step
option reltol=1e-4
save v(outp) v(thigh) v(tlow) v(tcarry) v(binary)
tran 0.1n 2.7u 0 0.5n
wrdata code_steps.dat v(outp) v(thigh) v(tlow) v(tcarry) v(binary)
quit
.endc
.end
