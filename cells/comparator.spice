.subckt comparator VDD VSS VMID C HOLD STROBE CMP

* LOGIC INPUTS
xholdinv1 HOLD VSS VSS VDD VDD hold_b sky130_fd_sc_hd__inv_1
xholdinv2 hold_b VSS VSS VDD VDD hold_t sky130_fd_sc_hd__inv_1
xstrobeinv1 STROBE VSS VSS VDD VDD strobe_b sky130_fd_sc_hd__inv_1
xstrobeinv2 strobe_b VSS VSS VDD VDD clock sky130_fd_sc_hd__inv_1

* HOLD SWITCHES
xholdcn C hold_t VMID VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; few kohm at mid-rail, ss, 1.71 V
xholdcp C hold_b VMID VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; pairs with the nfet, halves the charge injected
xholddn dummy hold_t VMID VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; copy of the C switch
xholddp dummy hold_b VMID VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; copy of the C switch

* INTEGRATING CAPACITORS
xcapc C VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4 ; 32 fF, with the latch input and the two current source outputs about 100 fF
xcapd dummy VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6 ; 72 fF, the C capacitor plus 40 fF for the source outputs it does not see

* STRONGARM LATCH
xtail tail clock VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; fast turn-on, no current when STROBE is low
xinc p C tail VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 4 um2 each, 2.4 mV sigma for the pair
xind q dummy tail VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; matches xinc
xcrossnc out_n out_p p VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; longer than minimum, its offset is only partly divided by the input gain
xcrossnd out_p out_n q VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matches xcrossnc
xcrosspc out_n out_p VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; same area as the nfet pair
xcrosspd out_p out_n VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matches xcrosspc
xresetc out_n clock VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum, the reset has a whole cycle
xresetd out_p clock VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
xresetpc p clock VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
xresetpd q clock VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum

* SR LATCH AND OUTPUT
* Equal inverters buffer the latch outputs. The NOR gates load them with a capacitance that
* depends on the last decision, which on the latch nodes themselves gave 7 mV of hysteresis.
xbufc out_n VSS VSS VDD VDD set sky130_fd_sc_hd__inv_1
xbufd out_p VSS VSS VDD VDD reset sky130_fd_sc_hd__inv_1
xsetnor reset cmp_b VSS VSS VDD VDD cmp_t sky130_fd_sc_hd__nor2_1
xresetnor set cmp_t VSS VSS VDD VDD cmp_b sky130_fd_sc_hd__nor2_1
xoutinv cmp_b VSS VSS VDD VDD CMP sky130_fd_sc_hd__inv_1

.ends comparator
