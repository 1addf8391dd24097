# Model of the grid error

The model computes the grid error after calibration from the two loop equations, with every parameter fitted to block runs at the corner under test. It is the `model` command bench (`model/run_model.py`, equations in `model/putratio_model.py`), and it compares its figure with an operating-point reference of the transistor-level IP.

## Model
- Loop device law: the pfet_01v8_lvt 10/8 um loop device follows an EKV interpolation with a degradation factor, I = 2nβUt²F² / (1 + θ·2nUt·F) with F = ln(1 + exp((VSG − VT)/(2nUt))). VT, n, β and θ are fitted to VSG(I) of one diode-connected device with source tied to bulk, swept from 0.5 to 15 uA. The law is inverted in closed form, so each loop needs only VSG(I).
- Loops: both loops solve VSG(Ix + I0) + VSG(Iy + I0) = 2·VSG(I3 + I0) with I3 = (Ix + Iy + 2Iz)/4 by bisection. The geometric-mean loop solves for Iz. The squarer/divider has Iw/2 at X and αIz/2 in the sums and solves for its My current, which is Iout/2. When the loop asks for a negative My the output diode is cut off, and the model returns zero.
- Block corrections: each loop is also run alone, with ideal input and sum currents and the bias block. The geometric-mean loop runs on the 16 grid points and the squarer/divider on nine values of Iz' at Iw = 5 uA. Each loop's standing current, output gain and output offset are fitted to its own block run. The standing currents of the sinks are also measured on their own and printed, but the loops use the fitted ones.
- Mirrors and trim: input, Iw and output mirrors are ideal, and α = (240 + code)/256.
- Calibration: the model takes the largest code whose output at X = Y = Iw = 5 uA is not above Iw(1 + 1/256).

## Transistor reference
The reference is the `putratio` top with every block at transistor level, inputs from ideal sources through 1 GOhm || 1 pF, and CAL, HOLD, STROBE and T0 to T4 held by DC sources. In calibration mode with HOLD asserted the comparator node is held at VMID through its switches, so the sign of v(C) − v(VMID) tells whether the output exceeds the reference. The calibrated code is the largest code that leaves C at or below VMID. The 16 grid points are then solved in normal mode at that code and at its two neighbours, and the error is taken from the pin currents.

## Results
Each row is one `signoff sim signoff/putratio.toml model --corner CORNER` on the schematic netlists. Errors are in % of 20 uA.

| Corner | Model code | Transistor code | Model grid error | Transistor grid error | Agreement | Largest pointwise difference |
|---|---|---|---|---|---|---|
| tt | 11 | 13 | 1.78 | 1.95 | 0.17 | 0.80 |
| ss_cold | 13 | 18 | 8.92 | 6.40 | 2.52 | 2.52 |
| ff_hot | 2 | 4 | 3.16 | 4.09 | 0.93 | 1.78 |

The limit of 0.5 % of 20 uA is met at tt only.

| Fitted at | tt | ss_cold | ff_hot |
|---|---|---|---|
| VT (V) | 0.481 | 0.625 | 0.279 |
| n | 1.93 | 1.97 | 1.80 |
| θ (1/V) | −0.39 | −0.29 | −0.41 |
| diode fit, rms (mV) | 0.29 | 0.28 | 0.33 |
| sink current, geometric mean / squarer-divider (uA) | 1.06 / 0.76 | 1.09 / 0.77 | 1.03 / 0.74 |
| fitted standing current, geometric mean / squarer-divider (uA) | 1.03 / 1.01 | 1.12 / 1.92 | 1.01 / 0.82 |
| loop fit rms, geometric mean / squarer-divider (nA) | 23 / 39 | 40 / 94 | 90 / 49 |

## Where it falls short
- The fitted θ is negative at every corner. With a constant n the interpolation does not follow the device from 0.5 to 15 uA, and θ takes up the shape, so it is not a mobility figure. The diode fit itself is good to 0.3 mV rms.
- The geometric-mean block is not symmetric in X and Y, and the model is. At ff_hot it gives Iz = 3.46 uA at (1, 10) and 3.14 uA at (10, 1). Operating points of the block show the source-drain voltages of the four loop devices spread by up to 0.45 V, and at ff_hot MX sits 11 mV above its saturation voltage at (1, 10). The loop equation has no drain-voltage term.
- At ss_cold the squarer/divider block compresses at high output (9.42 uA at Iz' = 5 uA, where the loop equation with the sink current gives 10.16 uA). Its M4 sum node falls to 0.21 V and the copies on it lose current, so I3 and I4 are no longer equal (`sd_sum_headroom.md`). A standing current, gain and offset cannot follow it, and the fit leaves 94 nA rms.
- The model's code is 2 to 5 below the transistors' because the mirrors are ideal. The calibration removes a constant gain, so this moves the grid error little.

The next step is a drain-voltage term for the loop devices and the sum copies, with the feeder, diode and sum-node voltages modelled from the same block runs.

## Reference against the chain testbench
At tt the reference picks code 13 and gives 1.95 %, the same code and figure as the chain testbench. At ss_cold it gives 6.40 % at code 18 against 4.78 % from the chain. Each code step moves the error at (10, 10) by about 0.8 % of full scale, and code 19 already gives 5.77 %, so a chain calibration two codes higher would account for the difference. We have not checked the chain's code at ss_cold.
