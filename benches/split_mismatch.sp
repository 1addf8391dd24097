split_mismatch: the reference splitter alone at Iw = 10 uA, its copies held at the channels' pin voltages, printing each Iw and IBIAS copy and its deviation from the mean of the four; one mismatch sample per run
.include cells/ref_split.spice

vdd vdd 0 {vdd}

* SHARED REFERENCE
iw 0 nw dc 10u
ib 0 nb dc 5u
rw nw 0 1g
cw nw 0 1p
rb nb 0 1g
cb nb 0 1p
vmw nw pinw 0
vmb nb pinb 0

xsplit vdd 0 pinw pinb pw0 pw1 pw2 pw3 pb0 pb1 pb2 pb3 ref_split

* CHANNEL PINS
* the channel's IW and IBIAS pin voltages at tt and Iw = 10 uA (split_headroom)
vw0 pw0 0 0.581
vw1 pw1 0 0.581
vw2 pw2 0 0.581
vw3 pw3 0 0.581
vb0 pb0 0 0.636
vb1 pb1 0 0.636
vb2 pb2 0 0.636
vb3 pb3 0 0.636

.control
set num_threads=1
op

* IW COPIES
let copies = vector(4)
let copies[0] = i(vw0)
let copies[1] = i(vw1)
let copies[2] = i(vw2)
let copies[3] = i(vw3)
let average = mean(copies)
let index = 0
while index < 4
  let current_ua = copies[index] * 1e6
  let deviation = (copies[index] / average - 1) * 100
  echo "iw{$&index}_ua = $&current_ua"
  echo "iw{$&index}_dev_pct = $&deviation"
  let index = index + 1
end
let ratio = average / i(vmw)
echo "iw_ratio = $&ratio"

* IBIAS COPIES
let copies[0] = i(vb0)
let copies[1] = i(vb1)
let copies[2] = i(vb2)
let copies[3] = i(vb3)
let average = mean(copies)
let index = 0
while index < 4
  let current_ua = copies[index] * 1e6
  let deviation = (copies[index] / average - 1) * 100
  echo "ib{$&index}_ua = $&current_ua"
  echo "ib{$&index}_dev_pct = $&deviation"
  let index = index + 1
end
let ratio = average / i(vmb)
echo "ib_ratio = $&ratio"
.endc
.end
