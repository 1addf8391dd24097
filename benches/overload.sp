overload: output above full scale, Ix and Iy swept together and Ix alone from 10 to 20 uA at Iw = 5 uA
.include cells/putratio.spice

vdd vdd 0 {vdd}

* INPUTS, 1 UA PER VOLT OF LEVEL
* Iy follows LEVEL while GANG is 1 and holds 10 uA while it is 0, so one source
* sweeps both inputs with the DC solution carried from point to point
vlevel level 0 dc 10
vgang gang 0 dc 1
bx 0 nx i = 1u*v(level)
by 0 ny i = 1u*(v(gang)*v(level) + (1 - v(gang))*10)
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
save i(vout) v(level)

* IX AND IY TOGETHER
dc vlevel 10 20 0.25
let iout = i(vout)
if length(iout) ne 41
  echo "error: the sweep of Ix and Iy together stopped early"
  quit 1
end
if iout[0] le 0
  echo "error: no output at full scale"
  quit 1
end
let full_scale = iout[0]*1e6
let xy_foldback = 100*(vecmin(iout)/iout[0] - 1)
let xy_top = iout[40]*1e6
set full_scale = "$&full_scale"
set xy_foldback = "$&xy_foldback"
set xy_top = "$&xy_top"

* IX ALONE AT IY = 10 UA
alter vgang dc = 0
dc vlevel 10 20 0.25
let iout = i(vout)
if length(iout) ne 41
  echo "error: the sweep of Ix alone stopped early"
  quit 1
end
if iout[0] le 0
  echo "error: no output at full scale"
  quit 1
end
let x_foldback = 100*(vecmin(iout)/iout[0] - 1)
let x_top = iout[40]*1e6

let worst = $xy_foldback
if x_foldback lt worst
  let worst = x_foldback
end
echo "full_scale_ua = $full_scale"
echo "xy_foldback_pct = $xy_foldback"
echo "xy_iout_20_ua = $xy_top"
echo "x_foldback_pct = $&x_foldback"
echo "x_iout_20_ua = $&x_top"
echo "foldback_pct = $&worst"
.endc
.end
