.subckt trim_dac VDD VSS IZ OUT T0 T1 T2 T3 T4

* DIODE
* Every device on IZ is one w=4 l=4 unit carrying Iz/32. The unit area is a
* compromise: 66 units put about 4 pF on IZ, a 0.05 us pole at 5 uA and 0.2 us at
* 1 uA, and leave sigma(dI/I) of the main leg against the diode near 0.6 %, a gain
* error that the calibration removes with the rest.
xd00 IZ IZ VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 32 units, W/L 32 in all, holds IZ 0.57 V above VSS at ss_cold and 10 uA
xd01 IZ IZ VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit, as xd00
xd02 IZ IZ VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit, as xd00
xd03 IZ IZ VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit, as xd00
xd04 IZ IZ VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit, as xd00
xd05 IZ IZ VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit, as xd00
xd06 IZ IZ VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit, as xd00
xd07 IZ IZ VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit, as xd00
xd08 IZ IZ VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit, as xd00
xd09 IZ IZ VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit, as xd00
xd10 IZ IZ VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit, as xd00
xd11 IZ IZ VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit, as xd00
xd12 IZ IZ VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit, as xd00
xd13 IZ IZ VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit, as xd00
xd14 IZ IZ VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit, as xd00
xd15 IZ IZ VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit, as xd00
xd16 IZ IZ VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit, as xd00
xd17 IZ IZ VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit, as xd00
xd18 IZ IZ VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit, as xd00
xd19 IZ IZ VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit, as xd00
xd20 IZ IZ VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit, as xd00
xd21 IZ IZ VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit, as xd00
xd22 IZ IZ VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit, as xd00
xd23 IZ IZ VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit, as xd00
xd24 IZ IZ VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit, as xd00
xd25 IZ IZ VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit, as xd00
xd26 IZ IZ VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit, as xd00
xd27 IZ IZ VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit, as xd00
xd28 IZ IZ VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit, as xd00
xd29 IZ IZ VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit, as xd00
xd30 IZ IZ VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit, as xd00
xd31 IZ IZ VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit, as xd00

* MAIN LEG
xm00 OUT IZ VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 30 units give 240/256 with the same unit as the diode
xm01 OUT IZ VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit, as xm00
xm02 OUT IZ VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit, as xm00
xm03 OUT IZ VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit, as xm00
xm04 OUT IZ VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit, as xm00
xm05 OUT IZ VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit, as xm00
xm06 OUT IZ VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit, as xm00
xm07 OUT IZ VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit, as xm00
xm08 OUT IZ VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit, as xm00
xm09 OUT IZ VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit, as xm00
xm10 OUT IZ VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit, as xm00
xm11 OUT IZ VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit, as xm00
xm12 OUT IZ VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit, as xm00
xm13 OUT IZ VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit, as xm00
xm14 OUT IZ VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit, as xm00
xm15 OUT IZ VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit, as xm00
xm16 OUT IZ VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit, as xm00
xm17 OUT IZ VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit, as xm00
xm18 OUT IZ VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit, as xm00
xm19 OUT IZ VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit, as xm00
xm20 OUT IZ VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit, as xm00
xm21 OUT IZ VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit, as xm00
xm22 OUT IZ VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit, as xm00
xm23 OUT IZ VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit, as xm00
xm24 OUT IZ VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit, as xm00
xm25 OUT IZ VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit, as xm00
xm26 OUT IZ VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit, as xm00
xm27 OUT IZ VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit, as xm00
xm28 OUT IZ VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit, as xm00
xm29 OUT IZ VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit, as xm00

* BINARY BLOCK
* Four units (32/256) feed a common node that 32 equal splitters divide, so the
* step sizes rest on splitter matching alone and the mismatch of these four units
* only scales the trim range. Series stacks of the unit were not used: in the kit
* models they give up to 40 % more than 1/n in weak inversion.
xb0 split IZ VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ four units, 32/256 of Iz, the same unit as the diode
xb1 split IZ VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit, as xb0
xb2 split IZ VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit, as xb0
xb3 split IZ VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit, as xb0

* SPLITTERS
* Each splitter is a pair of equal switches, one to OUT and one to dump, so its
* share of the block reaches one of two nodes held near the same voltage.
* bit 4, 16/256
xs4o00 OUT steer_out4 split VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 um x 4 um: sigma(dI/I) near 5 % a unit in weak inversion keeps the MSB step within 0.15 LSB (1 sigma)
xs4d00 dump steer_dump4 split VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ splitter unit, matches its OUT twin
xs4o01 OUT steer_out4 split VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ splitter unit
xs4d01 dump steer_dump4 split VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ splitter unit, matches its OUT twin
xs4o02 OUT steer_out4 split VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ splitter unit
xs4d02 dump steer_dump4 split VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ splitter unit, matches its OUT twin
xs4o03 OUT steer_out4 split VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ splitter unit
xs4d03 dump steer_dump4 split VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ splitter unit, matches its OUT twin
xs4o04 OUT steer_out4 split VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ splitter unit
xs4d04 dump steer_dump4 split VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ splitter unit, matches its OUT twin
xs4o05 OUT steer_out4 split VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ splitter unit
xs4d05 dump steer_dump4 split VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ splitter unit, matches its OUT twin
xs4o06 OUT steer_out4 split VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ splitter unit
xs4d06 dump steer_dump4 split VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ splitter unit, matches its OUT twin
xs4o07 OUT steer_out4 split VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ splitter unit
xs4d07 dump steer_dump4 split VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ splitter unit, matches its OUT twin
xs4o08 OUT steer_out4 split VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ splitter unit
xs4d08 dump steer_dump4 split VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ splitter unit, matches its OUT twin
xs4o09 OUT steer_out4 split VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ splitter unit
xs4d09 dump steer_dump4 split VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ splitter unit, matches its OUT twin
xs4o10 OUT steer_out4 split VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ splitter unit
xs4d10 dump steer_dump4 split VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ splitter unit, matches its OUT twin
xs4o11 OUT steer_out4 split VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ splitter unit
xs4d11 dump steer_dump4 split VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ splitter unit, matches its OUT twin
xs4o12 OUT steer_out4 split VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ splitter unit
xs4d12 dump steer_dump4 split VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ splitter unit, matches its OUT twin
xs4o13 OUT steer_out4 split VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ splitter unit
xs4d13 dump steer_dump4 split VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ splitter unit, matches its OUT twin
xs4o14 OUT steer_out4 split VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ splitter unit
xs4d14 dump steer_dump4 split VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ splitter unit, matches its OUT twin
xs4o15 OUT steer_out4 split VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ splitter unit
xs4d15 dump steer_dump4 split VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ splitter unit, matches its OUT twin
* bit 3, 8/256
xs3o00 OUT steer_out3 split VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ splitter unit
xs3d00 dump steer_dump3 split VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ splitter unit, matches its OUT twin
xs3o01 OUT steer_out3 split VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ splitter unit
xs3d01 dump steer_dump3 split VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ splitter unit, matches its OUT twin
xs3o02 OUT steer_out3 split VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ splitter unit
xs3d02 dump steer_dump3 split VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ splitter unit, matches its OUT twin
xs3o03 OUT steer_out3 split VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ splitter unit
xs3d03 dump steer_dump3 split VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ splitter unit, matches its OUT twin
xs3o04 OUT steer_out3 split VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ splitter unit
xs3d04 dump steer_dump3 split VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ splitter unit, matches its OUT twin
xs3o05 OUT steer_out3 split VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ splitter unit
xs3d05 dump steer_dump3 split VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ splitter unit, matches its OUT twin
xs3o06 OUT steer_out3 split VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ splitter unit
xs3d06 dump steer_dump3 split VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ splitter unit, matches its OUT twin
xs3o07 OUT steer_out3 split VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ splitter unit
xs3d07 dump steer_dump3 split VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ splitter unit, matches its OUT twin
* bit 2, 4/256
xs2o00 OUT steer_out2 split VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ splitter unit
xs2d00 dump steer_dump2 split VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ splitter unit, matches its OUT twin
xs2o01 OUT steer_out2 split VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ splitter unit
xs2d01 dump steer_dump2 split VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ splitter unit, matches its OUT twin
xs2o02 OUT steer_out2 split VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ splitter unit
xs2d02 dump steer_dump2 split VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ splitter unit, matches its OUT twin
xs2o03 OUT steer_out2 split VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ splitter unit
xs2d03 dump steer_dump2 split VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ splitter unit, matches its OUT twin
* bit 1, 2/256
xs1o00 OUT steer_out1 split VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ splitter unit
xs1d00 dump steer_dump1 split VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ splitter unit, matches its OUT twin
xs1o01 OUT steer_out1 split VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ splitter unit
xs1d01 dump steer_dump1 split VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ splitter unit, matches its OUT twin
* bit 0, 1/256
xs0o00 OUT steer_out0 split VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ splitter unit
xs0d00 dump steer_dump0 split VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ splitter unit, matches its OUT twin
xsterm dump VSS split VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ splitter unit always to dump, so the block gives 0 to 31/256

* DUMP
xdump dump dump VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1/16 of the load's W/L, so with Iz/16 dumped at code 16 dump sits at the OUT voltage

* SWITCH DRIVES
* steer_outN is low when TN is high, and steer_dumpN is its complement.
xinv4 T4 VSS VSS VDD VDD steer_out4 sky130_fd_sc_hd__inv_1 $ smallest kit inverter, drives up to 16 splitter gates in 5 ns at ss_cold
xbuf4 steer_out4 VSS VSS VDD VDD steer_dump4 sky130_fd_sc_hd__inv_1 $ as the inverter before it
xinv3 T3 VSS VSS VDD VDD steer_out3 sky130_fd_sc_hd__inv_1 $ smallest kit inverter, drives up to 16 splitter gates in 5 ns at ss_cold
xbuf3 steer_out3 VSS VSS VDD VDD steer_dump3 sky130_fd_sc_hd__inv_1 $ as the inverter before it
xinv2 T2 VSS VSS VDD VDD steer_out2 sky130_fd_sc_hd__inv_1 $ smallest kit inverter, drives up to 16 splitter gates in 5 ns at ss_cold
xbuf2 steer_out2 VSS VSS VDD VDD steer_dump2 sky130_fd_sc_hd__inv_1 $ as the inverter before it
xinv1 T1 VSS VSS VDD VDD steer_out1 sky130_fd_sc_hd__inv_1 $ smallest kit inverter, drives up to 16 splitter gates in 5 ns at ss_cold
xbuf1 steer_out1 VSS VSS VDD VDD steer_dump1 sky130_fd_sc_hd__inv_1 $ as the inverter before it
xinv0 T0 VSS VSS VDD VDD steer_out0 sky130_fd_sc_hd__inv_1 $ smallest kit inverter, drives up to 16 splitter gates in 5 ns at ss_cold
xbuf0 steer_out0 VSS VSS VDD VDD steer_dump0 sky130_fd_sc_hd__inv_1 $ as the inverter before it

.ends trim_dac
