headroom: smallest saturation margin of the eight loop devices at (1, 10), (10, 1) and (10, 10) uA, Iw = 5 uA
.include cells/putratio.spice

vdd vdd 0 {vdd}

* INPUTS, SET PER POINT BELOW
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
let worst = 10
let xs = vector(3)
let ys = vector(3)
let xs[0] = 1e-6
let ys[0] = 10e-6
let xs[1] = 10e-6
let ys[1] = 1e-6
let xs[2] = 10e-6
let ys[2] = 10e-6
let k = 0
while k < 3
  let xv = xs[k]
  let yv = ys[k]
  alter ix dc = xv
  alter iy dc = yv
  op
  let margin = abs(@m.xdut.xgm.xmx.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xgm.xmx.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  if margin < worst
    let worst = margin
  end
  let margin = abs(@m.xdut.xgm.xm4.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xgm.xm4.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  if margin < worst
    let worst = margin
  end
  let margin = abs(@m.xdut.xgm.xmy.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xgm.xmy.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  if margin < worst
    let worst = margin
  end
  let margin = abs(@m.xdut.xgm.xm3.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xgm.xm3.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  if margin < worst
    let worst = margin
  end
  let margin = abs(@m.xdut.xsd.xmx.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xsd.xmx.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  if margin < worst
    let worst = margin
  end
  let margin = abs(@m.xdut.xsd.xm4.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xsd.xm4.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  if margin < worst
    let worst = margin
  end
  let margin = abs(@m.xdut.xsd.xmy.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xsd.xmy.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  if margin < worst
    let worst = margin
  end
  let margin = abs(@m.xdut.xsd.xm3.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xsd.xm3.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  if margin < worst
    let worst = margin
  end
  let k = k + 1
end
let margin_mv = worst*1000
echo "margin_mv = $&margin_mv"
.endc
.end
