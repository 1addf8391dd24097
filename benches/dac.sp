putratio trim DAC, 32 codes at Iz = 1, 5 and 10 uA
.include cells/trim_dac.spice

.param window=1u
.option method=gear reltol=1e-4

vdd vdd 0 {vdd}

* CODE COUNTER
* Binary count from code 0, one code per window, 10 ns edges centred on the window boundaries
vt0 t0 0 pulse(0 {vdd} {1*window-5n} 10n 10n {1*window-10n} {2*window})
vt1 t1 0 pulse(0 {vdd} {2*window-5n} 10n 10n {2*window-10n} {4*window})
vt2 t2 0 pulse(0 {vdd} {4*window-5n} 10n 10n {4*window-10n} {8*window})
vt3 t3 0 pulse(0 {vdd} {8*window-5n} 10n 10n {8*window-10n} {16*window})
vt4 t4 0 pulse(0 {vdd} {16*window-5n} 10n 10n {16*window-10n} {32*window})

* IZ = 1 UA
vsup1 vdd sup1 0
x1 sup1 0 iz1 out1 t0 t1 t2 t3 t4 trim_dac
vpin1 iz1 sink1 0
isink1 sink1 0 1u
rsink1 sink1 0 1g
csink1 sink1 0 1p
vout1 out1 load1 0
xl1a load1 load1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl1b load1 load1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl1c load1 load1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl1d load1 load1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* IZ = 5 UA
vsup5 vdd sup5 0
x5 sup5 0 iz5 out5 t0 t1 t2 t3 t4 trim_dac
vpin5 iz5 sink5 0
isink5 sink5 0 5u
rsink5 sink5 0 1g
csink5 sink5 0 1p
vout5 out5 load5 0
xl5a load5 load5 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl5b load5 load5 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl5c load5 load5 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl5d load5 load5 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* IZ = 10 UA
vsup10 vdd sup10 0
x10 sup10 0 iz10 out10 t0 t1 t2 t3 t4 trim_dac
vpin10 iz10 sink10 0
isink10 sink10 0 10u
rsink10 sink10 0 1g
csink10 sink10 0 1p
vout10 out10 load10 0
xl10a load10 load10 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl10b load10 load10 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl10c load10 load10 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl10d load10 load10 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

.tran 2n 32u 0 10n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
* benches/dac_measure.py reads this file and prints the figures
wrdata dac_waves.txt v(vdd) v(t0) v(t1) v(t2) v(t3) v(t4) v(iz1) v(iz5) v(iz10) i(vsup1) i(vsup5) i(vsup10) i(vpin1) i(vpin5) i(vpin10) i(vout1) i(vout5) i(vout10)
.endc

.end
