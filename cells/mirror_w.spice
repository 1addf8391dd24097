.subckt mirror_w VDD VSS VCP VBP CAL PIN RD FX FY OCMP OCALX OCALY IWOK

* MODE SWITCH DRIVE
XINV1 CAL VSS VSS VDD VDD CALB sky130_fd_sc_hd__inv_1
XINV2 CALB VSS VSS VDD VDD CALT sky130_fd_sc_hd__inv_1

* COMPARATOR REFERENCE STEERING
* into node C during calibration and into VDD otherwise, never into VMID. The
* leg conducts in both modes: cut off, its eight large units fell into triode,
* and the gate charge that they took back when CAL rose kicked WIN by 13 mV,
* which the W copies carried into the first decision
XRW RD CALT OCMP VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRV RD CALB VDD VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* FOLDED IW COPIES FOR THE X AND Y INPUTS
* the core's Iw/2 replica legs sink from high-swing PMOS diodes, copied twice
* over by cascoded PMOS sources, so diode and copies sit at the same drain
* voltage; 256 um2 units, since these copies set the gain that the calibration
* trims. FX must slew by a VSG when IW arrives after PG, on Iw/2 alone, so the
* units are no larger: at 32/16 the late-IW calibration at ff_hot ended two
* codes high
XFXI FX VCP FXD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XFXD FXD FX VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
XFX1 FXP FX VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
XFX2 FXP FX VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
XFXC OCALX VCP FXP VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XFYI FY VCP FYD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XFYD FYD FY VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
XFY1 FYP FY VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
XFY2 FYP FY VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
XFYC OCALY VCP FYP VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* IW PRESENCE
* four 8/4 units against IBIAS/4 from the bias PMOS reference. On the W diode's
* 16/8 units they carry about 0.4 Iw, so the node falls near Iw = 3 uA; the
* later threshold leaves WIN and FX closer to their final values when the
* search starts after a late IW
XK1 KN PIN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XK2 KN PIN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XK3 KN PIN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XK4 KN PIN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XKP KN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.15 as=0.15 pd=1.58 ps=1.58
XKI KN VSS VSS VDD VDD IWOK sky130_fd_sc_hd__inv_1
.ends
