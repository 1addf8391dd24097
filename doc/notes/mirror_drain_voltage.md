# Input mirror copies off by current

The figures in this note come from the first cut, before the core was drawn (schematic netlists, 8/8 um loop devices, trim law (240 + code)/256).

With the first input mirrors the geometric-mean loop gave Iz 1.4 % low at (1, 1) and 8 % low at (10, 10), although equal inputs are exact for the loop itself.

## Cause
The cascoded output units sat at about 0.22 V of drain voltage while the diode units sat at their VGS, 0.6 to 0.85 V. At 0.22 V the 2/4 um units are close to the triode edge, so the copies came out 5 % low at 2.5 uA per unit, and by an amount that changes with current, which the calibration cannot remove.

## Fix
The input diodes became high-swing cascodes, so diode and copy units share one drain voltage, and VCN was raised (its diode from w=1 to w=0.5) to put that voltage near 0.4 to 0.5 V, closer to the sum nodes where the uncascoded quarter copies sit. The Iz generator got the same input cascode. Equal-input errors fell to within about 2 % over the range before calibration.
