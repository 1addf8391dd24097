stability: loop gain of every feeder loop, opened at its high-impedance node, at the input extremes
.include cells/bias.spice
.include cells/mirror_in.spice
.include cells/mirror_w.spice
.include cells/gm_loop.spice
.include cells/trim_dac.spice
.include cells/sd_loop.spice
.include cells/mirror_out.spice

* IP WITH THE FEEDER GATES BROUGHT OUT
* the same instances as the top level, except that each follower's feeder gate
* (FGX, FGY, FSX, FSQ) is a port instead of being tied to its drain node
.subckt ip_open VDD VSS IX IY IW IOUT IBIAS CAL T0 T1 T2 T3 T4 GDX FGX GDY FGY SDX FSX SD3 FSQ
XBIAS VDD VSS IBIAS VB VBS VCN VCP VBP VMID bias
XINX VDD VSS VCN CAL IX CALX GDX GSUM GD3 mirror_in
XINY VDD VSS VCN CAL IY CALY GDY GSUM GD3 mirror_in
XINW VDD VSS VCN VCP VBP CAL IW SDX SSUM SD3 C CALX CALY IWOK mirror_w
XGM VDD VSS VB VCN IBIAS GDX FGX GDY FGY GSUM GD3 IZ gm_loop
XDAC VDD VSS IZ AZ T0 T1 T2 T3 T4 trim_dac
XSD VDD VSS VBS VCN IBIAS SDX FSX SD3 FSQ SSUM AZ OUTH sd_loop
XOUT VDD VSS VCP CAL OUTH IOUT C mirror_out
CWC C VSS 20f
VCHOLD C VSS 0.9
.ends

* LOOP BREAK
* 1 GH closes the loop at DC and opens it in ac, 1 GF injects the test signal;
* a dummy feeder keeps the gate load on the high-impedance node
.subckt break A B VDD
LB A B 1g
CB B INJ 1g
VINJ INJ 0 dc 0 ac 1
XDUM VDD A VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
.ends

.param px=1u py=1u pw=5u

vdd vdd 0 {vdd}
vcal cal 0 0
vt4 t4 0 {vdd}
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0

* COPY A: geometric-mean X follower opened
iax 0 ax dc {px}
iay 0 ay dc {py}
iaw 0 aw dc {pw}
iab 0 ab dc 5u
rax ax 0 1g
cax ax 0 1p
ray ay 0 1g
cay ay 0 1p
raw aw 0 1g
caw aw 0 1p
rab ab 0 1g
cab ab 0 1p
rao ao an 1k
cao ao 0 1p
vao an 0 0.9
xa vdd 0 ax ay aw ao ab cal t0 t1 t2 t3 t4 a1 a2 a3 a3 a5 a5 a7 a7 ip_open
xabrk a1 a2 vdd break

* COPY B: geometric-mean Y follower opened
ibx 0 bx dc {px}
iby 0 by dc {py}
ibw 0 bw dc {pw}
ibb 0 bb dc 5u
rbx bx 0 1g
cbx bx 0 1p
rby by 0 1g
cby by 0 1p
rbw bw 0 1g
cbw bw 0 1p
rbb bb 0 1g
cbb bb 0 1p
rbo bo bn 1k
cbo bo 0 1p
vbo bn 0 0.9
xb vdd 0 bx by bw bo bb cal t0 t1 t2 t3 t4 b1 b1 b3 b4 b5 b5 b7 b7 ip_open
xbbrk b3 b4 vdd break

* COPY C: squarer/divider X follower opened
icx 0 cx dc {px}
icy 0 cy dc {py}
icw 0 cw dc {pw}
icb 0 cb dc 5u
rcx cx 0 1g
ccx cx 0 1p
rcy cy 0 1g
ccy cy 0 1p
rcw cw 0 1g
ccw cw 0 1p
rcb cb 0 1g
ccb cb 0 1p
rco co cn 1k
cco co 0 1p
vco cn 0 0.9
xc vdd 0 cx cy cw co cb cal t0 t1 t2 t3 t4 c1 c1 c3 c3 c5 c6 c7 c7 ip_open
xcbrk c5 c6 vdd break

* COPY D: squarer/divider M3 follower opened
idx 0 dx dc {px}
idy 0 dy dc {py}
idw 0 dw dc {pw}
idb 0 db dc 5u
rdx dx 0 1g
cdx dx 0 1p
rdy dy 0 1g
cdy dy 0 1p
rdw dw 0 1g
cdw dw 0 1p
rdb db 0 1g
cdb db 0 1p
rdo do dn 1k
cdo do 0 1p
vdo dn 0 0.9
xd vdd 0 dx dy dw do db cal t0 t1 t2 t3 t4 d1 d1 d3 d3 d5 d5 d7 d8 ip_open
xdbrk d7 d8 vdd break

.control
set num_threads=1
let gmworst = 360
let sdworst = 360
let xs = vector(6)
let ys = vector(6)
let ws = vector(6)
compose xs values 1u 10u 1u 10u 1u 10u
compose ys values 1u 10u 10u 1u 1u 10u
compose ws values 5u 5u 5u 5u 10u 10u
let k = 0
while k < 6
  let xv = xs[k]
  let yv = ys[k]
  let wv = ws[k]
  alterparam px = $&xv
  alterparam py = $&yv
  alterparam pw = $&wv
  reset
  ac dec 20 1k 10g
  let ta = -v(a1)/v(a2)
  let ma = db(ta)
  let pa = cph(ta)*180/pi
  meas ac fa when ma=0 fall=1
  meas ac qa find pa at=fa
  let pma = 180 + qa
  if pma gt 180
    let pma = pma - 360
  end
  let dca = real(ta[0])
  echo "point $&k geometric-mean X follower: dc gain $&dca crossover $&fa Hz phase margin $&pma deg"
  let tb = -v(b3)/v(b4)
  let mb = db(tb)
  let pb = cph(tb)*180/pi
  meas ac fb when mb=0 fall=1
  meas ac qb find pb at=fb
  let pmb = 180 + qb
  if pmb gt 180
    let pmb = pmb - 360
  end
  let dcb = real(tb[0])
  echo "point $&k geometric-mean Y follower: dc gain $&dcb crossover $&fb Hz phase margin $&pmb deg"
  let tc = -v(c5)/v(c6)
  let mc = db(tc)
  let pc = cph(tc)*180/pi
  meas ac fc when mc=0 fall=1
  meas ac qc find pc at=fc
  let pmc = 180 + qc
  if pmc gt 180
    let pmc = pmc - 360
  end
  let dcc = real(tc[0])
  echo "point $&k squarer/divider X follower: dc gain $&dcc crossover $&fc Hz phase margin $&pmc deg"
  let td = -v(d7)/v(d8)
  let md = db(td)
  let pd = cph(td)*180/pi
  meas ac fd when md=0 fall=1
  meas ac qd find pd at=fd
  let pmd = 180 + qd
  if pmd gt 180
    let pmd = pmd - 360
  end
  let dcd = real(td[0])
  echo "point $&k squarer/divider M3 follower: dc gain $&dcd crossover $&fd Hz phase margin $&pmd deg"
  if pma < gmworst
    let gmworst = pma
  end
  if pmb < gmworst
    let gmworst = pmb
  end
  if pmc < sdworst
    let sdworst = pmc
  end
  if pmd < sdworst
    let sdworst = pmd
  end
  let k = k + 1
end
echo "gm_pm_deg = $&gmworst"
echo "sd_pm_deg = $&sdworst"
.endc
.end
