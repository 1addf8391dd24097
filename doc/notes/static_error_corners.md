# Static error at the slow and fast corners

The figures in this note come from schematic revisions before the core was drawn, from the first whole run to the 10/8 um loop devices.

The chain testbench's grid error after calibration meets 2.5 % of 20 uA at tt and misses at ss_cold and ff_hot (schematic). Each attempt below names what changed and the figures it gave, all from `signoff sim signoff/putratio.toml chain` at the corner named.

| Attempt | tt | ss_cold | ff_hot | Worst point at ss_cold |
|---|---|---|---|---|
| standing currents sized at tt (first whole run) | 1.89 | 4.78 | 3.89 | |
| long standing-current sinks for matching | 1.95 | 6.40 | 4.09 | (10, 10): -6.40 |
| own gate bias VBS for the squarer/divider | 2.07 | 3.12 | 3.41 | (1, 10): +3.12 |
| feeders of 16/1 um | 2.00 | 3.05 | 3.45 | (1, 10): +3.04 |
| larger W mirror and output mirror, squarer/divider I0 0.9 uA | 1.95 | 3.09 | 3.16 | (10, 10): -3.09 |
| loop devices 10/8 um, I0 1.4 and 1.0 uA | 1.95 | 3.26 | 2.41 | (10, 10): -3.26 |

## Attempt 2 cause
At ss_cold and (10, 10, 5) the squarer/divider's floating gate node sat at 0.21 V, so its uncascoded sinks were near triode, and My's drain (0.78 V, set by the output diode) was at the edge of its saturation (gate plus |VTH|, about 0.76 V). The output came out 1.3 uA low. Both loops shared VB, which is set by the geometric-mean loop's 10 uA devices and the feeder headroom there.

## Attempt 3 fix
The squarer/divider's fixed side carries at most Iw/2 + I0, so it gets its own gate bias VBS from an lvt replica at 3/8 of the loop W/L (about 13 uA in a loop device), which sits about 0.15 V above VB. The ss_cold worst point moved from (10, 10) to (1, 10), a square-law departure again. At ff_hot the calibration now ends at code 2, so the gain before trim is about 11 % high there, close to the bottom of the trim range, and that margin must be recovered.

## Attempt 4: longer feeders
At ff_hot the feeders' low VSG put the follower drains so high that the geometric-mean My at (1, 10) left saturation (-28 mV of margin in the `headroom` testbench). Feeders of 16/1 um instead of 16/0.5 um raise VSG by a few tens of mV: the smallest margin became 88 mV at ff_hot, 301 mV at ss_cold and 315 mV at tt. The grid error went to 2.00 (tt), 3.05 (ss_cold) and 3.45 % FS (ff_hot), the calibrated codes to 12, 17 and 6, and the phase margins at tt to 71.9 deg (geometric mean) and 47.0 deg (squarer/divider).

## Attempt 5: loop devices of 10/8 um
The note Loop device size found 10/8 um best over the corners. With the replicas scaled (VB from 2.5/8, VBS from 3.75/8) and the standing currents retuned to about 1.4 and 1.0 uA, the grid error became 1.95 (tt), 3.26 (ss_cold) and 2.41 % FS (ff_hot), so ff_hot now meets the limit. The smallest saturation margin at ff_hot rose to 183 mV and the squarer/divider phase margin at tt to 50 deg. At ss_cold the worst point is (10, 10, 5), where the squarer/divider compresses at 20 uA of output.

The revised core meets the static error at every corner with 64/1 um geometric-mean feeders, a 3.25/8 um VB replica and the cascode under GG, while the squarer/divider keeps its 16/1 um feeders and 3.75/8 um VBS replica (the note Core revision: headroom, floating gate legs and supply path, attempt 2).
