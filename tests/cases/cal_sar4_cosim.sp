cal_sar4 co-simulation with four behavioural comparators

.param vdd = 1.8
.param target0 = 0
.param target1 = 9
.param target2 = 22
.param target3 = 31
.param iw_time = 200n
.include cells/cal_sar4.spice

vdd vdd 0 {vdd}

* CLOCK, PG AND IW PRESENT
vclk clk_source 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
rclk clk_source clk 1k
cclk clk 0 10f
vpg pg_source 0 pwl(0 0 523n 0 524n {vdd})
rpg pg_source pg 1k
cpg pg 0 10f
viwok iwok_source 0 pwl(0 0 {iw_time} 0 {iw_time + 10n} {vdd})
riwok iwok_source iwok 1k
ciwok iwok 0 10f

* COMPARATOR STAND-INS
* Each decision follows its channel's code at once, which is enough here because the logic
* reads it only at the end of a strobe, long after the code has moved.
bcode0 code0 0 v = (v(t0_0) > {vdd/2}) + 2*(v(t1_0) > {vdd/2}) + 4*(v(t2_0) > {vdd/2}) + 8*(v(t3_0) > {vdd/2}) + 16*(v(t4_0) > {vdd/2})
bcode1 code1 0 v = (v(t0_1) > {vdd/2}) + 2*(v(t1_1) > {vdd/2}) + 4*(v(t2_1) > {vdd/2}) + 8*(v(t3_1) > {vdd/2}) + 16*(v(t4_1) > {vdd/2})
bcode2 code2 0 v = (v(t0_2) > {vdd/2}) + 2*(v(t1_2) > {vdd/2}) + 4*(v(t2_2) > {vdd/2}) + 8*(v(t3_2) > {vdd/2}) + 16*(v(t4_2) > {vdd/2})
bcode3 code3 0 v = (v(t0_3) > {vdd/2}) + 2*(v(t1_3) > {vdd/2}) + 4*(v(t2_3) > {vdd/2}) + 8*(v(t3_3) > {vdd/2}) + 16*(v(t4_3) > {vdd/2})
bcmp0 cmp0_source 0 v = v(code0) > {target0} + 0.5 ? {vdd} : 0
bcmp1 cmp1_source 0 v = v(code1) > {target1} + 0.5 ? {vdd} : 0
bcmp2 cmp2_source 0 v = v(code2) > {target2} + 0.5 ? {vdd} : 0
bcmp3 cmp3_source 0 v = v(code3) > {target3} + 0.5 ? {vdd} : 0
rcmp0 cmp0_source cmp0 1k
rcmp1 cmp1_source cmp1 1k
rcmp2 cmp2_source cmp2 1k
rcmp3 cmp3_source cmp3 1k
ccmp0 cmp0 0 10f
ccmp1 cmp1 0 10f
ccmp2 cmp2 0 10f
ccmp3 cmp3 0 10f

xlogic vdd 0 clk pg cmp0 cmp1 cmp2 cmp3 iwok cal0 cal1 cal2 cal3 hold strobe
+ t0_0 t1_0 t2_0 t3_0 t4_0 t0_1 t1_1 t2_1 t3_1 t4_1 t0_2 t1_2 t2_2 t3_2 t4_2 t0_3 t1_3 t2_3 t3_3 t4_3
+ done rail0 rail1 rail2 rail3 cal_sar4

.control
set num_threads=1
save vdd pg iwok done code0 code1 code2 code3 rail0 rail1 rail2 rail3 cal0 cal1 cal2 cal3
tran 1n 14u

* thresholds at half the supply
let half = v(vdd)[0] / 2
meas tran pg_rise when v(pg)=$&half rise=1
meas tran iw_rise when v(iwok)=$&half rise=1
meas tran done_rise when v(done)=$&half rise=1
meas tran final_code0 find v(code0) at=13.9u
meas tran final_code1 find v(code1) at=13.9u
meas tran final_code2 find v(code2) at=13.9u
meas tran final_code3 find v(code3) at=13.9u
meas tran final_rail0 find v(rail0) at=13.9u
meas tran final_rail1 find v(rail1) at=13.9u
meas tran final_rail2 find v(rail2) at=13.9u
meas tran final_rail3 find v(rail3) at=13.9u
meas tran final_cal0 find v(cal0) at=13.9u
meas tran final_cal1 find v(cal1) at=13.9u
meas tran final_cal2 find v(cal2) at=13.9u
meas tran final_cal3 find v(cal3) at=13.9u
meas tran search_cal0 find v(cal0) at=5u
meas tran search_cal1 find v(cal1) at=5u
meas tran search_cal2 find v(cal2) at=5u
meas tran search_cal3 find v(cal3) at=5u
let done_delay_us = (done_rise - pg_rise) * 1e6
let done_after_iw_us = (done_rise - iw_rise) * 1e6
print final_code0 final_code1 final_code2 final_code3 final_rail0 final_rail1 final_rail2 final_rail3
print final_cal0 final_cal1 final_cal2 final_cal3 search_cal0 search_cal1 search_cal2 search_cal3
print done_delay_us done_after_iw_us
.endc

.end
