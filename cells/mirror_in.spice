.subckt mirror_in VDD VSS VCL CAL PIN ICAL MAIN

* MODE SWITCH DRIVE
XINV1 CAL VSS VSS VDD VDD CALB sky130_fd_sc_hd__inv_1
XINV2 CALB VSS VSS VDD VDD CALT sky130_fd_sc_hd__inv_1

* STEERING
* pin to the main diode in normal mode, to the dummy in calibration, and the
* Iw copy the other way round, so both diodes always conduct and the pin stays put.
* The on switch's gate sits at VDD and couples the supply into the pin, so it is
* no wider than the 0.3 V of overdrive at ss, 0 C needs
XSP1 PIN CALB MAIN VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSP2 PIN CALT DUMMY VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSC1 ICAL CALT MAIN VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSC2 ICAL CALB DUMMY VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* DUMMY DIODE
* matched to the Y diode; the X diode's units are 12/6, so the X pin moves by a
* few millivolts when calibration starts
XIE DUMMY VCL EC VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XE1 EC DUMMY VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XE2 EC DUMMY VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XE3 EC DUMMY VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XE4 EC DUMMY VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends
