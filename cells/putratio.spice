.subckt putratio VDD VSS IX IY IW IOUT IBIAS CAL HOLD STROBE T0 T1 T2 T3 T4 CMP IWOK

* BIAS
XBIAS VDD VSS IBIAS VB VBS VCN VCP VBP VMID bias

* INPUT MIRRORS
XINX VDD VSS VCN CAL IX CALX GDX GSUM GD3 mirror_in
XINY VDD VSS VCN CAL IY CALY GDY GSUM GD3 mirror_in
XINW VDD VSS VCN VCP VBP CAL IW SDX SSUM SD3 C CALX CALY IWOK mirror_w

* GEOMETRIC MEAN, TRIM, SQUARER/DIVIDER
XGM VDD VSS VB VCN IBIAS GDX GDX GDY GDY GSUM GD3 IZ gm_loop
XDAC VDD VSS IZ AZ T0 T1 T2 T3 T4 trim_dac
XSD VDD VSS VBS VCN IBIAS SDX SDX SD3 SD3 SSUM AZ OUTH sd_loop

* OUTPUT AND COMPARATOR
XOUT VDD VSS VCP CAL OUTH IOUT C mirror_out
XCMP VDD VSS VMID C HOLD STROBE CMP comparator

* WIRE LOADS
* estimated at 0.1 fF/um of minimum metal 1 for the routing between blocks
CWVB VB VSS 20f
CWVBS VBS VSS 20f
CWVCN VCN VSS 60f
CWVBN IBIAS VSS 40f
CWVCP VCP VSS 30f
CWGS GSUM VSS 20f
CWG3 GD3 VSS 20f
CWSS SSUM VSS 20f
CWS3 SD3 VSS 20f
CWIZ IZ VSS 15f
CWAZ AZ VSS 15f
CWOH OUTH VSS 15f
CWC C VSS 20f
.ends
