.subckt core VDD VSS VB VBS VCL VBN XIN YIN WIN IZ AZ OUTH RD FX FY GDX FGX GDY FGY SDX FSX SD3 FSQ GD3 FZG GG FMY

* GEOMETRIC-MEAN LOOP
* pfet_01v8_lvt 20/8 in own wells, source tied to bulk: twice the W of the first
* cut lowers VSG at the top current by about 0.1 V, which lifts VB, GG and SG
* enough for the cascodes below the floating gates; L stays 8 for matching.
* The My gate is a port (FMY) tied to GG one level up, so the stability
* testbench can open the Iz return there
XGMX GDX VB GP GP sky130_fd_pr__pfet_01v8_lvt w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
XGM4 GG GG GP GP sky130_fd_pr__pfet_01v8_lvt w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
XGMY GDY FMY GQ GQ sky130_fd_pr__pfet_01v8_lvt w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
XGM3 GD3 VB GQ GQ sky130_fd_pr__pfet_01v8_lvt w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58

* GEOMETRIC-MEAN FEEDERS
* gates are ports (FGX, FGY) tied to GDX, GDY one level up, so the stability
* testbench can open each follower at its high-impedance node. VB puts the
* feeders in saturation at full scale: a feeder in triode passes the supply to
* P and Q through its channel resistance, which set a 1 MHz peak
XGFP GP FGX VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
XGFQ GQ FGY VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58

* GEOMETRIC-MEAN COMPENSATION
* referred to VDD like the feeder sources; a triode pfet of about 3 kOhm, gate
* at VSS, in series with each capacitor puts a zero near the crossover
XGCX GDX GDXC sky130_fd_pr__cap_mim_m3_1 w=65 l=65
XGRX GDXC VSS VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XGCY GDY GDYC sky130_fd_pr__cap_mim_m3_1 w=85 l=85
XGRY GDYC VSS VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* LOOP GATE BIAS DECOUPLING
* VB drives the gates of Mx and M3, about 0.9 pF each to GP and GQ, from the
* bias diode's 20 kOhm; 4 pF holds it still at a few MHz, so the Iz return
* cannot reach the X half of the loop through it. Referred to VDD like VB
XGCB VB VDD sky130_fd_pr__cap_mim_m3_1 w=45 l=45

* GEOMETRIC-MEAN CASCODES
* one cascode per sum node on VCL: the legs of a node join below it, so GG, GD3
* and the follower drains carry one small drain each, and every leg sits at the
* drain voltage of the diode that it copies
XXOC GDX VCL XOC VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XYOC GDY VCL YOC VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XGKG GG VCL GGK VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XGZI GD3 VCL GZD VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* GEOMETRIC-MEAN STANDING CURRENT
* about 1.4 uA more in every loop device lifts the 1 uA device out of weak
* inversion. L = 16 for matching, since these legs count as much at the
* calibration point as at the test point; at that L the kit's threshold is
* lower than at the 4/4 reference units, so W is 13.9 and not 18 for 1.4 uA
XGSX XOC VBN VSS VSS sky130_fd_pr__nfet_01v8 w=13.9 l=16 ad=4.031 as=4.031 pd=28.38 ps=28.38
XGSY YOC VBN VSS VSS sky130_fd_pr__nfet_01v8 w=13.9 l=16 ad=4.031 as=4.031 pd=28.38 ps=28.38
XGSG GGK VBN VSS VSS sky130_fd_pr__nfet_01v8 w=13.9 l=16 ad=4.031 as=4.031 pd=28.38 ps=28.38
XGS3 GZD VBN VSS VSS sky130_fd_pr__nfet_01v8 w=13.9 l=16 ad=4.031 as=4.031 pd=28.38 ps=28.38

* IZ GENERATOR
* the diode below XGZI takes I3 - (Ix + Iy)/4 - I0 = Iz/2; one copy closes the
* loop at GG, two give Iz to the trim DAC. 8/2 holds VDSAT near 0.1 V at 5 uA
* with the gate area of the first cut, since GD3 is a node of the loop. The
* copy into GG has its gate on a port (FZG) tied to GD3 one level up, the
* second place where the stability testbench opens the Iz return
XGZD GZD GD3 VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XGZG GGK FZG VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XGZO1 GZC GD3 VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XGZO2 GZC GD3 VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XGZC IZ VCL GZC VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* X INPUT MIRROR
* unit 12/6 carries a quarter of the input, 0.25 to 2.5 uA, at VDSAT below
* 0.12 V. The X legs differ most between the calibration point and (10, 2, 5),
* so they have 2.25 times the area of the Y units. At 16/8 XIN alone took
* about 1.5 us to settle at 1 uA after a falling step; Y stays 8/4, because with
* 12/6 units YIN at 2 uA settled too slowly for the grid reading at ff_hot
XXIC XIN VCL XMC VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XXD1 XMC XIN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
XXD2 XMC XIN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
XXD3 XMC XIN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
XXD4 XMC XIN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
XXO1 XOC XIN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
XXO2 XOC XIN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
XXO3 XOC XIN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
XXO4 XOC XIN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
* quarter units into the sums
XXQG GGK XIN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
XXQ3 GZD XIN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58

* Y INPUT MIRROR
XYIC YIN VCL YMC VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XYD1 YMC YIN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XYD2 YMC YIN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XYD3 YMC YIN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XYD4 YMC YIN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XYO1 YOC YIN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XYO2 YOC YIN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XYO3 YOC YIN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XYO4 YOC YIN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XYQG GGK YIN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XYQ3 GZD YIN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* SQUARER/DIVIDER LOOP
* same lvt 20/8 devices as the geometric-mean loop, run at half scale so the
* output device sees at most 10 uA
XSMX SDX VBS SP SP sky130_fd_pr__pfet_01v8_lvt w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
XSM4 SG SG SP SP sky130_fd_pr__pfet_01v8_lvt w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
XSMY SOD SG SQ SQ sky130_fd_pr__pfet_01v8_lvt w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
XSM3 SD3 VBS SQ SQ sky130_fd_pr__pfet_01v8_lvt w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58

* SQUARER/DIVIDER FEEDERS
* Q follows the M3 drain, since the My current is the unknown, and its feeder is
* wide so that the M3 follower can return from an overload quickly. The X feeder
* only carries Iw/2 and the M4 sum; narrow, its gain stays below one above the
* compensation zero
XSFP SP FSX VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XSFQ SQ FSQ VDD VDD sky130_fd_pr__pfet_01v8 w=64 l=1 ad=18.56 as=18.56 pd=128.6 ps=128.6

* SQUARER/DIVIDER COMPENSATION
* a pfet in triode, gate at VSS and source at VDD, puts about 14 kOhm in series
* with the X capacitor for a zero near the crossover
XSCX SDX SDXC sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XSRX SDXC VSS VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1.2 ad=0.435 as=0.435 pd=3.58 ps=3.58
XSC3 SD3 VDD sky130_fd_pr__cap_mim_m3_1 w=60 l=60

* SQUARER/DIVIDER CASCODES
XSKG SG VCL SGK VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSK3 SD3 VCL S3K VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* SQUARER/DIVIDER STANDING CURRENT
* the sink below the output diode takes it back out of My, so the diode carries
* Iout/2 alone; 9.2/16 gives the 0.9 uA of the former 3.2/4 at tt
XSSX WHC VBN VSS VSS sky130_fd_pr__nfet_01v8 w=9.2 l=16 ad=2.668 as=2.668 pd=18.98 ps=18.98
XSSG SGK VBN VSS VSS sky130_fd_pr__nfet_01v8 w=9.2 l=16 ad=2.668 as=2.668 pd=18.98 ps=18.98
XSS3 S3K VBN VSS VSS sky130_fd_pr__nfet_01v8 w=9.2 l=16 ad=2.668 as=2.668 pd=18.98 ps=18.98
XSSO SOC VBN VSS VSS sky130_fd_pr__nfet_01v8 w=9.2 l=16 ad=2.668 as=2.668 pd=18.98 ps=18.98

* SCALED IZ INPUT
* four units take alpha*Iz from the trim DAC, one unit to each sum node
XSAI AZ VCL SAC VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSA1 SAC AZ VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSA2 SAC AZ VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSA3 SAC AZ VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSA4 SAC AZ VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSAG SGK AZ VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSA3D S3K AZ VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* OUTPUT GENERATOR
* the My drain feeds a diode of four units, so the generator inverts: more My
* current raises both sums, which pulls SG down and limits it. The cascode is
* eight times wider than the others, so that at several times full scale SOC
* stays above the sum nodes and the legs never copy more than their diode; with
* the diode crushed the positive loop had a second state near 35 uA
XSOI SOD VCL SOC VSS sky130_fd_pr__nfet_01v8 w=64 l=0.5 ad=18.56 as=18.56 pd=128.6 ps=128.6
XSO1 SOC SOD VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSO2 SOC SOD VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSO3 SOC SOD VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSO4 SOC SOD VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSOG SGK SOD VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSO3D S3K SOD VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* HALF-SCALE OUTPUT, CASCODED
XSH1 SHC SOD VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSH2 SHC SOD VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSH3 SHC SOD VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSH4 SHC SOD VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSHC OUTH VCL SHC VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* W MIRROR
* unit 16/8 carries Iw/8, 0.6 to 1.25 uA. Four times the area of the input
* units, since Iw is static and WIN settles only at power-up and a late IW;
* the calibration copies, the reference and the diode that sets them match to
* about 0.2 % each
XWIC WIN VCL WMC VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XWD1 WMC WIN VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XWD2 WMC WIN VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XWD3 WMC WIN VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XWD4 WMC WIN VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XWD5 WMC WIN VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XWD6 WMC WIN VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XWD7 WMC WIN VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XWD8 WMC WIN VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58

* HALF SCALE TO THE SQUARER/DIVIDER X FOLLOWER
XWH1 WHC WIN VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XWH2 WHC WIN VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XWH3 WHC WIN VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XWH4 WHC WIN VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XWHC SDX VCL WHC VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* W SUM LEGS, IW/8 EACH
XWQG SGK WIN VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XWQ3 S3K WIN VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58

* COMPARATOR REFERENCE
* eight units give Iw; two w=1 l=3.5 in series add about Iw/190, half a trim
* step of the reading, so the search rounds
XWR1 WRC WIN VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XWR2 WRC WIN VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XWR3 WRC WIN VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XWR4 WRC WIN VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XWR5 WRC WIN VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XWR6 WRC WIN VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XWR7 WRC WIN VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XWR8 WRC WIN VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XWRS1 WRC WIN WRS VSS sky130_fd_pr__nfet_01v8 w=1 l=3.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XWRS2 WRS WIN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=3.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XWRC RD VCL WRC VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* REPLICA LEGS FOR THE X AND Y CALIBRATION COPIES
* Iw/2 each, folded to PMOS sources one level up
XWFX1 WFXC WIN VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XWFX2 WFXC WIN VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XWFX3 WFXC WIN VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XWFX4 WFXC WIN VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XWFXC FX VCL WFXC VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XWFY1 WFYC WIN VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XWFY2 WFYC WIN VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XWFY3 WFYC WIN VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XWFY4 WFYC WIN VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XWFYC FY VCL WFYC VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends
