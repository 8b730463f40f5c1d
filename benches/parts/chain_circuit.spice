.model logic_core d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/serstep_logic_cosim.vvp"] delay=0.3n
.model to_digital adc_bridge in_low={vccd/2} in_high={vccd/2} rise_delay=0.1n fall_delay=0.1n
.model to_analog dac_bridge out_low=0 out_high={vccd} t_rise=0.2n t_fall=0.2n

* supplies
vdd vdd 0 {vdd}
vccd vccd 0 {vccd}

* reference current and static pins
iref vdd iref {iref}
rref vdd iref 100meg
cref iref 0 1p
ven en_source 0 {vdd}
ren en_source en 1k
vtrimlow trim_low 0 0
rtrimlow trim_low trimlow 1k
vtrimhigh trim_high 0 {vdd}
rtrimhigh trim_high trimhigh 1k

* clock and reset
vclk clk_source 0 pulse(0 {vccd} 50n 0.2n 0.2n 49.8n 100n)
rclk clk_source clk 100
vrst rst_source 0 pwl(0 {vccd} 50n {vccd} 50.2n 0 350n 0 350.2n {vccd})
rrst rst_source rst_n 100
rhigh vccd high 1k
rlow low 0 1k

* logic
ainputs [clk rst_n bist_start cko cycles first4 first3 first2 first1 first0 last4 last3 last2 last1 last0 sel4 sel3 sel2 sel1 sel0]
+ [dclk drst_n dbist_start dcko dcycles dfirst4 dfirst3 dfirst2 dfirst1 dfirst0 dlast4 dlast3 dlast2 dlast1 dlast0 dsel4 dsel3 dsel2 dsel1 dsel0] to_digital
acodelow [low] [dlow] to_digital
alogic [dclk drst_n dbist_start dcko dcycles dfirst4 dfirst3 dfirst2 dfirst1 dfirst0 dlast4 dlast3 dlast2 dlast1
+ dlast0 dlow dlow dlow dlow dlow dlow dlow dlow dsel4 dsel3 dsel2 dsel1 dsel0]
+ [dtm ds1 ds2 dbe0 dbe1 dsten dt14 dt13 dt12 dt11 dt10 dt9 dt8 dt7 dt6 dt5 dt4 dt3 dt2 dt1 dt0 db3 db2 db1 db0
+ dbusy ddone derror dr9 dr8 dr7 dr6 dr5 dr4 dr3 dr2 dr1 dr0] logic_core
aoutputs [dtm ds1 ds2 dbe0 dbe1 dsten dt14 dt13 dt12 dt11 dt10 dt9 dt8 dt7 dt6 dt5 dt4 dt3 dt2 dt1 dt0 db3 db2 db1 db0]
+ [ltm ls1 ls2 lbe0 lbe1 lsten lt14 lt13 lt12 lt11 lt10 lt9 lt8 lt7 lt6 lt5 lt4 lt3 lt2 lt1 lt0 lb3 lb2 lb1 lb0] to_analog
astatus [dbusy ddone derror dr9 dr8 dr7 dr6 dr5 dr4 dr3 dr2 dr1 dr0] [busy done error r9 r8 r7 r6 r5 r4 r3 r2 r1 r0] to_analog

* result as a signed number
bresult result 0 v = (v(r9) > {vccd/2} ? -512 : 0) + (v(r8) > {vccd/2} ? 256 : 0) + (v(r7) > {vccd/2} ? 128 : 0) + (v(r6) > {vccd/2} ? 64 : 0)
+ + (v(r5) > {vccd/2} ? 32 : 0) + (v(r4) > {vccd/2} ? 16 : 0) + (v(r3) > {vccd/2} ? 8 : 0)
+ + (v(r2) > {vccd/2} ? 4 : 0) + (v(r1) > {vccd/2} ? 2 : 0) + (v(r0) > {vccd/2} ? 1 : 0)

* kit buffers between logic and core
xbuftm ltm 0 0 vccd vccd tm sky130_fd_sc_hd__buf_2
xbufs1 ls1 0 0 vccd vccd s1 sky130_fd_sc_hd__buf_2
xbufs2 ls2 0 0 vccd vccd s2 sky130_fd_sc_hd__buf_2
xbufbe0 lbe0 0 0 vccd vccd be0 sky130_fd_sc_hd__buf_2
xbufbe1 lbe1 0 0 vccd vccd be1 sky130_fd_sc_hd__buf_2
xbufsten lsten 0 0 vccd vccd sten sky130_fd_sc_hd__buf_2
xbuft14 lt14 0 0 vccd vccd t14 sky130_fd_sc_hd__buf_2
xbuft13 lt13 0 0 vccd vccd t13 sky130_fd_sc_hd__buf_2
xbuft12 lt12 0 0 vccd vccd t12 sky130_fd_sc_hd__buf_2
xbuft11 lt11 0 0 vccd vccd t11 sky130_fd_sc_hd__buf_2
xbuft10 lt10 0 0 vccd vccd t10 sky130_fd_sc_hd__buf_2
xbuft9 lt9 0 0 vccd vccd t9 sky130_fd_sc_hd__buf_2
xbuft8 lt8 0 0 vccd vccd t8 sky130_fd_sc_hd__buf_2
xbuft7 lt7 0 0 vccd vccd t7 sky130_fd_sc_hd__buf_2
xbuft6 lt6 0 0 vccd vccd t6 sky130_fd_sc_hd__buf_2
xbuft5 lt5 0 0 vccd vccd t5 sky130_fd_sc_hd__buf_2
xbuft4 lt4 0 0 vccd vccd t4 sky130_fd_sc_hd__buf_2
xbuft3 lt3 0 0 vccd vccd t3 sky130_fd_sc_hd__buf_2
xbuft2 lt2 0 0 vccd vccd t2 sky130_fd_sc_hd__buf_2
xbuft1 lt1 0 0 vccd vccd t1 sky130_fd_sc_hd__buf_2
xbuft0 lt0 0 0 vccd vccd t0 sky130_fd_sc_hd__buf_2
xbufb3 lb3 0 0 vccd vccd b3 sky130_fd_sc_hd__buf_2
xbufb2 lb2 0 0 vccd vccd b2 sky130_fd_sc_hd__buf_2
xbufb1 lb1 0 0 vccd vccd b1 sky130_fd_sc_hd__buf_2
xbufb0 lb0 0 0 vccd vccd b0 sky130_fd_sc_hd__buf_2

* wire
cwtm tm 0 10f
cws1 s1 0 10f
cws2 s2 0 10f
cwbe0 be0 0 10f
cwbe1 be1 0 10f
cwsten sten 0 10f
cwt14 t14 0 10f
cwt13 t13 0 10f
cwt12 t12 0 10f
cwt11 t11 0 10f
cwt10 t10 0 10f
cwt9 t9 0 10f
cwt8 t8 0 10f
cwt7 t7 0 10f
cwt6 t6 0 10f
cwt5 t5 0 10f
cwt4 t4 0 10f
cwt3 t3 0 10f
cwt2 t2 0 10f
cwt1 t1 0 10f
cwt0 t0 0 10f
cwb3 b3 0 10f
cwb2 b2 0 10f
cwb1 b1 0 10f
cwb0 b0 0 10f

* analog core
xcore vdd 0 iref trimlow trimlow trimlow trimlow trimhigh en t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 b0 b1 b2 b3
+ tm s1 s2 be0 be1 sten outp outn cko serstep_core

* pins and logic input load
coutp outp 0 1p
coutn outn 0 1p
ccko cko 0 5f
