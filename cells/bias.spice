.subckt bias VDD VSS IBIAS VB VBS VCL VCP VBP VMID

* REFERENCE DIODE
* four 4/4 units at 1.25 uA, the unit of every IBIAS copy; the cascode on VCL
* holds the units at the drain voltage of the cascoded copies
XMRC IBIAS VCL MRC VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMR1 MRC IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMR2 MRC IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMR3 MRC IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMR4 MRC IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* PMOS REFERENCE, VDD-REFERRED
* its sinks stay uncascoded, because VCL itself starts from this current
XNP1 VBP IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNP2 VBP IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNP3 VBP IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNP4 VBP IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP1 VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* LOOP GATE BIAS
* lvt replica at 3.25/8 and 5 uA, so VB sits one loop-device VSG at about 31 uA
* below VDD and the feeders stay in saturation at full scale; the sink is
* cascoded, so VB follows VDD and not the sink's drain conductance
XNBC VB VCL NBC VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNB1 NBC IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNB2 NBC IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNB3 NBC IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNB4 NBC IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLB VB VB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.25 l=8 ad=0.9425 as=0.9425 pd=7.08 ps=7.08

* SQUARER/DIVIDER GATE BIAS
* 7.5/8 at 5 uA, a loop device at about 13 uA
XNSC VBS VCL NSC VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNS1 NSC IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNS2 NSC IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNS3 NSC IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNS4 NSC IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLS VBS VBS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=7.5 l=8 ad=2.175 as=2.175 pd=15.58 ps=15.58

* LOW CASCODE BIAS
* a weak diode of the cascodes' kind at 5 uA from the PMOS reference; every
* cascode of the core and the mirrors sits on it, which puts each leg's drain
* 40 to 80 mV above its VDSAT over the corners
XPC VCL VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNC VCL VCL VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=1 ad=0.174 as=0.174 pd=1.78 ps=1.78

* PMOS CASCODE BIAS
XN31 VCP IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN32 VCP IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN33 VCP IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN34 VCP IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPCP VCP VCP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* MID-RAIL
* 2 x 60 kOhm of high-resistance poly (about 1 kOhm per um at 0.35 um wide),
* 15 uA, low enough that the comparator's hold current moves VMID little;
* decoupled by 4 pF of MIM
XRM1 VDD VMID VSS sky130_fd_pr__res_high_po_0p35 l=60
XRM2 VMID VSS VSS sky130_fd_pr__res_high_po_0p35 l=60
XCM VMID VSS sky130_fd_pr__cap_mim_m3_1 w=40 l=50
.ends
