stability: each follower loop and the Iz return opened in turn at a port pair, the others closed, at the input extremes
.include cells/putratio.spice

vdd vdd 0 {vdd}

* INPUTS, SET PER POINT BELOW
ix 0 nx dc 1u
iy 0 ny dc 1u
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

* PROBES
* Each driving net (fa) reaches the gates it drives (fb) through a 0 V source,
* so every loop stays closed until its own probe carries an ac stimulus:
* 1 to 4 the follower drains GDX, GDY, SDX and SD3 at their feeder gates,
* 5 GD3 at the gate of the Iz copy into GG, 6 GG at the gate of My.
xdut vdd 0 nx ny nw pinout nb cal hold strobe t0 t1 t2 t3 t4 cmp iwok fa1 fb1 fa2 fb2 fa3 fb3 fa4 fb4 fa5 fb5 fa6 fb6 putratio_open
vprobe1 fb1 fa1 dc 0 ac 0
vprobe2 fb2 fa2 dc 0 ac 0
vprobe3 fb3 fa3 dc 0 ac 0
vprobe4 fb4 fa4 dc 0 ac 0
vprobe5 fb5 fa5 dc 0 ac 0
vprobe6 fb6 fa6 dc 0 ac 0
iprobe1 0 fb1 dc 0 ac 0
iprobe2 0 fb2 dc 0 ac 0
iprobe3 0 fb3 dc 0 ac 0
iprobe4 0 fb4 dc 0 ac 0
iprobe5 0 fb5 dc 0 ac 0
iprobe6 0 fb6 dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(fa1) v(fb1) v(fa2) v(fb2) v(fa3) v(fb3) v(fa4) v(fb4) v(fa5) v(fb5) v(fa6) v(fb6) i(vprobe1) i(vprobe2) i(vprobe3) i(vprobe4) i(vprobe5) i(vprobe6)

* POINTS
let ixs = vector(8)
let iys = vector(8)
let iws = vector(8)
compose ixs values 1u 10u 1u 10u 1u 10u 1u 10u
compose iys values 1u 10u 10u 1u 1u 10u 10u 1u
compose iws values 5u 5u 5u 5u 10u 10u 10u 10u

* VOLTAGE AND CURRENT INJECTION PER LOOP
* The two runs give the exact return ratio at the cut and, from the voltage
* run alone, the closed-loop response around the same loop.
let p = 0
while p < length(ixs)
  let ixv = ixs[p]
  let iyv = iys[p]
  let iwv = iws[p]
  alter ix dc = $&ixv
  alter iy dc = $&iyv
  alter iw dc = $&iwv
  set point = $&p
  echo "stability point $point at $&ixv $&iyv $&iwv A"
  foreach k 1 2 3 4 5 6
    alter vprobe$k ac = 1
    ac dec 20 1 1g
    wrdata point{$point}_loop{$k}_voltage.dat v(fa$k) v(fb$k)
    alter vprobe$k ac = 0
    alter iprobe$k ac = 1
    ac dec 20 1 1g
    wrdata point{$point}_loop{$k}_current.dat i(vprobe$k)
    alter iprobe$k ac = 0
  end
  let p = p + 1
end
.endc
.end
