idd4: supply current of putratio4 at Ix = Iy = Iw = 5 uA on every channel, input currents excluded
.include cells/putratio.spice
.include cells/putratio4.spice

* SUPPLY AND RAILS
* 5 Ohm in each rail stands for the pad, bond wire and grid shared by the
* four channels
vsupply supply 0 {vdd}
rvdd supply vdd 5
rvss vss 0 5

* INPUT CURRENTS
* column-source model: ideal source in parallel with 1 GOhm and 1 pF; the
* series 0 V sources measure what really enters each pin
ix0 0 nx0 dc 5u
iy0 0 ny0 dc 5u
ix1 0 nx1 dc 5u
iy1 0 ny1 dc 5u
ix2 0 nx2 dc 5u
iy2 0 ny2 dc 5u
ix3 0 nx3 dc 5u
iy3 0 ny3 dc 5u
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

* LOGIC LEVELS
* normal mode at the nominal code on every channel, held by the testbench
vhold hold vss {vdd}
vstrobe strobe vss 0
vcal0 cal0 vss 0
vt4_0 t4_0 vss {vdd}
vt3_0 t3_0 vss 0
vt2_0 t2_0 vss 0
vt1_0 t1_0 vss 0
vt0_0 t0_0 vss 0
vcal1 cal1 vss 0
vt4_1 t4_1 vss {vdd}
vt3_1 t3_1 vss 0
vt2_1 t2_1 vss 0
vt1_1 t1_1 vss 0
vt0_1 t0_1 vss 0
vcal2 cal2 vss 0
vt4_2 t4_2 vss {vdd}
vt3_2 t3_2 vss 0
vt2_2 t2_2 vss 0
vt1_2 t1_2 vss 0
vt0_2 t0_2 vss 0
vcal3 cal3 vss 0
vt4_3 t4_3 vss {vdd}
vt3_3 t3_3 vss 0
vt2_3 t2_3 vss 0
vt1_3 t1_3 vss 0
vt0_3 t0_3 vss 0

* DEVICE UNDER TEST
xdut vdd vss pinw pinb pinx0 piny0 pinout0 pinx1 piny1 pinout1 pinx2 piny2 pinout2 pinx3 piny3 pinout3 hold strobe cal0 cal1 cal2 cal3
+ t0_0 t1_0 t2_0 t3_0 t4_0 t0_1 t1_1 t2_1 t3_1 t4_1 t0_2 t1_2 t2_2 t3_2 t4_2 t0_3 t1_3 t2_3 t3_3 t4_3
+ cmp0 cmp1 cmp2 cmp3 iwok putratio4

.control
set num_threads=1
save i(vsupply) i(vout0) i(vout1) i(vout2) i(vout3)
tran 2n 6u 0 10n
meas tran idd avg i(vsupply) from=4u to=6u
meas tran iout0 avg i(vout0) from=4u to=6u
meas tran iout1 avg i(vout1) from=4u to=6u
meas tran iout2 avg i(vout2) from=4u to=6u
meas tran iout3 avg i(vout3) from=4u to=6u
let idd_ua = -idd*1e6
echo "idd_ua = $&idd_ua"
let iout0_ua = iout0*1e6
echo "iout0_ua = $&iout0_ua"
let iout1_ua = iout1*1e6
echo "iout1_ua = $&iout1_ua"
let iout2_ua = iout2*1e6
echo "iout2_ua = $&iout2_ua"
let iout3_ua = iout3*1e6
echo "iout3_ua = $&iout3_ua"
.endc
.end
