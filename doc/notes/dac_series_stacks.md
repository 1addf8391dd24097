# Series stacks of the trim DAC unit

The figures in this note come from the trim DAC as first built, with the law (240 + code)/256, w=4 l=4 units and no cascodes (schematic netlists).

We first made the legs below one unit by stacking unit devices in series (2, 4 and 8 deep for 1/2, 1/4 and 1/8 of a unit), with a common n-well at VDD. In the kit models these stacks do not divide by n. A DC sweep of pfet_01v8 w=4 l=4 at tt gave:

| Current in one unit | 2-deep stack | 8-deep stack |
|---|---|---|
| 32 nA | 1/1.71 | 1/5.6 |
| 320 nA | 1/1.96 | 1/7.4 |
| 2 uA | 1/2.09 | 1/8.6 |

The error changes sign between weak and strong inversion, so over Iz = 1 to 10 uA it cannot be trimmed or sized away. At Iz = 1 uA a unit carries 31 nA, where the 1/256 leg comes out about 40 % high. Ideal long-channel theory says a stack with a common bulk equals one device of the summed length, so we take this as a property of the models (their body effect against their subthreshold slope). Single devices of different size do not track at equal W/L either: at the same VSG a w=8 l=8 device carries only 0.68 to 0.74 of a w=4 l=4 device.

Fix: every device on IZ is the same unit, and fractions are made by splitting. Four units feed a node that 32 equal gate-switched splitters divide, which is exact in any region of operation because the conducting splitters share source, gate voltage and bulk. The splitters must stay saturated, so their source node (about 1.0 to 1.2 V) must sit well above OUT and dump, which holds at every corner and crossing that we ran.
