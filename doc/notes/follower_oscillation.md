# Follower loops oscillated

The figures in this note come from the first cut, before the core was drawn (schematic netlists, 8/8 um loop devices, trim law (240 + code)/256).

The first whole-IP transient at (5, 5, 5) left its operating point and wandered between 5 and 14 uA of output. The squarer/divider's source nodes P and Q swung by half a volt at a few MHz.

## Cause
Every flipped-voltage-follower loop had its dominant pole at the loop-device drain (DX, DY, or D3 in the squarer/divider), which carries only the drain and feeder-gate capacitance, about 0.1 pF. The second pole sits at the source node, where two 8/8 um loop devices hang, about 0.8 pF against 1/(gm of two loop devices). With 55 to 65 dB of loop gain the crossover came out at 20 to 150 MHz, past the second pole, and the stability testbench showed negative phase margins on all four followers.

## Fix
A MIM capacitor from each high-impedance drain to VDD, referred to VDD like the feeder's source so supply ripple does not reach the feeder's VSG through it. We tried 2 pF on all four (margins of -24 to 75 deg at tt), then 5 pF (39 to 95 deg). The geometric-mean Y follower and the squarer/divider X follower, the ones with the most gain at 10 uA, needed 10 pF. With 5 pF on DX and on the squarer/divider's D3 and 10 pF on the other two, the `stability` testbench gives 66.7 deg (geometric mean) and 64.0 deg (squarer/divider) at tt, schematic.

The present core carries 60 and 80 um capacitors on GDX and GDY, 48 um in series with a triode pfet on SDX and 50 um on SD3. They were set in the note Squarer/divider follower compensation and the note Core revision: headroom, floating gate legs and supply path.

## Open point
At (10, 10) the squarer/divider X follower, opened alone, shows a negative DC loop gain. With P left free, the loop's own positive feedback (more My current raises both sums, pulls the floating gate down and raises My further) exceeds unity, so the opened loop has a right-half-plane pole and a phase margin read at the crossover is not a stability proof there. The testbench wraps such readings into (-180, 180] deg, which is the conservative reading. The closed circuit is stable at that point in the chain transient.
