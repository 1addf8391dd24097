# Supply rejection against frequency

The figures in this note come from the core as first drawn, before its revision (schematic netlists).

The `supply` testbench puts `ac 1` on VDD with the IP in normal mode at code 16 and the inputs at (10, 5, 5), and prints |ΔIout/ΔVDD| from 100 Hz to 10 MHz. Its figures are the floor at 1 kHz, the worst value from 1 kHz to 2 MHz and the peak over the floor in dB. The project row `supply_rejection` holds the worst value to 1.5 uA/V, the ripple allocation from DC to 2 MHz.

## Whole IP

Schematic netlists, `signoff sim signoff/putratio.toml supply`.

| Corner | floor at 1 kHz (uA/V) | worst to 2 MHz (uA/V) | at (MHz) | peak (dB) |
|---|---|---|---|---|
| tt | 1.79 | 2.84 | 0.89 | 4.0 |
| ss_cold | 2.83 | 6.06 | 0.89 | 6.6 |
| ff_hot | 1.55 | 2.39 | 0.89 | 3.8 |

The row is missed at every corner. The floor alone is over the allocation, and the peak adds 3.8 to 6.6 dB, past the 2 dB that the ripple budget allows (putratio architecture, Revision after the first whole run).

## One block at a time

`make supply-split` writes bench-only copies of the top level into `build/supply_split/`, each with one top-level instance on its own rippled pin and the rest on a quiet VDD, and runs the same testbench at 1 kHz and 1 MHz. The models and corner settings come from signoff's own run of the `supply` testbench at that corner. The complex sum of the single-block responses equals the all-rippled run at both frequencies, so no VDD connection is missed.

| Block | tt 1 kHz | tt 1 MHz | ss_cold 1 kHz | ss_cold 1 MHz | ff_hot 1 kHz | ff_hot 1 MHz |
|---|---|---|---|---|---|---|
| XBIAS | 0.08 | 16.97 | 0.03 | 15.35 | 0.11 | 16.06 |
| XINX | 0.00 | 0.27 | 0.00 | 3.22 | 0.00 | 0.11 |
| XINY | 0.00 | 0.15 | 0.00 | 0.56 | 0.00 | 0.10 |
| XINW | 0.00 | 0.72 | 0.00 | 0.63 | 0.00 | 0.82 |
| XCORE | 1.68 | 19.63 | 2.76 | 18.44 | 1.63 | 18.47 |
| XDAC | 0.02 | 0.54 | 0.05 | 0.58 | 0.01 | 0.52 |
| XOUT | 0.01 | 0.47 | 0.04 | 0.58 | 0.01 | 0.45 |
| XCMP | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 |
| all | 1.79 | 2.82 | 2.83 | 6.01 | 1.54 | 2.37 |

All figures are in uA/V. The floor belongs to the core. At 1 MHz the bias and the core each move the output by 15 to 20 uA/V and cancel to 2.4 to 6.0 uA/V when rippled together, so the peak is the residue of the bias lines and the core's loops not following VDD alike. At ss_cold the X input mirror alone adds 3.2 uA/V at 1 MHz.
