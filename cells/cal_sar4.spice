.subckt cal_sar4 VDD VSS CLK PG CMP0 CMP1 CMP2 CMP3 IWOK CAL0 CAL1 CAL2 CAL3 HOLD STROBE T0_0 T1_0
+ T2_0 T3_0 T4_0 T0_1 T1_1 T2_1 T3_1 T4_1 T0_2 T1_2 T2_2 T3_2 T4_2 T0_3 T1_3 T2_3 T3_3 T4_3 DONE
+ RAIL0 RAIL1 RAIL2 RAIL3

* INPUT BRIDGES
ainputs [%vd(CLK VSS) %vd(PG VSS) %vd(CMP0 VSS) %vd(CMP1 VSS) %vd(CMP2 VSS) %vd(CMP3 VSS)
+ %vd(IWOK VSS)] [clk_d pg_d cmp0_d cmp1_d cmp2_d cmp3_d iwok_d] cal_sar4_in
.model cal_sar4_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1e-10 fall_delay=1e-10

* LOGIC
* Icarus takes the ports in declaration order and a vector MSB first, so channel 3 comes first
* in each vector and the trim bits run from T4_3 down to T0_0.
* signoff replaces $ROOT only in files that a deck includes, so cal_sar4 must stay out of [library] cells.
alogic [clk_d pg_d cmp3_d cmp2_d cmp1_d cmp0_d iwok_d] [cal3_d cal2_d cal1_d cal0_d hold_d
+ strobe_d t4_3_d t3_3_d t2_3_d t1_3_d t0_3_d t4_2_d t3_2_d t2_2_d t1_2_d t0_2_d t4_1_d t3_1_d
+ t2_1_d t1_1_d t0_1_d t4_0_d t3_0_d t2_0_d t1_0_d t0_0_d done_d rail3_d rail2_d rail1_d rail0_d]
+ cal_sar4_logic
.model cal_sar4_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/cal_sar4.vvp"]

* OUTPUT BRIDGES
aoutputs [cal0_d cal1_d cal2_d cal3_d hold_d strobe_d t0_0_d t1_0_d t2_0_d t3_0_d t4_0_d t0_1_d
+ t1_1_d t2_1_d t3_1_d t4_1_d t0_2_d t1_2_d t2_2_d t3_2_d t4_2_d t0_3_d t1_3_d t2_3_d t3_3_d t4_3_d
+ done_d rail0_d rail1_d rail2_d rail3_d] [%vd(CAL0 VSS) %vd(CAL1 VSS) %vd(CAL2 VSS) %vd(CAL3 VSS)
+ %vd(HOLD VSS) %vd(STROBE VSS) %vd(T0_0 VSS) %vd(T1_0 VSS) %vd(T2_0 VSS) %vd(T3_0 VSS)
+ %vd(T4_0 VSS) %vd(T0_1 VSS) %vd(T1_1 VSS) %vd(T2_1 VSS) %vd(T3_1 VSS) %vd(T4_1 VSS) %vd(T0_2 VSS)
+ %vd(T1_2 VSS) %vd(T2_2 VSS) %vd(T3_2 VSS) %vd(T4_2 VSS) %vd(T0_3 VSS) %vd(T1_3 VSS) %vd(T2_3 VSS)
+ %vd(T3_3 VSS) %vd(T4_3 VSS) %vd(DONE VSS) %vd(RAIL0 VSS) %vd(RAIL1 VSS) %vd(RAIL2 VSS)
+ %vd(RAIL3 VSS)] cal_sar4_out
.model cal_sar4_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1e-9 t_fall=1e-9

.ends cal_sar4
