# Square-law departure at unequal inputs

The figures in this note come from the first cut, before the core was drawn (schematic netlists, 8/8 um loop devices, trim law (240 + code)/256).

The geometric-mean loop with pfet_01v8_lvt 8/8 um devices and ideal current sinks gave Iz 20 % low at Ix = 1, Iy = 10 uA (tt), and the squarer/divider gave Iout 21 % high at Iy'/Ix' = 4. In the whole chain this made the grid error 11.9 % of full scale at (10, 10, 5), with the gain set at (5, 5, 5).

## Cause
At 1 uA the 8/8 device has an overdrive near 0.19 V, so it is in moderate inversion, where the loop behaves like a square-law loop with a negative offset current. The loop is exact when all four devices carry equal currents, as at the calibration point, and departs as the inputs spread. A smaller W/L would push the device into strong inversion, but at W/L = 0.5 the 10 uA VSG grows by about 0.2 V and the floating gate node falls to VSS at (1, 10). Mobility degradation, which pulls the other way, is too weak at these currents to cancel it.

## Fix
Every loop device carries a standing current I0 on top of its signal current: the two follower sinks and both sum nodes each get one more sink of I0, and in the squarer/divider a sink of I0 on the output diode takes it back out of My. With the square law this makes the geometric-mean loop compute sqrt((Ix + I0)(Iy + I0)) - I0, which errs high at unequal inputs, the opposite sign of the moderate-inversion departure, and it keeps the 1 uA device further into inversion. Equal inputs stay exact for any I0, so the calibration point is unchanged. A sweep with ideal sinks at tt (grid error in % of 20 uA, gain normalised at (5, 5, 5)):

| I0 geometric mean | I0 squarer/divider | worst grid error |
|---|---|---|
| 0 | 0 | 11.9 |
| 1.5 uA | 1.0 uA | 2.0 |
| 1.25 uA | 0.75 uA | 1.8 |
| 2.0 uA | 2.0 uA | 8.4 |

The cells first used 1.25 and 0.75 uA nominal, made as half and 0.3 of a bias unit; with the transistor sinks the chain testbench gave 1.89 % of full scale at tt after calibration (schematic). For matching the sinks later became long devices, and the squarer/divider got its own gate bias. With the 10/8 um loop devices the sinks are 3.75/16 and 2.8/16 um, carrying about 1.4 and 1.0 uA. The corner figures that followed are in the note Static error at the slow and fast corners. I0 comes from IBIAS, so it does not track the inversion level over corners.
