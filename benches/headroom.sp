headroom: supply margin below VDD - 50 mV before the output's supply sensitivity doubles, and the saturation margin of every leg and cascode under GG, SG and SD3 at VDD - 50 mV, at (1, 10), (10, 1) and (10, 10) uA, Iw = 5 and 10 uA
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
egkgd rgkgd 0 xdut.gg 0 1
egkgg rgkgg 0 xdut.xip.vcl 0 1
egkgs rgkgs 0 xdut.xip.xcore.ggk 0 1
xrgkg rgkgd rgkgg rgkgs 0 sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
egsgd rgsgd 0 xdut.xip.xcore.ggk 0 1
egsgg rgsgg 0 nb 0 1
xrgsg rgsgd rgsgg 0 0 sky130_fd_pr__nfet_01v8 w=4.5 l=4 ad=1.305 as=1.305 pd=9.58 ps=9.58
egzgd rgzgd 0 xdut.xip.xcore.ggk 0 1
egzgg rgzgg 0 xdut.gd3 0 1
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

* SUPPLY MARGIN
set margin_worst = 1e9
foreach iw_ua 5 10
  foreach point 1 2 3
    if $point = 1
      set ix_ua = 1
      set iy_ua = 10
    end
    if $point = 2
      set ix_ua = 10
      set iy_ua = 1
    end
    if $point = 3
      set ix_ua = 10
      set iy_ua = 10
    end
    let current = $ix_ua * 1e-6
    alter ix dc = $&current
    let current = $iy_ua * 1e-6
    alter iy dc = $&current
    let current = $iw_ua * 1e-6
    alter iw dc = $&current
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
    echo "($ix_ua, $iy_ua, $iw_ua) uA: Iout $&ref_ua uA at VDD - 50 mV, margin $&margin_point mV"
    if margin_point < $margin_worst
      set margin_worst = $&margin_point
    end
  end
end
let worst = $margin_worst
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
set at_gkg = none
set at_gsg = none
set at_gzg = none
set at_xqg = none
set at_yqg = none
set at_skg = none
set at_ssg = none
set at_sag = none
set at_sog = none
set at_wqg = none
set at_sk3 = none
set at_ss3 = none
set at_sa3d = none
set at_so3d = none
set at_wq3 = none
set vdsat_leg = 0
set vdsat_cascode = 0
foreach iw_ua 5 10
  foreach point 1 2 3
    if $point = 1
      set ix_ua = 1
      set iy_ua = 10
    end
    if $point = 2
      set ix_ua = 10
      set iy_ua = 1
    end
    if $point = 3
      set ix_ua = 10
      set iy_ua = 10
    end
    let current = $ix_ua * 1e-6
    alter ix dc = $&current
    let current = $iy_ua * 1e-6
    alter iy dc = $&current
    let current = $iw_ua * 1e-6
    alter iw dc = $&current
    op
    set point_margin = 1
    set point_device = none
    set point_leg = 0
    set point_cascode = 0
    let margin = @m.xrgkg.msky130_fd_pr__nfet_01v8[vds] - @m.xrgkg.msky130_fd_pr__nfet_01v8[vdsat]
    if margin < $worst_gkg
      set worst_gkg = $&margin
      set at_gkg = "($ix_ua, $iy_ua, $iw_ua)"
    end
    if margin < $point_margin
      set point_margin = $&margin
      set point_device = XGKG
    end
    let vdsat = @m.xrgkg.msky130_fd_pr__nfet_01v8[vdsat]
    if vdsat > $point_cascode
      set point_cascode = $&vdsat
    end
    let margin = @m.xrgsg.msky130_fd_pr__nfet_01v8[vds] - @m.xrgsg.msky130_fd_pr__nfet_01v8[vdsat]
    if margin < $worst_gsg
      set worst_gsg = $&margin
      set at_gsg = "($ix_ua, $iy_ua, $iw_ua)"
    end
    if margin < $point_margin
      set point_margin = $&margin
      set point_device = XGSG
    end
    let vdsat = @m.xrgsg.msky130_fd_pr__nfet_01v8[vdsat]
    if vdsat > $point_leg
      set point_leg = $&vdsat
    end
    let margin = @m.xrgzg.msky130_fd_pr__nfet_01v8[vds] - @m.xrgzg.msky130_fd_pr__nfet_01v8[vdsat]
    if margin < $worst_gzg
      set worst_gzg = $&margin
      set at_gzg = "($ix_ua, $iy_ua, $iw_ua)"
    end
    if margin < $point_margin
      set point_margin = $&margin
      set point_device = XGZG
    end
    let vdsat = @m.xrgzg.msky130_fd_pr__nfet_01v8[vdsat]
    if vdsat > $point_leg
      set point_leg = $&vdsat
    end
    let margin = @m.xrxqg.msky130_fd_pr__nfet_01v8[vds] - @m.xrxqg.msky130_fd_pr__nfet_01v8[vdsat]
    if margin < $worst_xqg
      set worst_xqg = $&margin
      set at_xqg = "($ix_ua, $iy_ua, $iw_ua)"
    end
    if margin < $point_margin
      set point_margin = $&margin
      set point_device = XXQG
    end
    let vdsat = @m.xrxqg.msky130_fd_pr__nfet_01v8[vdsat]
    if vdsat > $point_leg
      set point_leg = $&vdsat
    end
    let margin = @m.xryqg.msky130_fd_pr__nfet_01v8[vds] - @m.xryqg.msky130_fd_pr__nfet_01v8[vdsat]
    if margin < $worst_yqg
      set worst_yqg = $&margin
      set at_yqg = "($ix_ua, $iy_ua, $iw_ua)"
    end
    if margin < $point_margin
      set point_margin = $&margin
      set point_device = XYQG
    end
    let vdsat = @m.xryqg.msky130_fd_pr__nfet_01v8[vdsat]
    if vdsat > $point_leg
      set point_leg = $&vdsat
    end
    let margin = @m.xrskg.msky130_fd_pr__nfet_01v8[vds] - @m.xrskg.msky130_fd_pr__nfet_01v8[vdsat]
    if margin < $worst_skg
      set worst_skg = $&margin
      set at_skg = "($ix_ua, $iy_ua, $iw_ua)"
    end
    if margin < $point_margin
      set point_margin = $&margin
      set point_device = XSKG
    end
    let vdsat = @m.xrskg.msky130_fd_pr__nfet_01v8[vdsat]
    if vdsat > $point_cascode
      set point_cascode = $&vdsat
    end
    let margin = @m.xrssg.msky130_fd_pr__nfet_01v8[vds] - @m.xrssg.msky130_fd_pr__nfet_01v8[vdsat]
    if margin < $worst_ssg
      set worst_ssg = $&margin
      set at_ssg = "($ix_ua, $iy_ua, $iw_ua)"
    end
    if margin < $point_margin
      set point_margin = $&margin
      set point_device = XSSG
    end
    let vdsat = @m.xrssg.msky130_fd_pr__nfet_01v8[vdsat]
    if vdsat > $point_leg
      set point_leg = $&vdsat
    end
    let margin = @m.xrsag.msky130_fd_pr__nfet_01v8[vds] - @m.xrsag.msky130_fd_pr__nfet_01v8[vdsat]
    if margin < $worst_sag
      set worst_sag = $&margin
      set at_sag = "($ix_ua, $iy_ua, $iw_ua)"
    end
    if margin < $point_margin
      set point_margin = $&margin
      set point_device = XSAG
    end
    let vdsat = @m.xrsag.msky130_fd_pr__nfet_01v8[vdsat]
    if vdsat > $point_leg
      set point_leg = $&vdsat
    end
    let margin = @m.xrsog.msky130_fd_pr__nfet_01v8[vds] - @m.xrsog.msky130_fd_pr__nfet_01v8[vdsat]
    if margin < $worst_sog
      set worst_sog = $&margin
      set at_sog = "($ix_ua, $iy_ua, $iw_ua)"
    end
    if margin < $point_margin
      set point_margin = $&margin
      set point_device = XSOG
    end
    let vdsat = @m.xrsog.msky130_fd_pr__nfet_01v8[vdsat]
    if vdsat > $point_leg
      set point_leg = $&vdsat
    end
    let margin = @m.xrwqg.msky130_fd_pr__nfet_01v8[vds] - @m.xrwqg.msky130_fd_pr__nfet_01v8[vdsat]
    if margin < $worst_wqg
      set worst_wqg = $&margin
      set at_wqg = "($ix_ua, $iy_ua, $iw_ua)"
    end
    if margin < $point_margin
      set point_margin = $&margin
      set point_device = XWQG
    end
    let vdsat = @m.xrwqg.msky130_fd_pr__nfet_01v8[vdsat]
    if vdsat > $point_leg
      set point_leg = $&vdsat
    end
    let margin = @m.xrsk3.msky130_fd_pr__nfet_01v8[vds] - @m.xrsk3.msky130_fd_pr__nfet_01v8[vdsat]
    if margin < $worst_sk3
      set worst_sk3 = $&margin
      set at_sk3 = "($ix_ua, $iy_ua, $iw_ua)"
    end
    if margin < $point_margin
      set point_margin = $&margin
      set point_device = XSK3
    end
    let vdsat = @m.xrsk3.msky130_fd_pr__nfet_01v8[vdsat]
    if vdsat > $point_cascode
      set point_cascode = $&vdsat
    end
    let margin = @m.xrss3.msky130_fd_pr__nfet_01v8[vds] - @m.xrss3.msky130_fd_pr__nfet_01v8[vdsat]
    if margin < $worst_ss3
      set worst_ss3 = $&margin
      set at_ss3 = "($ix_ua, $iy_ua, $iw_ua)"
    end
    if margin < $point_margin
      set point_margin = $&margin
      set point_device = XSS3
    end
    let vdsat = @m.xrss3.msky130_fd_pr__nfet_01v8[vdsat]
    if vdsat > $point_leg
      set point_leg = $&vdsat
    end
    let margin = @m.xrsa3d.msky130_fd_pr__nfet_01v8[vds] - @m.xrsa3d.msky130_fd_pr__nfet_01v8[vdsat]
    if margin < $worst_sa3d
      set worst_sa3d = $&margin
      set at_sa3d = "($ix_ua, $iy_ua, $iw_ua)"
    end
    if margin < $point_margin
      set point_margin = $&margin
      set point_device = XSA3D
    end
    let vdsat = @m.xrsa3d.msky130_fd_pr__nfet_01v8[vdsat]
    if vdsat > $point_leg
      set point_leg = $&vdsat
    end
    let margin = @m.xrso3d.msky130_fd_pr__nfet_01v8[vds] - @m.xrso3d.msky130_fd_pr__nfet_01v8[vdsat]
    if margin < $worst_so3d
      set worst_so3d = $&margin
      set at_so3d = "($ix_ua, $iy_ua, $iw_ua)"
    end
    if margin < $point_margin
      set point_margin = $&margin
      set point_device = XSO3D
    end
    let vdsat = @m.xrso3d.msky130_fd_pr__nfet_01v8[vdsat]
    if vdsat > $point_leg
      set point_leg = $&vdsat
    end
    let margin = @m.xrwq3.msky130_fd_pr__nfet_01v8[vds] - @m.xrwq3.msky130_fd_pr__nfet_01v8[vdsat]
    if margin < $worst_wq3
      set worst_wq3 = $&margin
      set at_wq3 = "($ix_ua, $iy_ua, $iw_ua)"
    end
    if margin < $point_margin
      set point_margin = $&margin
      set point_device = XWQ3
    end
    let vdsat = @m.xrwq3.msky130_fd_pr__nfet_01v8[vdsat]
    if vdsat > $point_leg
      set point_leg = $&vdsat
    end
    if $point_leg > $vdsat_leg
      set vdsat_leg = $point_leg
    end
    if $point_cascode > $vdsat_cascode
      set vdsat_cascode = $point_cascode
    end
    let margin_mv = $point_margin * 1000
    let leg_mv = $point_leg * 1000
    let cascode_mv = $point_cascode * 1000
    echo "($ix_ua, $iy_ua, $iw_ua) uA: smallest VDS - VDSAT $&margin_mv mV at $point_device, largest VDSAT $&leg_mv mV of a leg and $&cascode_mv mV of a cascode"
  end
end
set stack = 1
let mv = $worst_gkg * 1000
echo "GG stack, XGKG: $&mv mV above VDSAT at worst, at $at_gkg uA"
if $worst_gkg < $stack
  set stack = $worst_gkg
end
let mv = $worst_gsg * 1000
echo "GG stack, XGSG: $&mv mV above VDSAT at worst, at $at_gsg uA"
if $worst_gsg < $stack
  set stack = $worst_gsg
end
let mv = $worst_gzg * 1000
echo "GG stack, XGZG: $&mv mV above VDSAT at worst, at $at_gzg uA"
if $worst_gzg < $stack
  set stack = $worst_gzg
end
let mv = $worst_xqg * 1000
echo "GG stack, XXQG: $&mv mV above VDSAT at worst, at $at_xqg uA"
if $worst_xqg < $stack
  set stack = $worst_xqg
end
let mv = $worst_yqg * 1000
echo "GG stack, XYQG: $&mv mV above VDSAT at worst, at $at_yqg uA"
if $worst_yqg < $stack
  set stack = $worst_yqg
end
let mv = $worst_skg * 1000
echo "SG stack, XSKG: $&mv mV above VDSAT at worst, at $at_skg uA"
if $worst_skg < $stack
  set stack = $worst_skg
end
let mv = $worst_ssg * 1000
echo "SG stack, XSSG: $&mv mV above VDSAT at worst, at $at_ssg uA"
if $worst_ssg < $stack
  set stack = $worst_ssg
end
let mv = $worst_sag * 1000
echo "SG stack, XSAG: $&mv mV above VDSAT at worst, at $at_sag uA"
if $worst_sag < $stack
  set stack = $worst_sag
end
let mv = $worst_sog * 1000
echo "SG stack, XSOG: $&mv mV above VDSAT at worst, at $at_sog uA"
if $worst_sog < $stack
  set stack = $worst_sog
end
let mv = $worst_wqg * 1000
echo "SG stack, XWQG: $&mv mV above VDSAT at worst, at $at_wqg uA"
if $worst_wqg < $stack
  set stack = $worst_wqg
end
let mv = $worst_sk3 * 1000
echo "SD3 stack, XSK3: $&mv mV above VDSAT at worst, at $at_sk3 uA"
if $worst_sk3 < $stack
  set stack = $worst_sk3
end
let mv = $worst_ss3 * 1000
echo "SD3 stack, XSS3: $&mv mV above VDSAT at worst, at $at_ss3 uA"
if $worst_ss3 < $stack
  set stack = $worst_ss3
end
let mv = $worst_sa3d * 1000
echo "SD3 stack, XSA3D: $&mv mV above VDSAT at worst, at $at_sa3d uA"
if $worst_sa3d < $stack
  set stack = $worst_sa3d
end
let mv = $worst_so3d * 1000
echo "SD3 stack, XSO3D: $&mv mV above VDSAT at worst, at $at_so3d uA"
if $worst_so3d < $stack
  set stack = $worst_so3d
end
let mv = $worst_wq3 * 1000
echo "SD3 stack, XWQ3: $&mv mV above VDSAT at worst, at $at_wq3 uA"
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
