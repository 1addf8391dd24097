.subckt putratio VDD VSS IX IY IW IOUT IBIAS CAL HOLD STROBE T0 T1 T2 T3 T4 CMP IWOK
XIP VDD VSS IX IY IW IOUT IBIAS CAL HOLD STROBE T0 T1 T2 T3 T4 CMP IWOK GDX GDX GDY GDY SDX SDX SD3 SD3 GD3 GD3 GG GG putratio_open
.ends

* LOOPS BROUGHT OUT
* each follower's drain and feeder gate, and both ends of the two cuts in the
* Iz return, are separate ports here, so the stability testbench can open a
* loop on this same netlist
.subckt putratio_open VDD VSS IX IY IW IOUT IBIAS CAL HOLD STROBE T0 T1 T2 T3 T4 CMP IWOK GDX FGX GDY FGY SDX FSX SD3 FSQ GD3 FZG GG FMY

* BIAS
XBIAS VDD VSS IBIAS VB VBS VCL VCP VBP VMID bias

* INPUT STEERING AND CALIBRATION COPIES
XINX VDD VSS VCL CAL IX CALX XIN mirror_in
XINY VDD VSS VCL CAL IY CALY YIN mirror_in
XINW VDD VSS VCP VBP CAL IW RD FX FY C CALX CALY IWOK mirror_w

* DRAWN CORE
XCORE VDD VSS VB VBS VCL IBIAS XIN YIN IW IZ AZ OUTH RD FX FY GDX FGX GDY FGY SDX FSX SD3 FSQ GD3 FZG GG FMY core

* TRIM
XDAC VDD VSS IZ AZ T0 T1 T2 T3 T4 trim_dac

* OUTPUT AND COMPARATOR
XOUT VDD VSS VCP CAL OUTH IOUT C mirror_out
XCMP VDD VSS VMID C HOLD STROBE CMP comparator

* WIRE LOADS
* estimated at 0.1 fF/um of minimum metal 1 for the routing between blocks
CWVB VB VSS 20f
CWVBS VBS VSS 20f
CWVCL VCL VSS 60f
CWVBN IBIAS VSS 40f
CWVCP VCP VSS 30f
CWXIN XIN VSS 10f
CWYIN YIN VSS 10f
CWIZ IZ VSS 15f
CWAZ AZ VSS 15f
CWOH OUTH VSS 15f
CWC C VSS 20f
.ends
