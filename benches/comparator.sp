comparator decisions at plus and minus a quarter LSB of Iw = 5 uA
.include cells/comparator.spice
.include cells/bias.spice

.param lsb = {5u/96}
.param quarter = {lsb/4}

vdd vdd 0 {vdd}
vcmp vdd vdd_cmp 0

* VMID FROM THE BIAS BLOCK
ibias 0 nbias dc 5u
rbias nbias 0 1g
cbias nbias 0 1p
xbias vdd 0 nbias vb vbs vcl vcp vbp vmid bias

* PRODUCT CURRENT
iproduct vdd c 5u
rproduct vdd c 20meg
cproduct vdd c 20f

* REFERENCE SINK
* Product minus a quarter LSB in the first window, plus a quarter LSB in the second.
isink c 0 pwl(0 {5u-quarter} 2.0u {5u-quarter} 2.01u {5u+quarter})
rsink c 0 20meg
csink c 0 20f

* LOGIC DRIVE
* Outputs follow the 10 MHz clock edges by 1.5 ns, with 1 ns edges and a cell's drive resistance.
vhold hold_source 0 pulse({vdd} 0 1.201u 1n 1n 399n 1.6u)
rhold hold_source hold 2k
chold hold 0 2f
vstrobe strobe_source 0 pulse(0 {vdd} 1.501u 1n 1n 99n 1.6u)
rstrobe strobe_source strobe 2k
cstrobe strobe 0 2f

xcomparator vdd_cmp 0 vmid c hold strobe cmp comparator
ccmp cmp 0 5f

.control
set num_threads=1
save v(vdd) v(cmp) v(strobe) i(vcmp)
tran 0.1n 3.25u

* DECISIONS AT THE REGISTERING EDGES
let cmp_first = -1
let cmp_second = -1
let supply = -1
let idle = -1
meas tran cmp_first find v(cmp) at=1.6u
meas tran cmp_second find v(cmp) at=3.2u
meas tran supply find v(vdd) at=1u
meas tran idle avg i(vcmp) from=1.7u to=3.0u
if cmp_first eq -1 or cmp_second eq -1 or supply eq -1 or idle eq -1
  echo "comparator: a measurement is missing"
  quit 1
end
let high = 0.9*supply
let low = 0.1*supply
let correct = (cmp_first gt high) + (cmp_second lt low)

* DECISION TIME
* Taken on the second strobe, which must turn CMP from 1 to 0 when both decisions
* are right. With a wrong decision there is no edge to time, so it is skipped.
if correct eq 2
  let strobe_rise = -1
  let cmp_fall = -1
  meas tran strobe_rise when v(strobe)=0.9 rise=2
  meas tran cmp_fall when v(cmp)=0.9 fall=1 from=3.1u
  if strobe_rise eq -1 or cmp_fall eq -1
    echo "comparator: the decision edge is missing"
    quit 1
  end
  let delay_ns = 1e9*(cmp_fall - strobe_rise)
  echo "delay_ns = $&delay_ns"
end

let idle_ua = 1e6*idle
echo "correct = $&correct"
echo "idd_idle_ua = $&idle_ua"
.endc
.end
