split_headroom: saturation margin of the reference splitter's copies and cascodes with four channels on it at VDD - 50 mV, and the spread and gain of its Iw and IBIAS copies, at Iw = 10 and 5 uA
.include cells/putratio.spice

vdd vdd 0 {vdd - 0.05}
vsplit vdd vdds 0

* SHARED REFERENCE
iw 0 nw dc 10u
ib 0 nb dc 5u
rw nw 0 1g
cw nw 0 1p
rb nb 0 1g
cb nb 0 1p
vmw nw pinw 0
vmb nb pinb 0

xsplit vdds 0 pinw pinb sw0 sw1 sw2 sw3 sb0 sb1 sb2 sb3 ref_split

* COPY CURRENTS INTO THE CHANNELS
vmw0 sw0 pw0 0
vmw1 sw1 pw1 0
vmw2 sw2 pw2 0
vmw3 sw3 pw3 0
vmb0 sb0 pb0 0
vmb1 sb1 pb1 0
vmb2 sb2 pb2 0
vmb3 sb3 pb3 0

* CHANNEL INPUTS AT 5 UA
ix0 0 nx0 dc 5u
iy0 0 ny0 dc 5u
rx0 nx0 0 1g
cx0 nx0 0 1p
ry0 ny0 0 1g
cy0 ny0 0 1p
ix1 0 nx1 dc 5u
iy1 0 ny1 dc 5u
rx1 nx1 0 1g
cx1 nx1 0 1p
ry1 ny1 0 1g
cy1 ny1 0 1p
ix2 0 nx2 dc 5u
iy2 0 ny2 dc 5u
rx2 nx2 0 1g
cx2 nx2 0 1p
ry2 ny2 0 1g
cy2 ny2 0 1p
ix3 0 nx3 dc 5u
iy3 0 ny3 dc 5u
rx3 nx3 0 1g
cx3 nx3 0 1p
ry3 ny3 0 1g
cy3 ny3 0 1p

* OUTPUT LOADS
rout0 out0 nout0 1k
cout0 out0 0 1p
vout0 nout0 0 0.9
rout1 out1 nout1 1k
cout1 out1 0 1p
vout1 nout1 0 0.9
rout2 out2 nout2 1k
cout2 out2 0 1p
vout2 nout2 0 0.9
rout3 out3 nout3 1k
cout3 out3 0 1p
vout3 nout3 0 0.9

* LOGIC LEVELS, CODE 16
vcal cal 0 0
vhold hold 0 {vdd - 0.05}
vstrobe strobe 0 0
vt4 t4 0 {vdd - 0.05}
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0

* CHANNELS
xch0 vdd 0 nx0 ny0 pw0 out0 pb0 cal hold strobe t0 t1 t2 t3 t4 cmp0 iwok0 putratio
xch1 vdd 0 nx1 ny1 pw1 out1 pb1 cal hold strobe t0 t1 t2 t3 t4 cmp1 iwok1 putratio
xch2 vdd 0 nx2 ny2 pw2 out2 pb2 cal hold strobe t0 t1 t2 t3 t4 cmp2 iwok2 putratio
xch3 vdd 0 nx3 ny3 pw3 out3 pb3 cal hold strobe t0 t1 t2 t3 t4 cmp3 iwok3 putratio

.control
set num_threads=1
* the 10 uA point runs last, so the IBIAS figures below the loop are taken there
foreach point 5u 10u
  alter iw dc = $point
  op
  if $point = 10u
    set tag = iw10
  else
    set tag = iw5
  end

  * IW COPIES AND CASCODES
  let worst = 1
  foreach device xw01 xw02 xw03 xw04 xw0c xw11 xw12 xw13 xw14 xw1c xw21 xw22 xw23 xw24 xw2c xw31 xw32 xw33 xw34 xw3c
    let margin = abs(@m.xsplit.{$device}.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xsplit.{$device}.msky130_fd_pr__pfet_01v8[vdsat])
    if margin < worst
      let worst = margin
    end
  end
  let worst_mv = worst * 1000
  echo "{$tag}_copy_margin_mv = $&worst_mv"

  * FOLDS AND INPUT DIODES
  * one unit stands for its group, since the units of a group share their nets
  let worst = 1
  foreach device xwp1 xwpc xbp xbpc
    let margin = abs(@m.xsplit.{$device}.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xsplit.{$device}.msky130_fd_pr__pfet_01v8[vdsat])
    if margin < worst
      let worst = margin
    end
  end
  foreach device xwic xwd1 xwf1 xwfc xbic xbd1 xbf1 xbfc
    let margin = @m.xsplit.{$device}.msky130_fd_pr__nfet_01v8[vds] - @m.xsplit.{$device}.msky130_fd_pr__nfet_01v8[vdsat]
    if margin < worst
      let worst = margin
    end
  end
  let worst_mv = worst * 1000
  echo "{$tag}_fold_margin_mv = $&worst_mv"
  let vsg = v(vdd) - v(xsplit.gw)
  echo "{$tag}_fold_vsg_v = $&vsg"

  * IW COPY CURRENTS
  let copies = vector(4)
  let copies[0] = i(vmw0)
  let copies[1] = i(vmw1)
  let copies[2] = i(vmw2)
  let copies[3] = i(vmw3)
  let average = mean(copies)
  let spread = (vecmax(copies) - vecmin(copies)) / average * 100
  let ratio = average / i(vmw)
  echo "{$tag}_spread_pct = $&spread"
  echo "{$tag}_ratio = $&ratio"

  * SUPPLY CURRENT AND PIN VOLTAGE
  let delivered = i(vmw0) + i(vmw1) + i(vmw2) + i(vmw3) + i(vmb0) + i(vmb1) + i(vmb2) + i(vmb3)
  let supply_ua = i(vsplit) * 1e6
  let own_ua = (i(vsplit) - delivered) * 1e6
  echo "{$tag}_supply_ua = $&supply_ua"
  echo "{$tag}_own_supply_ua = $&own_ua"
  let pin = v(pw0)
  echo "{$tag}_pin_v = $&pin"
  let iout_ua = i(vout0) * 1e6
  echo "{$tag}_iout_ua = $&iout_ua"
end

* IBIAS COPIES AND CASCODES
let worst = 1
foreach device xb0 xb0c xb1 xb1c xb2 xb2c xb3 xb3c
  let margin = abs(@m.xsplit.{$device}.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xsplit.{$device}.msky130_fd_pr__pfet_01v8[vdsat])
  if margin < worst
    let worst = margin
  end
end
let worst_mv = worst * 1000
echo "ib_copy_margin_mv = $&worst_mv"

* IBIAS COPY CURRENTS
let copies[0] = i(vmb0)
let copies[1] = i(vmb1)
let copies[2] = i(vmb2)
let copies[3] = i(vmb3)
let average = mean(copies)
let spread = (vecmax(copies) - vecmin(copies)) / average * 100
let ratio = average / i(vmb)
echo "ib_spread_pct = $&spread"
echo "ib_ratio = $&ratio"
let pin = v(pb0)
echo "ib_pin_v = $&pin"
.endc
.end
