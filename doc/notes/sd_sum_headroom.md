# Squarer/divider sum node low at ss_cold

The figures in this note come from a schematic revision with 8/8 um loop devices and separate loop cells, before the squarer/divider had its own gate bias VBS and before the core was drawn.

At ss_cold the squarer/divider compresses at high output. Alone, with ideal input and sum currents, it gives 9.42 uA of Iout/2 at αIz = 10 uA, where the loop equation gives 10.16 uA. In the whole IP at (10, 10, 5) after calibration (code 18) the output is 18.72 uA, an error of -6.4 % of full scale, the worst point of the grid.

## Cause
The squarer/divider's M4 sum node (SSUM, named SG in the present core) sits at VB + VSG(MX) - VSG(M4). MX carries the fixed Iw/2 + I0, while M4 carries a quarter of the output on top, so the node falls as the output grows. At ss_cold VB is only 0.32 V, and SSUM falls to 0.21 V at (10, 10, 5) (0.33 V at (5, 5, 5)). The uncascoded copies and the standing-current sink on that node lose current near the triode edge, so M4 carries 6.08 uA against 6.30 uA in M3, although the loop needs the two equal.

| Operating point, ss_cold | SSUM (V) | SD3 (V) | Iout (uA) |
|---|---|---|---|
| (5, 5, 5), code 18 | 0.325 | 0.628 | 4.99 |
| (10, 5, 5), code 18 | 0.278 | 0.602 | 9.61 |
| (10, 10, 5), code 18 | 0.213 | 0.567 | 18.72 |

## Fix
The node needs about 0.2 V more at ss_cold and full output, either from a higher VB in the squarer/divider or from cascoded sum copies that keep their current at a low drain voltage. Both move the loop devices' own margins, so the headroom testbench has to be rerun with the change.

The squarer/divider then got its own gate bias VBS (the note Static error at the slow and fast corners, attempt 3). Cascoded sum copies were tried on the revised core and not kept, because SG leaves them no room at ss_cold (the note Core revision: headroom, floating gate legs and supply path, attempt 4). The first grid-error model had no term for this node, which was one reason why it missed at ss_cold. The present model reads the sum node voltages from its block runs (the note Model of error, mismatch and noise).
