headroom: supply margin below VDD - 50 mV before the output's supply sensitivity doubles, and the saturation margin of every leg and cascode under GG, SG and SD3 at VDD - 50 mV, at (1, 10), (10, 1) and (10, 10) uA, Iw = 5 uA
.include cells/putratio.spice

vdd vdd 0 {vdd}
vcorner corner 0 {vdd}
rcorner corner 0 1meg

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
* T4 follows VDD through its own source, so the sweep keeps code 16
vcal cal 0 0
vstrobe strobe 0 0
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0
ehold hold 0 vdd 0 1
et4 t4 0 vdd 0 1

xdut vdd 0 nx ny nw pinout nb cal hold strobe t0 t1 t2 t3 t4 cmp iwok putratio

* STACKS UNDER GG, SG AND SD3
* each leg and cascode has a replica here whose terminals copy the voltages of its
* nets, since the extracted core's own devices cannot be read; the replicas load
* nothing and give VDSAT at the same bias
egkgd rgkgd 0 xdut.xip.xcore.gg 0 1
egkgg rgkgg 0 xdut.xip.vcl 0 1
egkgs rgkgs 0 xdut.xip.xcore.ggk 0 1
xrgkg rgkgd rgkgg rgkgs 0 sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
egsgd rgsgd 0 xdut.xip.xcore.ggk 0 1
egsgg rgsgg 0 nb 0 1
xrgsg rgsgd rgsgg 0 0 sky130_fd_pr__nfet_01v8 w=4.5 l=4 ad=1.305 as=1.305 pd=9.58 ps=9.58
egzgd rgzgd 0 xdut.xip.xcore.ggk 0 1
egzgg rgzgg 0 xdut.xip.xcore.gd3 0 1
xrgzg rgzgd rgzgg 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
exqgd rxqgd 0 xdut.xip.xcore.ggk 0 1
exqgg rxqgg 0 xdut.xip.xin 0 1
xrxqg rxqgd rxqgg 0 0 sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
eyqgd ryqgd 0 xdut.xip.xcore.ggk 0 1
eyqgg ryqgg 0 xdut.xip.yin 0 1
xryqg ryqgd ryqgg 0 0 sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
eskgd rskgd 0 xdut.xip.xcore.sg 0 1
eskgg rskgg 0 xdut.xip.vcl 0 1
eskgs rskgs 0 xdut.xip.xcore.sgk 0 1
xrskg rskgd rskgg rskgs 0 sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
essgd rssgd 0 xdut.xip.xcore.sgk 0 1
essgg rssgg 0 nb 0 1
xrssg rssgd rssgg 0 0 sky130_fd_pr__nfet_01v8 w=3.2 l=4 ad=0.928 as=0.928 pd=6.98 ps=6.98
esagd rsagd 0 xdut.xip.xcore.sgk 0 1
esagg rsagg 0 xdut.xip.az 0 1
xrsag rsagd rsagg 0 0 sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
esogd rsogd 0 xdut.xip.xcore.sgk 0 1
esogg rsogg 0 xdut.xip.xcore.sod 0 1
xrsog rsogd rsogg 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
ewqgd rwqgd 0 xdut.xip.xcore.sgk 0 1
ewqgg rwqgg 0 nw 0 1
xrwqg rwqgd rwqgg 0 0 sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
esk3d rsk3d 0 xdut.sd3 0 1
esk3g rsk3g 0 xdut.xip.vcl 0 1
esk3s rsk3s 0 xdut.xip.xcore.s3k 0 1
xrsk3 rsk3d rsk3g rsk3s 0 sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
ess3d rss3d 0 xdut.xip.xcore.s3k 0 1
ess3g rss3g 0 nb 0 1
xrss3 rss3d rss3g 0 0 sky130_fd_pr__nfet_01v8 w=3.2 l=4 ad=0.928 as=0.928 pd=6.98 ps=6.98
esa3dd rsa3dd 0 xdut.xip.xcore.s3k 0 1
esa3dg rsa3dg 0 xdut.xip.az 0 1
xrsa3d rsa3dd rsa3dg 0 0 sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
eso3dd rso3dd 0 xdut.xip.xcore.s3k 0 1
eso3dg rso3dg 0 xdut.xip.xcore.sod 0 1
xrso3d rso3dd rso3dg 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
ewq3d rwq3d 0 xdut.xip.xcore.s3k 0 1
ewq3g rwq3g 0 nw 0 1
xrwq3 rwq3d rwq3g 0 0 sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

.control
set num_threads=1
op
let top = v(corner) - 0.05
let bottom = top - 0.3
set top = $&top
set bottom = $&bottom

alter ix dc = 1u
alter iy dc = 10u
dc vdd $bottom $top 0.005
let iout = i(vout)
let supply = v(vdd)
let last = length(iout) - 1
let reference = iout[last]
let limit = 2 * abs(iout[last] - iout[last - 1]) / 0.005 + 1e-6
let margin = $top - $bottom
let failed = 0
let n = last - 1
while n >= 0
  if failed = 0
    if abs(iout[n + 1] - iout[n]) / 0.005 > limit
      let failed = 1
      let margin = $top - supply[n + 1]
    end
  end
  let n = n - 1
end
let ref_ua = reference * 1e6
let margin_point = margin * 1000
echo "(1, 10, 5) uA: Iout $&ref_ua uA at VDD - 50 mV, margin $&margin_point mV"
set margin0 = $&margin_point

alter ix dc = 10u
alter iy dc = 1u
dc vdd $bottom $top 0.005
let iout = i(vout)
let supply = v(vdd)
let last = length(iout) - 1
let reference = iout[last]
let limit = 2 * abs(iout[last] - iout[last - 1]) / 0.005 + 1e-6
let margin = $top - $bottom
let failed = 0
let n = last - 1
while n >= 0
  if failed = 0
    if abs(iout[n + 1] - iout[n]) / 0.005 > limit
      let failed = 1
      let margin = $top - supply[n + 1]
    end
  end
  let n = n - 1
end
let ref_ua = reference * 1e6
let margin_point = margin * 1000
echo "(10, 1, 5) uA: Iout $&ref_ua uA at VDD - 50 mV, margin $&margin_point mV"
set margin1 = $&margin_point

alter ix dc = 10u
alter iy dc = 10u
dc vdd $bottom $top 0.005
let iout = i(vout)
let supply = v(vdd)
let last = length(iout) - 1
let reference = iout[last]
let limit = 2 * abs(iout[last] - iout[last - 1]) / 0.005 + 1e-6
let margin = $top - $bottom
let failed = 0
let n = last - 1
while n >= 0
  if failed = 0
    if abs(iout[n + 1] - iout[n]) / 0.005 > limit
      let failed = 1
      let margin = $top - supply[n + 1]
    end
  end
  let n = n - 1
end
let ref_ua = reference * 1e6
let margin_point = margin * 1000
echo "(10, 10, 5) uA: Iout $&ref_ua uA at VDD - 50 mV, margin $&margin_point mV"
set margin2 = $&margin_point

let worst = $margin0
if $margin1 < worst
  let worst = $margin1
end
if $margin2 < worst
  let worst = $margin2
end
echo "margin_mv = $&worst"

* STACK MARGINS AT VDD - 50 MV
alter vdd dc = $top
set worst_gkg = 1
set worst_gsg = 1
set worst_gzg = 1
set worst_xqg = 1
set worst_yqg = 1
set worst_skg = 1
set worst_ssg = 1
set worst_sag = 1
set worst_sog = 1
set worst_wqg = 1
set worst_sk3 = 1
set worst_ss3 = 1
set worst_sa3d = 1
set worst_so3d = 1
set worst_wq3 = 1
set vdsat_leg = 0
set vdsat_cascode = 0
foreach point 1,10 10,1 10,10
  if $point = 1,10
    alter ix dc = 1u
    alter iy dc = 10u
  end
  if $point = 10,1
    alter ix dc = 10u
    alter iy dc = 1u
  end
  if $point = 10,10
    alter ix dc = 10u
    alter iy dc = 10u
  end
  op
  let margin = @m.xrgkg.msky130_fd_pr__nfet_01v8[vds] - @m.xrgkg.msky130_fd_pr__nfet_01v8[vdsat]
  if margin < $worst_gkg
    set worst_gkg = $&margin
  end
  let vdsat = @m.xrgkg.msky130_fd_pr__nfet_01v8[vdsat]
  if vdsat > $vdsat_cascode
    set vdsat_cascode = $&vdsat
  end
  let margin = @m.xrgsg.msky130_fd_pr__nfet_01v8[vds] - @m.xrgsg.msky130_fd_pr__nfet_01v8[vdsat]
  if margin < $worst_gsg
    set worst_gsg = $&margin
  end
  let vdsat = @m.xrgsg.msky130_fd_pr__nfet_01v8[vdsat]
  if vdsat > $vdsat_leg
    set vdsat_leg = $&vdsat
  end
  let margin = @m.xrgzg.msky130_fd_pr__nfet_01v8[vds] - @m.xrgzg.msky130_fd_pr__nfet_01v8[vdsat]
  if margin < $worst_gzg
    set worst_gzg = $&margin
  end
  let vdsat = @m.xrgzg.msky130_fd_pr__nfet_01v8[vdsat]
  if vdsat > $vdsat_leg
    set vdsat_leg = $&vdsat
  end
  let margin = @m.xrxqg.msky130_fd_pr__nfet_01v8[vds] - @m.xrxqg.msky130_fd_pr__nfet_01v8[vdsat]
  if margin < $worst_xqg
    set worst_xqg = $&margin
  end
  let vdsat = @m.xrxqg.msky130_fd_pr__nfet_01v8[vdsat]
  if vdsat > $vdsat_leg
    set vdsat_leg = $&vdsat
  end
  let margin = @m.xryqg.msky130_fd_pr__nfet_01v8[vds] - @m.xryqg.msky130_fd_pr__nfet_01v8[vdsat]
  if margin < $worst_yqg
    set worst_yqg = $&margin
  end
  let vdsat = @m.xryqg.msky130_fd_pr__nfet_01v8[vdsat]
  if vdsat > $vdsat_leg
    set vdsat_leg = $&vdsat
  end
  let margin = @m.xrskg.msky130_fd_pr__nfet_01v8[vds] - @m.xrskg.msky130_fd_pr__nfet_01v8[vdsat]
  if margin < $worst_skg
    set worst_skg = $&margin
  end
  let vdsat = @m.xrskg.msky130_fd_pr__nfet_01v8[vdsat]
  if vdsat > $vdsat_cascode
    set vdsat_cascode = $&vdsat
  end
  let margin = @m.xrssg.msky130_fd_pr__nfet_01v8[vds] - @m.xrssg.msky130_fd_pr__nfet_01v8[vdsat]
  if margin < $worst_ssg
    set worst_ssg = $&margin
  end
  let vdsat = @m.xrssg.msky130_fd_pr__nfet_01v8[vdsat]
  if vdsat > $vdsat_leg
    set vdsat_leg = $&vdsat
  end
  let margin = @m.xrsag.msky130_fd_pr__nfet_01v8[vds] - @m.xrsag.msky130_fd_pr__nfet_01v8[vdsat]
  if margin < $worst_sag
    set worst_sag = $&margin
  end
  let vdsat = @m.xrsag.msky130_fd_pr__nfet_01v8[vdsat]
  if vdsat > $vdsat_leg
    set vdsat_leg = $&vdsat
  end
  let margin = @m.xrsog.msky130_fd_pr__nfet_01v8[vds] - @m.xrsog.msky130_fd_pr__nfet_01v8[vdsat]
  if margin < $worst_sog
    set worst_sog = $&margin
  end
  let vdsat = @m.xrsog.msky130_fd_pr__nfet_01v8[vdsat]
  if vdsat > $vdsat_leg
    set vdsat_leg = $&vdsat
  end
  let margin = @m.xrwqg.msky130_fd_pr__nfet_01v8[vds] - @m.xrwqg.msky130_fd_pr__nfet_01v8[vdsat]
  if margin < $worst_wqg
    set worst_wqg = $&margin
  end
  let vdsat = @m.xrwqg.msky130_fd_pr__nfet_01v8[vdsat]
  if vdsat > $vdsat_leg
    set vdsat_leg = $&vdsat
  end
  let margin = @m.xrsk3.msky130_fd_pr__nfet_01v8[vds] - @m.xrsk3.msky130_fd_pr__nfet_01v8[vdsat]
  if margin < $worst_sk3
    set worst_sk3 = $&margin
  end
  let vdsat = @m.xrsk3.msky130_fd_pr__nfet_01v8[vdsat]
  if vdsat > $vdsat_cascode
    set vdsat_cascode = $&vdsat
  end
  let margin = @m.xrss3.msky130_fd_pr__nfet_01v8[vds] - @m.xrss3.msky130_fd_pr__nfet_01v8[vdsat]
  if margin < $worst_ss3
    set worst_ss3 = $&margin
  end
  let vdsat = @m.xrss3.msky130_fd_pr__nfet_01v8[vdsat]
  if vdsat > $vdsat_leg
    set vdsat_leg = $&vdsat
  end
  let margin = @m.xrsa3d.msky130_fd_pr__nfet_01v8[vds] - @m.xrsa3d.msky130_fd_pr__nfet_01v8[vdsat]
  if margin < $worst_sa3d
    set worst_sa3d = $&margin
  end
  let vdsat = @m.xrsa3d.msky130_fd_pr__nfet_01v8[vdsat]
  if vdsat > $vdsat_leg
    set vdsat_leg = $&vdsat
  end
  let margin = @m.xrso3d.msky130_fd_pr__nfet_01v8[vds] - @m.xrso3d.msky130_fd_pr__nfet_01v8[vdsat]
  if margin < $worst_so3d
    set worst_so3d = $&margin
  end
  let vdsat = @m.xrso3d.msky130_fd_pr__nfet_01v8[vdsat]
  if vdsat > $vdsat_leg
    set vdsat_leg = $&vdsat
  end
  let margin = @m.xrwq3.msky130_fd_pr__nfet_01v8[vds] - @m.xrwq3.msky130_fd_pr__nfet_01v8[vdsat]
  if margin < $worst_wq3
    set worst_wq3 = $&margin
  end
  let vdsat = @m.xrwq3.msky130_fd_pr__nfet_01v8[vdsat]
  if vdsat > $vdsat_leg
    set vdsat_leg = $&vdsat
  end
end
set stack = 1
let mv = $worst_gkg * 1000
echo "GG stack, XGKG: $&mv mV above VDSAT at worst"
if $worst_gkg < $stack
  set stack = $worst_gkg
end
let mv = $worst_gsg * 1000
echo "GG stack, XGSG: $&mv mV above VDSAT at worst"
if $worst_gsg < $stack
  set stack = $worst_gsg
end
let mv = $worst_gzg * 1000
echo "GG stack, XGZG: $&mv mV above VDSAT at worst"
if $worst_gzg < $stack
  set stack = $worst_gzg
end
let mv = $worst_xqg * 1000
echo "GG stack, XXQG: $&mv mV above VDSAT at worst"
if $worst_xqg < $stack
  set stack = $worst_xqg
end
let mv = $worst_yqg * 1000
echo "GG stack, XYQG: $&mv mV above VDSAT at worst"
if $worst_yqg < $stack
  set stack = $worst_yqg
end
let mv = $worst_skg * 1000
echo "SG stack, XSKG: $&mv mV above VDSAT at worst"
if $worst_skg < $stack
  set stack = $worst_skg
end
let mv = $worst_ssg * 1000
echo "SG stack, XSSG: $&mv mV above VDSAT at worst"
if $worst_ssg < $stack
  set stack = $worst_ssg
end
let mv = $worst_sag * 1000
echo "SG stack, XSAG: $&mv mV above VDSAT at worst"
if $worst_sag < $stack
  set stack = $worst_sag
end
let mv = $worst_sog * 1000
echo "SG stack, XSOG: $&mv mV above VDSAT at worst"
if $worst_sog < $stack
  set stack = $worst_sog
end
let mv = $worst_wqg * 1000
echo "SG stack, XWQG: $&mv mV above VDSAT at worst"
if $worst_wqg < $stack
  set stack = $worst_wqg
end
let mv = $worst_sk3 * 1000
echo "SD3 stack, XSK3: $&mv mV above VDSAT at worst"
if $worst_sk3 < $stack
  set stack = $worst_sk3
end
let mv = $worst_ss3 * 1000
echo "SD3 stack, XSS3: $&mv mV above VDSAT at worst"
if $worst_ss3 < $stack
  set stack = $worst_ss3
end
let mv = $worst_sa3d * 1000
echo "SD3 stack, XSA3D: $&mv mV above VDSAT at worst"
if $worst_sa3d < $stack
  set stack = $worst_sa3d
end
let mv = $worst_so3d * 1000
echo "SD3 stack, XSO3D: $&mv mV above VDSAT at worst"
if $worst_so3d < $stack
  set stack = $worst_so3d
end
let mv = $worst_wq3 * 1000
echo "SD3 stack, XWQ3: $&mv mV above VDSAT at worst"
if $worst_wq3 < $stack
  set stack = $worst_wq3
end
let stack_mv = $stack * 1000
let leg_mv = $vdsat_leg * 1000
let cascode_mv = $vdsat_cascode * 1000
echo "stack_margin_mv = $&stack_mv"
echo "leg_vdsat_mv = $&leg_mv"
echo "cascode_vdsat_mv = $&cascode_mv"
.endc
.end
