# Loop headroom at ff_hot

The figures in this note come from a schematic revision with 8/8 um loop devices, before the core was drawn.

The headroom testbench gives −21 mV at ff_hot with the 8/8 loop devices, against the 50 mV that the row asks for (212 mV at tt, 176 mV at ss_cold). The smallest margins are My in the geometric-mean loop at (1, 10) and M3 in the squarer/divider at (10, 1).

Operating point of the geometric-mean My at (1, 10), Iw = 5 uA (schematic):

| Corner | VB (V) | Q (V) | DY (V) | VSD (V) | VDSsat (V) | Current (uA) |
|---|---|---|---|---|---|---|
| tt | 0.49 | 1.45 | 0.72 | 0.73 | 0.51 | 11.1 |
| ff_hot | 0.67 | 1.51 | 0.92 | 0.59 | 0.61 | 11.2 |

At ff and 85 °C the feeders' VSG falls, so the follower drains DX and DY rise by about 0.2 V, while the loop sources P and Q rise by only 0.04 to 0.06 V. At the same time the saturation voltage of the loop device at 11 uA grows by 0.1 V. The replica moves VB up by 0.17 V but cannot recover the drain side, since DX and DY are set by the feeders and not by VB.

Fix: a larger loop W/L lowers the saturation voltage at 10 uA. With 10/8 loop devices and a 2.5/8 replica the ff_hot margin is +63 mV, and with 12/8 and 3/8 it is +115 mV (the note Loop device size). Because the loop size also moves the grid error and the phase margins, it was chosen in the corner work, which put 10/8 um loop devices into the cells (the note Static error at the slow and fast corners, attempt 5). The VB replica is now 3.25/8 um, for the wide geometric-mean feeders.
