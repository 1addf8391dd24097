# Ringing in the trim DAC bench

The figures in this note come from the trim DAC as first built, with the law (240 + code)/256, w=4 l=4 units and no cascodes (schematic netlists).

With ngspice's default trapezoidal integration the OUT current of the `dac` bench rang at about ±4.5 LSB (±18 nA at Iz = 1 uA) with a period of two time steps, for the whole of each code. The settling time could not be read, and together with a measurement window that reached into the next edge the step error at 1 uA came out near 1.8 LSB in an early run.

Fix: the deck sets `.option method=gear reltol=1e-4`. The ringing is gone, the step error at every corner is below 0.01 LSB, and a run of 32 us with three DAC instances takes about 14 s. The measurement window also ends 20 ns before the next code change, because the pulse edges start 5 ns early and the switching glitch reaches several hundred LSB for a few nanoseconds.
