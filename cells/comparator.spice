.subckt comparator VDD VSS VMID C HOLD STROBE CMP

* LOGIC INPUTS
xholdinv1 HOLD VSS VSS VDD VDD mid_b sky130_fd_sc_hd__inv_1
xholdinv2 mid_b VSS VSS VDD VDD mid_t sky130_fd_sc_hd__inv_1
xholdinv3 mid_t VSS VSS VDD VDD equal_b sky130_fd_sc_hd__inv_1
xholdinv4 equal_b VSS VSS VDD VDD equal_t sky130_fd_sc_hd__inv_1
xstrobeinv1 STROBE VSS VSS VDD VDD strobe_b sky130_fd_sc_hd__inv_1
xstrobeinv2 strobe_b VSS VSS VDD VDD clock sky130_fd_sc_hd__inv_1

* HOLD SWITCHES
* At release the two VMID switches open two gate delays before the equaliser, so each
* node takes the charge of its own VMID switch and the equaliser's charge splits evenly.
xmidcn C mid_t VMID VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; about 14 kohm at mid-rail with the pfet, tt
xmidcp C mid_b VMID VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; conducts where the nfet is weak
xmiddn dummy mid_t VMID VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; copy of xmidcn
xmiddp dummy mid_b VMID VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; copy of xmidcp
xequaln C equal_t dummy VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; shares out the VMID switches' mismatch
xequalp C equal_b dummy VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as xequaln

* INTEGRATING CAPACITORS
xcapc C VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3 ; 20 fF, with the latch, the kickback compensation and the two source outputs about 100 fF
xcapd dummy VSS sky130_fd_pr__cap_mim_m3_1 w=5.35 l=5.35 ; 61 fF, the C capacitor plus 41 fF for the source outputs it does not see

* KICKBACK COMPENSATION
* The channel charge of these gates leaves as the strobe rises and offsets the charge the input
* pair pulls from C and the dummy. The kickback is common to both nodes, but C and the dummy
* differ in make-up, so without this it turns into 5 mV of offset at the capacitor corners.
xkickc clock C clock VSS sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.73 as=0.73 pd=5.58 ps=5.58 ; sized for the least offset over the three corners
xkickd clock dummy clock VSS sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.73 as=0.73 pd=5.58 ps=5.58 ; copy of xkickc

* STRONGARM LATCH
xtail tail clock VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; fast turn-on, no current when STROBE is low
xinc p C tail VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 4 um2 each, 2.6 mV sigma of threshold for the pair
xind q dummy tail VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; matches xinc
xcrossnc out_n out_p p VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; longer than minimum, 0.15 of its offset reaches the input
xcrossnd out_p out_n q VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matches xcrossnc
xcrosspc out_n out_p VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; same area as the nfet pair, its offset barely reaches the input
xcrosspd out_p out_n VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matches xcrosspc
xresetc out_n clock VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum, the reset has the whole hold time
xresetd out_p clock VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
xresetpc p clock VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
xresetpd q clock VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum

* SR LATCH AND OUTPUT
* Equal inverters buffer the latch nodes. A gate of the SR latch loads them with a capacitance
* that follows the last decision, and placed on them directly it pulled the threshold 5 mV
* toward that decision.
xbufc out_n VSS VSS VDD VDD set sky130_fd_sc_hd__inv_1
xbufd out_p VSS VSS VDD VDD reset sky130_fd_sc_hd__inv_1
xdecisionnor reset decision_b VSS VSS VDD VDD decision sky130_fd_sc_hd__nor2_1
xdecisionbnor set decision VSS VSS VDD VDD decision_b sky130_fd_sc_hd__nor2_1
xoutinv decision_b VSS VSS VDD VDD CMP sky130_fd_sc_hd__inv_1

.ends comparator
