idd: supply current at Ix = Iy = Iw = 5 uA, input currents excluded
.include cells/putratio.spice

vdd vdd 0 {vdd}

* INPUTS AT (5, 5, 5)
* the input and bias currents come from their own sources, not from VDD
ix 0 nx dc 5u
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
save i(vdd) i(vout)
tran 2n 6u 0 10n
meas tran idd avg i(vdd) from=4u to=6u
meas tran iout avg i(vout) from=4u to=6u
let idd_ua = -idd*1e6
let iout_ua = iout*1e6
echo "idd_ua = $&idd_ua"
echo "iout_ua = $&iout_ua"
.endc
.end
