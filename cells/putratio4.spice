.subckt putratio4 VDD VSS IW IBIAS IX0 IY0 IOUT0 IX1 IY1 IOUT1 IX2 IY2 IOUT2 IX3 IY3 IOUT3
+ HOLD STROBE CAL0 CAL1 CAL2 CAL3
+ T0_0 T1_0 T2_0 T3_0 T4_0 T0_1 T1_1 T2_1 T3_1 T4_1 T0_2 T1_2 T2_2 T3_2 T4_2 T0_3 T1_3 T2_3 T3_3 T4_3
+ CMP0 CMP1 CMP2 CMP3 IWOK

* SHARED REFERENCE
XSPLIT VDD VSS IW IBIAS IW0 IW1 IW2 IW3 IB0 IB1 IB2 IB3 ref_split

* CHANNELS
* every channel sees its Iw copy rise at the same time, so channel 0's
* IWOK stands for all four and the others are left inside
XCH0 VDD VSS IX0 IY0 IW0 IOUT0 IB0 CAL0 HOLD STROBE T0_0 T1_0 T2_0 T3_0 T4_0 CMP0 IWOK putratio
XCH1 VDD VSS IX1 IY1 IW1 IOUT1 IB1 CAL1 HOLD STROBE T0_1 T1_1 T2_1 T3_1 T4_1 CMP1 IWOK1 putratio
XCH2 VDD VSS IX2 IY2 IW2 IOUT2 IB2 CAL2 HOLD STROBE T0_2 T1_2 T2_2 T3_2 T4_2 CMP2 IWOK2 putratio
XCH3 VDD VSS IX3 IY3 IW3 IOUT3 IB3 CAL3 HOLD STROBE T0_3 T1_3 T2_3 T3_3 T4_3 CMP3 IWOK3 putratio

* WIRE LOADS
* reference copies run about 300 um to the far channel, 0.1 fF/um of metal 2
CWIW0 IW0 VSS 10f
CWIW1 IW1 VSS 20f
CWIW2 IW2 VSS 30f
CWIW3 IW3 VSS 40f
CWIB0 IB0 VSS 10f
CWIB1 IB1 VSS 20f
CWIB2 IB2 VSS 30f
CWIB3 IB3 VSS 40f
CWHOLD HOLD VSS 40f
CWSTROBE STROBE VSS 40f
.ends
