noise: output noise current at (10, 2, 5), 10 Hz to 1 MHz, an estimate from .noise
.include cells/putratio.spice

vdd vdd 0 {vdd}

* INPUTS AT (10, 2, 5)
ix 0 nx dc 10u ac 1
iy 0 ny dc 2u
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
* noiseless sense resistor, so the output noise is the IP's alone
rout pinout nout 1k noisy=0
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
noise v(pinout, nout) ix dec 20 10 1meg
setplot noise2
let out_rms_na = onoise_total/1k*1e9
echo "out_rms_na = $&out_rms_na"
.endc
.end
