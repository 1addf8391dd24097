cal_sar co-simulation with a behavioural comparator

.param vdd = 1.8
.param target = 16
.param iw_time = 200n
.include cells/cal_sar.spice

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

* COMPARATOR STAND-IN
* The decision follows the code at once, which is enough here because the logic reads it
* only at the end of a strobe, long after the code has moved.
bcode code 0 v = (v(t0) > {vdd/2}) + 2*(v(t1) > {vdd/2}) + 4*(v(t2) > {vdd/2}) + 8*(v(t3) > {vdd/2}) + 16*(v(t4) > {vdd/2})
bcmp cmp_source 0 v = v(code) > {target} + 0.5 ? {vdd} : 0
rcmp cmp_source cmp 1k
ccmp cmp 0 10f

xlogic vdd 0 clk pg cmp iwok cal hold strobe t0 t1 t2 t3 t4 done rail cal_sar

.control
set num_threads=1
save vdd pg iwok done rail code cal
tran 1n 14u

* thresholds at half the supply
let half = v(vdd)[0] / 2
meas tran pg_rise when v(pg)=$&half rise=1
meas tran iw_rise when v(iwok)=$&half rise=1
meas tran done_rise when v(done)=$&half rise=1
meas tran final_code find v(code) at=13.9u
meas tran final_rail find v(rail) at=13.9u
meas tran final_cal find v(cal) at=13.9u
let done_delay_us = (done_rise - pg_rise) * 1e6
let done_after_iw_us = (done_rise - iw_rise) * 1e6
print final_code final_rail final_cal done_delay_us done_after_iw_us
.endc

.end
