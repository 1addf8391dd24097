transfer: Iout against Ix*Iy/Iw from 0.1 to 20 uA, Ix = Iy from 1 to 10 uA at Iw = 10 and 5 uA, and Ix alone at Iy = 1 uA, Iw = 10 uA
.include cells/putratio.spice

vdd vdd 0 {vdd}

* INPUTS, 1 UA PER VOLT OF LEVEL
* Iy follows LEVEL while GANG is 1 and holds 1 uA while it is 0, so one source
* sweeps both inputs; the series 0 V sources measure what really enters each pin
vlevel level 0 dc 1
vgang gang 0 dc 1
bx 0 nx i = 1u*v(level)
by 0 ny i = 1u*(v(gang)*v(level) + (1 - v(gang)))
iw 0 nw dc 10u
ib 0 nb dc 5u
rx nx 0 1g
cx nx 0 1p
ry ny 0 1g
cy ny 0 1p
rw nw 0 1g
cw nw 0 1p
rb nb 0 1g
cb nb 0 1p
vmx nx pinx 0
vmy ny piny 0
vmw nw pinw 0

* OUTPUT LOAD
rout pinout nout 1k
cout pinout 0 1p
vout nout 0 0.9

* LOGIC LEVELS
vcal cal 0 0
vhold hold 0 {vdd}
vstrobe strobe 0 0
vt4 t4 0 {vdd}
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0

xdut vdd 0 pinx piny pinw pinout nb cal hold strobe t0 t1 t2 t3 t4 cmp iwok putratio

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vout) i(vmx) i(vmy) i(vmw)

* IX = IY AT IW = 10 UA
dc vlevel 1 10 0.05
let iout = i(vout)
let ix = i(vmx)
let iy = i(vmy)
let iw = i(vmw)
wrdata transfer_iw10.dat iout ix iy iw

* IX = IY AT IW = 5 UA
alter iw dc = 5u
dc vlevel 1 10 0.05
let iout = i(vout)
let ix = i(vmx)
let iy = i(vmy)
let iw = i(vmw)
wrdata transfer_iw5.dat iout ix iy iw

* IX ALONE AT IY = 1 UA, IW = 10 UA
alter iw dc = 10u
alter vgang dc = 0
dc vlevel 1 10 0.05
let iout = i(vout)
let ix = i(vmx)
let iy = i(vmy)
let iw = i(vmw)
wrdata transfer_ix.dat iout ix iy iw
.endc
.end
