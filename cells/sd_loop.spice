.subckt sd_loop VDD VSS VB VCN VBN DX FX D3 FQ G AZ OUTH

* TRANSLINEAR LOOP
* same lvt 10/8 devices as the geometric-mean loop; run at half scale so the
* output device sees at most 10 uA
XMX DX VB P P sky130_fd_pr__pfet_01v8_lvt w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM4 G G P P sky130_fd_pr__pfet_01v8_lvt w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMY OD G Q Q sky130_fd_pr__pfet_01v8_lvt w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM3 D3 VB Q Q sky130_fd_pr__pfet_01v8_lvt w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58

* FLIPPED-VOLTAGE-FOLLOWER FEEDERS
* Q follows the M3 drain here, since the My current is the unknown; the
* feeder gates are ports (FX, FQ) tied to DX, D3 at the top level
XFP P FX VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XFQ Q FQ VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* FOLLOWER COMPENSATION
* 10 and 5 pF of MIM on the high-impedance drains, referred to VDD
XCX DX VDD sky130_fd_pr__cap_mim_m3_1 w=70 l=70
XC3 D3 VDD sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* STANDING CURRENT
* 1.0 uA more in every loop device, from long sinks for matching; the sink
* on the output diode takes it back out of My, so the diode carries Iout/2 alone
XSX DX VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2.8 l=16 ad=0.81 as=0.81 pd=6.18 ps=6.18
XSG G VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2.8 l=16 ad=0.81 as=0.81 pd=6.18 ps=6.18
XS3 D3 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2.8 l=16 ad=0.81 as=0.81 pd=6.18 ps=6.18
XSO OD VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2.8 l=16 ad=0.81 as=0.81 pd=6.18 ps=6.18

* SCALED IZ INPUT
* four units take alpha*Iz from the trim DAC, one unit to each sum node
XAI AZ VCN AC VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XA1 AC AZ VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XA2 AC AZ VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XA3 AC AZ VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XA4 AC AZ VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XAG G AZ VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XA3D D3 AZ VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* OUTPUT GENERATOR
* the My drain feeds a diode of four units, so the generator inverts: more
* My current raises both sums, which pulls the floating gate down and limits it
XOI OD VCN OC VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XO1 OC OD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XO2 OC OD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XO3 OC OD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XO4 OC OD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XOG G OD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XO3D D3 OD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* HALF-SCALE OUTPUT, CASCODED
XH1 HC OD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XH2 HC OD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XH3 HC OD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XH4 HC OD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XHC OUTH VCN HC VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends
