.subckt mirror_w VDD VSS VCN VCP VBP CAL PIN OHALF OQ1 OQ2 OCMP OCALX OCALY IWOK

* MODE SWITCH DRIVE
XINV1 CAL VSS VSS VDD VDD CALB sky130_fd_sc_hd__inv_1
XINV2 CALB VSS VSS VDD VDD CALT sky130_fd_sc_hd__inv_1

* HIGH-SWING INPUT, EIGHT UNITS
* unit 4/8 carries Iw/8, 0.6 to 1.25 uA; four times the input mirrors' unit
* area, since the folded copies and the sum legs set what the calibration trims
XIC PIN VCN MC VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XD1 MC PIN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XD2 MC PIN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XD3 MC PIN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XD4 MC PIN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XD5 MC PIN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XD6 MC PIN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XD7 MC PIN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XD8 MC PIN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* HALF SCALE TO THE SQUARER/DIVIDER FOLLOWER
XH1 HC PIN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XH2 HC PIN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XH3 HC PIN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XH4 HC PIN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XHC OHALF VCN HC VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* SUM LEGS, Iw/8 EACH
XQ11 OQ1 PIN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XQ21 OQ2 PIN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* COMPARATOR REFERENCE
* eight units give Iw; the 0.5/32 leg (the unit's W/L over 32), two 0.5/16 in series since the kit
* bins stop short of 32 um, adds about Iw/256 so the search rounds instead of
* truncating; both are cut off outside calibration to spare VMID
XR1 RC PIN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XR2 RC PIN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XR3 RC PIN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XR4 RC PIN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XR5 RC PIN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XR6 RC PIN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XR7 RC PIN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XR8 RC PIN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRS1 RC PIN RS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.15 as=0.15 pd=1.58 ps=1.58
XRS2 RS PIN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.15 as=0.15 pd=1.58 ps=1.58
XRC RD VCN RC VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRW RD CALT OCMP VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* FOLDED Iw COPIES FOR THE X AND Y INPUTS
* Iw/2 sunk from a high-swing PMOS diode, copied twice over by cascoded PMOS
* sources, so diode and copies sit at the same drain voltage; 256 um2 PMOS
* units, since these copies set the gain that the calibration trims in
XFXU1 FXC PIN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XFXU2 FXC PIN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XFXU3 FXC PIN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XFXU4 FXC PIN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XFXN FX VCN FXC VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XFXI FX VCP FXD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XFXD FXD FX VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
XFX1 FXP FX VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
XFX2 FXP FX VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
XFXC OCALX VCP FXP VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XFYU1 FYC PIN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XFYU2 FYC PIN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XFYU3 FYC PIN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XFYU4 FYC PIN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XFYN FY VCN FYC VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XFYI FY VCP FYD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XFYD FYD FY VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
XFY1 FYP FY VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
XFY2 FYP FY VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
XFYC OCALY VCP FYP VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* IW PRESENCE
* Iw/2 against IBIAS/4 from the bias PMOS reference: the node falls once Iw
* exceeds half of IBIAS
XK1 KN PIN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XK2 KN PIN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XK3 KN PIN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XK4 KN PIN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XKP KN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.15 as=0.15 pd=1.58 ps=1.58
XKI KN VSS VSS VDD VDD IWOK sky130_fd_sc_hd__inv_1
.ends
