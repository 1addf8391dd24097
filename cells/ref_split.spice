.subckt ref_split VDD VSS IW IBIAS IW0 IW1 IW2 IW3 IB0 IB1 IB2 IB3

* CASCODE BIAS
* VCN starts from IBIAS through an uncascoded sink, because every other NMOS
* path hangs on VCN and none of them could start it. The PMOS cascodes have
* their gates at VSS: at ss_cold the gate voltage that shares the room above the
* channel's IW pin between copy and cascode lies near VSS, and a weak diode
* there would only run its sink into triode.
XSN SP IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ IBIAS unit, takes about IBIAS/4
XSP SP SP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ low VSG keeps XSN saturated
XVP VCN SP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ copies XSP one to one
XVN VCN VCN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak diode, one cascode VGS plus 0.19 V

* IW INPUT DIODE
XWIC IW VCN WD VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ wide and short, WD sits 0.19 V up
XWD1 WD IW VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ channel's W unit, 0.2 % per side of the common gain
XWD2 WD IW VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ channel's W unit, 0.2 % per side of the common gain
XWD3 WD IW VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ channel's W unit, 0.2 % per side of the common gain
XWD4 WD IW VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ channel's W unit, 0.2 % per side of the common gain
XWD5 WD IW VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ channel's W unit, 0.2 % per side of the common gain
XWD6 WD IW VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ channel's W unit, 0.2 % per side of the common gain
XWD7 WD IW VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ channel's W unit, 0.2 % per side of the common gain
XWD8 WD IW VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ channel's W unit, 0.2 % per side of the common gain

* IW FOLD
XWF1 WF IW VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matches XWD
XWF2 WF IW VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matches XWD
XWF3 WF IW VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matches XWD
XWF4 WF IW VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matches XWD
XWF5 WF IW VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matches XWD
XWF6 WF IW VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matches XWD
XWF7 WF IW VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matches XWD
XWF8 WF IW VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matches XWD
XWFC GW VCN WF VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ as XWIC, fits under GW at 0.36 V

* IW PMOS DIODE
XWP1 WPD GW VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=20 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ unit of the copies
XWP2 WPD GW VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=20 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ unit of the copies
XWP3 WPD GW VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=20 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ unit of the copies
XWP4 WPD GW VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=20 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ unit of the copies
XWPC GW VSS WPD VDD sky130_fd_pr__pfet_01v8 w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ as the copies' cascodes, so WPD sits at their drain voltage

* IW COPY 0
XW01 WS0 GW VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=20 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ W/L 6.4 for VSG under 1.31 V, 2560 um2 a copy for 0.09 %
XW02 WS0 GW VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=20 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ W/L 6.4 for VSG under 1.31 V, 2560 um2 a copy for 0.09 %
XW03 WS0 GW VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=20 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ W/L 6.4 for VSG under 1.31 V, 2560 um2 a copy for 0.09 %
XW04 WS0 GW VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=20 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ W/L 6.4 for VSG under 1.31 V, 2560 um2 a copy for 0.09 %
XW0C IW0 VSS WS0 VDD sky130_fd_pr__pfet_01v8 w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ W/L 64, low VSG leaves the copy its room

* IW COPY 1
XW11 WS1 GW VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=20 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ W/L 6.4 for VSG under 1.31 V, 2560 um2 a copy for 0.09 %
XW12 WS1 GW VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=20 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ W/L 6.4 for VSG under 1.31 V, 2560 um2 a copy for 0.09 %
XW13 WS1 GW VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=20 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ W/L 6.4 for VSG under 1.31 V, 2560 um2 a copy for 0.09 %
XW14 WS1 GW VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=20 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ W/L 6.4 for VSG under 1.31 V, 2560 um2 a copy for 0.09 %
XW1C IW1 VSS WS1 VDD sky130_fd_pr__pfet_01v8 w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ W/L 64, low VSG leaves the copy its room

* IW COPY 2
XW21 WS2 GW VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=20 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ W/L 6.4 for VSG under 1.31 V, 2560 um2 a copy for 0.09 %
XW22 WS2 GW VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=20 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ W/L 6.4 for VSG under 1.31 V, 2560 um2 a copy for 0.09 %
XW23 WS2 GW VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=20 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ W/L 6.4 for VSG under 1.31 V, 2560 um2 a copy for 0.09 %
XW24 WS2 GW VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=20 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ W/L 6.4 for VSG under 1.31 V, 2560 um2 a copy for 0.09 %
XW2C IW2 VSS WS2 VDD sky130_fd_pr__pfet_01v8 w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ W/L 64, low VSG leaves the copy its room

* IW COPY 3
XW31 WS3 GW VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=20 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ W/L 6.4 for VSG under 1.31 V, 2560 um2 a copy for 0.09 %
XW32 WS3 GW VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=20 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ W/L 6.4 for VSG under 1.31 V, 2560 um2 a copy for 0.09 %
XW33 WS3 GW VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=20 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ W/L 6.4 for VSG under 1.31 V, 2560 um2 a copy for 0.09 %
XW34 WS3 GW VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=20 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ W/L 6.4 for VSG under 1.31 V, 2560 um2 a copy for 0.09 %
XW3C IW3 VSS WS3 VDD sky130_fd_pr__pfet_01v8 w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ W/L 64, low VSG leaves the copy its room

* IBIAS INPUT DIODE
XBIC IBIAS VCN BD VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ as XWIC
XBD1 BD IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1.25 uA units, 0.6 % per side
XBD2 BD IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1.25 uA units, 0.6 % per side
XBD3 BD IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1.25 uA units, 0.6 % per side
XBD4 BD IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1.25 uA units, 0.6 % per side

* IBIAS FOLD
XBF1 BF IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches XBD
XBF2 BF IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches XBD
XBF3 BF IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches XBD
XBF4 BF IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches XBD
XBFC GB VCN BF VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ as XWFC

* IBIAS PMOS DIODE
XBP BPD GB VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=4 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ unit of the copies
XBPC GB VSS BPD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ as the copies' cascodes

* IBIAS COPIES
XB0 BS0 GB VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=4 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ W/L 6 as the Iw fold, 96 um2 for 0.6 %, which calibration absorbs
XB0C IB0 VSS BS0 VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ W/L 32 at 5 uA, as the Iw cascodes at 10 uA
XB1 BS1 GB VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=4 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ W/L 6 as the Iw fold, 96 um2 for 0.6 %, which calibration absorbs
XB1C IB1 VSS BS1 VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ W/L 32 at 5 uA, as the Iw cascodes at 10 uA
XB2 BS2 GB VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=4 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ W/L 6 as the Iw fold, 96 um2 for 0.6 %, which calibration absorbs
XB2C IB2 VSS BS2 VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ W/L 32 at 5 uA, as the Iw cascodes at 10 uA
XB3 BS3 GB VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=4 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ W/L 6 as the Iw fold, 96 um2 for 0.6 %, which calibration absorbs
XB3C IB3 VSS BS3 VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ W/L 32 at 5 uA, as the Iw cascodes at 10 uA
.ends
