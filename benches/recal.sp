recal: three calibrations, entered from (10, 10, 5), from (1, 1, 5), and with IW back after a new PG
.include cells/putratio.spice
.include cells/cal_sar.spice

* SUPPLY RAMP
* the run starts from all nodes at 0 V (uic), since ngspice cannot find an
* operating point with the supply at 0 V and the logic bridges at full swing
vdd vdd 0 pwl(0 0 1u {vdd})

* INPUT CURRENTS
* column-source model: ideal source in parallel with 1 GOhm and 1 pF, 10 ns
* edges; the series 0 V sources measure what really enters each pin
ix 0 nx pwl(0 10u 14u 10u 14.01u 1u)
iy 0 ny pwl(0 10u 14u 10u 14.01u 1u)
iw 0 nw pwl(0 5u 25u 5u 25.01u 0 28u 0 28.01u 5u)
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
vmb nb pinb 0

* OUTPUT LOAD
rout pinout nout 1k
cout pinout 0 1p
vout nout 0 0.9

* CLOCK AND POWER-GOOD THROUGH KIT INVERTERS
* sources are inverted: PG rises at 4 us, falls at 14 us and rises at 15 us
* with the pins at (1, 1, 5), falls at 25 us as IW stops and rises at 26 us,
* 2 us before IW returns
vclk clkn 0 pulse(0 {vdd} 0 10n 10n 40n 100n)
vpg pgn 0 pwl(0 0 1u {vdd} 4u {vdd} 4.01u 0 14u 0 14.01u {vdd} 15u {vdd} 15.01u 0 25u 0 25.01u {vdd} 26u {vdd} 26.01u 0)
xiclk clkn 0 0 vdd vdd clk sky130_fd_sc_hd__inv_1
xipg pgn 0 0 vdd vdd pg sky130_fd_sc_hd__inv_1

* DEVICE UNDER TEST
xdut vdd 0 pinx piny pinw pinout pinb cal hold strobe t0 t1 t2 t3 t4 cmp iwok putratio
xlogic vdd 0 clk pg cmp iwok cal hold strobe t0 t1 t2 t3 t4 done rail cal_sar

.control
set num_threads=1
save v(vdd) v(pg) v(done) v(t0) v(t1) v(t2) v(t3) v(t4) i(vout) i(vmx) i(vmy) i(vmw)
tran 2n 40u 0 20n uic
let iout = i(vout)
let ix = i(vmx)
let iy = i(vmy)
let iw = i(vmw)
let vdd = v(vdd)
let pg_in = v(pg)
let done = v(done)
let t0 = v(t0)
let t1 = v(t1)
let t2 = v(t2)
let t3 = v(t3)
let t4 = v(t4)
set wr_singlescale
set wr_vecnames
wrdata recal.dat iout ix iy iw vdd pg_in done t0 t1 t2 t3 t4
.endc
.end
