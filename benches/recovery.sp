recovery: current forced into the squarer/divider output diode SOD, swept up to 40 uA and back, and released from the state that holds the output at twice full scale and from 40 uA, at (2, 10, 5) and (10, 10, 5)
.include cells/putratio.spice

vdd vdd 0 {vdd}

* INPUTS, IX SET PER POINT BELOW
ix 0 nx dc 2u
iy 0 ny dc 10u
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

* FORCED CURRENT INTO SOD, 1 UA PER VOLT
* One DC sweep of SWEEP from 0 to 80 takes the current up to 40 uA and back to 0,
* so the way down starts from the state reached at the top. In the transients
* LEVEL sets the held current, which RELEASE cuts at 1 us; the operating point
* is taken with the current held.
vsweep sweep 0 pwl(0 0)
bforce 0 xdut.xip.xcore.sod i = 1u*(40 - abs(v(sweep) - 40))
vlevel level 0 dc 0
vrelease release 0 pwl(0 1 1u 1 1.01u 0)
bhold 0 xdut.xip.xcore.sod i = 1u*v(level)*v(release)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vout) v(sweep) v(level) v(release)

foreach point 2 10
  let ix_value = $point*1u
  alter ix dc = $&ix_value

  * UP AND BACK
  dc vsweep 0 80 1
  let iout = i(vout)
  let forced = 1u*(40 - abs(v(sweep) - 40))
  if length(iout) ne 81
    echo "error: the forced-current sweep at Ix = {$point} uA stopped early"
    quit 1
  end
  wrdata recovery_dc_{$point}.dat iout forced

  * HELD AT TWICE FULL SCALE
  * the earlier variant latched with the output at 34 to 37 uA, so the
  * transient starts from the forced current that holds it at 40 uA
  let held = -1
  let k = 1
  while k le 40
    if (held lt 0) & (iout[k] ge 40u)
      let held = 1e6*(forced[k - 1] + (40u - iout[k - 1])*(forced[k] - forced[k - 1])/(iout[k] - iout[k - 1]))
    end
    let k = k + 1
  end
  if held lt 0
    echo "error: 40 uA forced into SOD at Ix = {$point} uA does not take the output to 40 uA"
    quit 1
  end
  alter vlevel dc = $&held
  tran 2n 10u 0 5n
  let iout = i(vout)
  let forced = 1u*v(level)*v(release)
  wrdata recovery_tran_{$point}.dat iout forced

  * RELEASE FROM 40 UA
  alter vlevel dc = 40
  tran 2n 10u 0 5n
  let iout = i(vout)
  let forced = 1u*v(level)*v(release)
  wrdata recovery_top_{$point}.dat iout forced
  alter vlevel dc = 0
end
.endc
.end
