# Chain transient failed at power-up

The figures in this note come from the first cut, before the core was drawn (schematic netlists, 8/8 um loop devices, trim law (240 + code)/256).

The chain testbench stopped at 0.12 us with "timestep too small" on the IWOK inverter of the W mirror.

## Cause
The run started from an operating point with VDD at 0 V. The logic's output bridges drive their full-swing level as soon as the transient starts, into kit inverters whose supply is still near 0 V, and the solver lost the inverter's drain node.

## Fix
The chain starts from all nodes at 0 V (uic), the way the startup testbench does, and ramps VDD over 1 us. Start-up from 0 V is then exercised in both.
