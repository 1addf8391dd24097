.subckt cal_sar VDD VSS CLK PG CMP IWOK CAL HOLD STROBE T0 T1 T2 T3 T4 DONE RAIL

* INPUT BRIDGES
ainputs [%vd(CLK VSS) %vd(PG VSS) %vd(CMP VSS) %vd(IWOK VSS)] [clk_d pg_d cmp_d iwok_d] cal_sar_in
.model cal_sar_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1e-10 fall_delay=1e-10

* LOGIC
* Icarus takes the ports in declaration order and a vector MSB first.
* signoff replaces $ROOT only in files that a deck includes, so cal_sar must stay out of [library] cells.
alogic [clk_d pg_d cmp_d iwok_d] [cal_d hold_d strobe_d t4_d t3_d t2_d t1_d t0_d done_d rail_d] cal_sar_logic
.model cal_sar_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/cal_sar.vvp"]

* OUTPUT BRIDGES
aoutputs [cal_d hold_d strobe_d t0_d t1_d t2_d t3_d t4_d done_d rail_d] [%vd(CAL VSS) %vd(HOLD VSS) %vd(STROBE VSS) %vd(T0 VSS) %vd(T1 VSS) %vd(T2 VSS) %vd(T3 VSS) %vd(T4 VSS) %vd(DONE VSS) %vd(RAIL VSS)] cal_sar_out
.model cal_sar_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1e-9 t_fall=1e-9

.ends cal_sar
