.subckt mirror_out VDD VSS VCP CAL INH IOUT C

* MODE SWITCH DRIVE
XINV1 CAL VSS VSS VDD VDD CALB sky130_fd_sc_hd__inv_1
XINV2 CALB VSS VSS VDD VDD CALT sky130_fd_sc_hd__inv_1

* HIGH-SWING INPUT
* W/L of 16 keeps VSG near 1.15 V at 10 uA, so INH stays above the
* squarer/divider's cascoded sink at the low supply; 64 um2 for matching
XIC INH VCP PC VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XP1 PC INH VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58

* 1:2 OUTPUT, CASCODED
XO1 PO INH VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
XO2 PO INH VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
XOC PX VCP PO VDD sky130_fd_pr__pfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58

* STEERING
* IOUT in normal mode, the comparator node during calibration
XSO IOUT CALT PX VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSC C CALB PX VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends
