fall: Ix step from 10 to 1 uA at Iy = Iw = 5 uA
.include cells/putratio.spice

* SUPPLY
vdd vdd 0 {vdd}

* INPUTS, IX FALLS AT 2 US WITH A 10 NS EDGE
ix 0 nx pwl(0 10u 2u 10u 2.01u 1u)
iy 0 ny dc 5u
iw 0 nw dc 5u
ib 0 nb dc 5u
rx nx 0 1g
cx nx 0 1p
ry ny 0 1g
cy ny 0 1p
rw nw 0 1g
cw nw 0 1p
rb nb 0 1g
cb nb 0 1p

* OUTPUT LOAD
rout pinout nout 1k
cout pinout 0 1p
vout nout 0 0.9

* LOGIC LEVELS
* normal mode at the nominal code, held by the testbench in place of the logic
vcal cal 0 0
vhold hold 0 {vdd}
vstrobe strobe 0 0
vt4 t4 0 {vdd}
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0

xdut vdd 0 nx ny nw pinout nb cal hold strobe t0 t1 t2 t3 t4 cmp iwok putratio

.control
set num_threads=1
save i(vout)
tran 2n 10u 0 5n
let iout = i(vout)
set wr_singlescale
set wr_vecnames
wrdata fall.dat iout
.endc
.end
