.subckt gm_loop VDD VSS VB VCN VBN DX FX DY FY G D3 IZ

* TRANSLINEAR LOOP
* pfet_01v8_lvt 10/8 in own wells, source tied to bulk: VSG near 1.12 V at 10 uA
* in ss at 0 C leaves room for a feeder and a sink, 80 um2 keeps the offset low,
* and W/L = 1.25 gave the lowest grid error over the three corners
XMX DX VB P P sky130_fd_pr__pfet_01v8_lvt w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM4 G G P P sky130_fd_pr__pfet_01v8_lvt w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMY DY G Q Q sky130_fd_pr__pfet_01v8_lvt w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM3 D3 VB Q Q sky130_fd_pr__pfet_01v8_lvt w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58

* FLIPPED-VOLTAGE-FOLLOWER FEEDERS
* the feeder gates are ports (FX, FY) tied to DX, DY at the top level, so the
* stability testbench can open each loop at its high-impedance node
* wide, so VSG stays near 1.1 V from 2 to 20 uA and DX, DY sit
* between the sinks' cascodes and the loop devices' triode edge
XFP P FX VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XFQ Q FY VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* FOLLOWER COMPENSATION
* 5 and 10 pF of MIM on the high-impedance drains, referred to VDD like the feeder
* sources, sets the dominant pole well below the pole at P and Q
XCX DX VDD sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCY DY VDD sky130_fd_pr__cap_mim_m3_1 w=70 l=70

* STANDING CURRENT
* 1.4 uA more in every loop device, from long sinks for matching: it lifts the
* 1 uA device out of moderate inversion and turns the loop's departure at
* unequal inputs from about -20 % to near zero, while equal inputs stay exact
XSX DX VBN VSS VSS sky130_fd_pr__nfet_01v8 w=3.75 l=16 ad=1.09 as=1.09 pd=8.08 ps=8.08
XSY DY VBN VSS VSS sky130_fd_pr__nfet_01v8 w=3.75 l=16 ad=1.09 as=1.09 pd=8.08 ps=8.08
XSG G VBN VSS VSS sky130_fd_pr__nfet_01v8 w=3.75 l=16 ad=1.09 as=1.09 pd=8.08 ps=8.08
XS3 D3 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=3.75 l=16 ad=1.09 as=1.09 pd=8.08 ps=8.08

* IZ GENERATOR
* diode at the M3 drain takes I3 - (Ix + Iy)/4 - I0 = Iz/2; one copy closes the
* loop at G, two cascoded copies give Iz to the trim DAC
XMZI D3 VCN ZD VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMZ ZD D3 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMZG G D3 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMZO1 ZC D3 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMZO2 ZC D3 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMZC IZ VCN ZC VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends
