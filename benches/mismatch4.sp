mismatch4: error of every channel at (10, 2, 5) after the parallel calibration
.include cells/putratio.spice
.include cells/putratio4.spice
.include cells/cal_sar4.spice

* SUPPLY AND RAILS
* 5 Ohm in each rail stands for the pad, bond wire and grid shared by the
* four channels and the logic
vsupply supply 0 {vdd}
rvdd supply vdd 5
rvss vss 0 5

* INPUT CURRENTS
* column-source model: ideal source in parallel with 1 GOhm and 1 pF; the
* series 0 V sources measure what really enters each pin
ix0 0 nx0 dc 10u
iy0 0 ny0 dc 2u
ix1 0 nx1 dc 10u
iy1 0 ny1 dc 2u
ix2 0 nx2 dc 10u
iy2 0 ny2 dc 2u
ix3 0 nx3 dc 10u
iy3 0 ny3 dc 2u
iw 0 nw dc 5u
ib 0 nb dc 5u
rx0 nx0 0 1g
cx0 nx0 0 1p
rx1 nx1 0 1g
cx1 nx1 0 1p
rx2 nx2 0 1g
cx2 nx2 0 1p
rx3 nx3 0 1g
cx3 nx3 0 1p
ry0 ny0 0 1g
cy0 ny0 0 1p
ry1 ny1 0 1g
cy1 ny1 0 1p
ry2 ny2 0 1g
cy2 ny2 0 1p
ry3 ny3 0 1g
cy3 ny3 0 1p
rw nw 0 1g
cw nw 0 1p
rb nb 0 1g
cb nb 0 1p
vmx0 nx0 pinx0 0
vmy0 ny0 piny0 0
vmx1 nx1 pinx1 0
vmy1 ny1 piny1 0
vmx2 nx2 pinx2 0
vmy2 ny2 piny2 0
vmx3 nx3 pinx3 0
vmy3 ny3 piny3 0
vmw nw pinw 0
vmb nb pinb 0

* OUTPUT LOADS
rout0 pinout0 nout0 1k
cout0 pinout0 0 1p
vout0 nout0 0 0.9
rout1 pinout1 nout1 1k
cout1 pinout1 0 1p
vout1 nout1 0 0.9
rout2 pinout2 nout2 1k
cout2 pinout2 0 1p
vout2 nout2 0 0.9
rout3 pinout3 nout3 1k
cout3 pinout3 0 1p
vout3 nout3 0 0.9

* CLOCK AND POWER-GOOD THROUGH KIT INVERTERS
* sources are inverted; the run starts from the operating point with PG low
* and PG rises at 1 us
vclk clkn 0 pulse(0 {vdd} 0 10n 10n 40n 100n)
vpg pgn 0 pwl(0 {vdd} 1u {vdd} 1.01u 0)
xiclk clkn vss vss vdd vdd clk sky130_fd_sc_hd__inv_1
xipg pgn vss vss vdd vdd pg sky130_fd_sc_hd__inv_1

* DEVICE UNDER TEST
xdut vdd vss pinw pinb pinx0 piny0 pinout0 pinx1 piny1 pinout1 pinx2 piny2 pinout2 pinx3 piny3 pinout3 hold strobe cal0 cal1 cal2 cal3
+ t0_0 t1_0 t2_0 t3_0 t4_0 t0_1 t1_1 t2_1 t3_1 t4_1 t0_2 t1_2 t2_2 t3_2 t4_2 t0_3 t1_3 t2_3 t3_3 t4_3
+ cmp0 cmp1 cmp2 cmp3 iwok putratio4
xlogic vdd vss clk pg cmp0 cmp1 cmp2 cmp3 iwok cal0 cal1 cal2 cal3 hold strobe
+ t0_0 t1_0 t2_0 t3_0 t4_0 t0_1 t1_1 t2_1 t3_1 t4_1 t0_2 t1_2 t2_2 t3_2 t4_2 t0_3 t1_3 t2_3 t3_3 t4_3
+ done rail0 rail1 rail2 rail3 cal_sar4

.control
set num_threads=1
save v(vdd) v(done) v(t0_0) v(t1_0) v(t2_0) v(t3_0) v(t4_0) v(t0_1) v(t1_1) v(t2_1) v(t3_1) v(t4_1) v(t0_2) v(t1_2) v(t2_2) v(t3_2) v(t4_2) v(t0_3) v(t1_3) v(t2_3) v(t3_3) v(t4_3) i(vout0) i(vout1) i(vout2) i(vout3) i(vmx0) i(vmx1) i(vmx2) i(vmx3) i(vmy0) i(vmy1) i(vmy2) i(vmy3) i(vmw)
tran 2n 14u 0 20n
let iout0 = i(vout0)
let ix0 = i(vmx0)
let iy0 = i(vmy0)
let iout1 = i(vout1)
let ix1 = i(vmx1)
let iy1 = i(vmy1)
let iout2 = i(vout2)
let ix2 = i(vmx2)
let iy2 = i(vmy2)
let iout3 = i(vout3)
let ix3 = i(vmx3)
let iy3 = i(vmy3)
let iw = i(vmw)
let vdd = v(vdd)
let done = v(done)
let t0_0 = v(t0_0)
let t1_0 = v(t1_0)
let t2_0 = v(t2_0)
let t3_0 = v(t3_0)
let t4_0 = v(t4_0)
let t0_1 = v(t0_1)
let t1_1 = v(t1_1)
let t2_1 = v(t2_1)
let t3_1 = v(t3_1)
let t4_1 = v(t4_1)
let t0_2 = v(t0_2)
let t1_2 = v(t1_2)
let t2_2 = v(t2_2)
let t3_2 = v(t3_2)
let t4_2 = v(t4_2)
let t0_3 = v(t0_3)
let t1_3 = v(t1_3)
let t2_3 = v(t2_3)
let t3_3 = v(t3_3)
let t4_3 = v(t4_3)
set wr_singlescale
set wr_vecnames
wrdata mismatch4.dat iout0 ix0 iy0 iout1 ix1 iy1 iout2 ix2 iy2 iout3 ix3 iy3 iw vdd done t0_0 t1_0 t2_0 t3_0 t4_0 t0_1 t1_1 t2_1 t3_1 t4_1 t0_2 t1_2 t2_2 t3_2 t4_2 t0_3 t1_3 t2_3 t3_3 t4_3
.endc
.end
