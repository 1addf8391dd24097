# Model of error, mismatch and noise

The model computes the output of putratio from the two translinear loop equations and the gains of every mirror leg around them. Every parameter comes from block runs that the `model` command bench makes at the corner under test, through the netlists that signoff hands it, so with the core drawn it fits the extracted core. The bench then compares the model's grid error after its own calibration with an operating-point reference of the whole IP. Code is in `model/putratio_model.py` (equations), `model/variation.py` (mismatch and noise) and `model/run_model.py` (block runs and reference).

## Error model
- Loop device law: the pfet_01v8_lvt 10/8 um loop device follows an EKV interpolation with a degradation polynomial in the overdrive V = 2nUtF, I = 2nβUt²F² / (1 + θV + θ₂V²) with F = ln(1 + exp((VSG − VT)/(2nUt))). VT, n, β, θ and θ₂ are fitted by `scipy.optimize.least_squares` to VSG(I) of one diode-connected device swept from 0.5 to 15 uA. The law is inverted in closed form.
- Channel-length modulation: a copy of the loop device, gate tied to a diode at 1 to 12 uA, is swept over 0.2 to 1.5 V of VSD. A loop device at VSD carries what the diode law gives for I·r(VSG)/r(VSD), with r the copy's current over the diode's. The same table form, from 0.05 to 1.35 V of drain voltage, gives the gain of every nfet unit against its diode (2/4 um input, Iz and output units, 4/8 um W units, 4/4 um Iz generator), and the standing-current sinks are swept the same way.
- Drain voltages: the geometric-mean block run records the loop nodes (GP, GQ, GG, GGK, GD3, GZD, GZC, XMC, YMC, GDX, GDY) at the 16 grid points, and the squarer/divider run records SP, SQ, SG, SOD, SOC, SAC, WMC, WHC, SHC, SDX and SD3 over Iw = 5, 7.5 and 10 uA and 11 AZ currents from 0.8 to 11 uA. The model interpolates them linearly in log current.
- Loops: one function per loop (`GeometricMean.solve`, `SquarerDivider.solve`) sums the branch currents of X, the diode (4), Y and M3 from the inputs, each leg's gain and each sink's current at its own drain voltage, and solves VSG(X) − VSG(4) + VSG(Y) − VSG(3) + Vos = 0 by Brent's method. Vos is the one parameter fitted to the block run itself, by least squares over its 16 points (geometric mean) or over the squarer/divider points whose output stays within 10 % above the 10 uA half-scale output at Iw = 5 uA.
- Chain: the trim DAC's AZ/IZ ratio at every code, the output mirror's IOUT/OUTH and C/OUTH, the calibration copies of Iw into XIN and YIN, and the comparator reference on C are each measured in their own block run. Calibration decides one bit at a time as the logic does, on the compare current against the reference.

## Mismatch part
Each device group of the IP (a loop device, a diode group, a copy, a sink, the W reference and replica legs, the folded calibration copies, the trim DAC's diode and main leg, the output mirror) gets a threshold shift from the kit's own mismatch coefficient, σ = A/sqrt(W·L·units), with A read from the kit's global model file through the header (10.89 mV·um for pfet_01v8_lvt, 5.856 for pfet_01v8, 3.356 for nfet_01v8). A loop device's shift enters its loop equation in volts; a leg's gain moves by −(gm/I)·ΔVT for a copy and +(gm/I)·ΔVT for its diode, with gm/I measured on a diode of that size at the unit's current. The model draws 300 fixed-seed samples, takes the error at (10, 2, 5) at code 16 (before trim) and after its own calibration (after trim), and writes each source's first-order share to `mismatch_parts.csv`. It is an estimate and is printed beside the transistor rows as stretch rows.

## Noise part
For each size the bench runs `.noise` on a diode-connected device at three currents and fits the drain-current noise to S = A + B/f^γ (thermal and flicker). A source's noise is referred to IOUT at (10, 2, 5), code 16, through the same sensitivity that the mismatch part uses, as a gate-voltage noise S/gm² over its number of units. Sources ahead of the squarer/divider see that loop's measured response from AZ to OUTH, and the output mirror is flat. A feeder's drain noise enters its loop's diode or M3 branch, held back by its follower as jf/(jf + gm/2πC), with C the capacitor on the feeder gate measured in its own run. The output noise is integrated from 10 Hz to 1 MHz, as in the `noise` testbench. The clocked comparator is outside the estimate, and so are the bias block and the calibration-only legs.

## Results
Whole run `signoff run signoff/putratio.toml` of 2026-12-24 at commit 99b1188, core extracted, other blocks schematic. The transistor mismatch figures are from the same run.

| | tt | ss_cold | ff_hot |
|---|---|---|---|
| model / transistor code | 12 / 12 | 17 / 17 | 7 / 7 |
| model / transistor grid error after trim (% FS) | 1.79 / 1.88 | 2.13 / 2.14 | 2.22 / 2.06 |
| agreement (% FS) | 0.09 | 0.01 | 0.16 |
| largest pointwise difference (% FS) | 0.18 | 0.11 | 0.17 |
| law fit rms (mV) | 0.010 | 0.011 | 0.013 |
| fitted offset, geometric mean / squarer-divider (mV) | 0.19 / 0.30 | 0.03 / 0.12 | 0.29 / 0.34 |
| block fit rms, geometric mean / squarer-divider (nA) | 3.8 / 9.0 | 2.6 / 7.4 | 7.5 / 7.7 |
| mismatch before trim, mean and σ (% of reading) | 4.35, 8.36 | 2.90, 8.88 | 6.56, 7.45 |
| mismatch after trim, mean and σ (% of reading) | 0.22, 1.96 | 3.63, 2.13 | −2.53, 2.17 |
| noise, model / .noise (nA rms) | 13.8 / 13.9 | 13.6 / 13.6 | 13.9 / 14.0 |

The transistor mismatch testbench at tt (30 samples) gives σ 8.68 % before and 2.14 % after trim, against the model's 8.36 and 1.96 %, and a mean after trim of +0.52 % against the model's 0.22 %. The comparison first showed the testbench reading its after-trim window before the output had settled (the note Mismatch testbench read the output before it settled). The largest first-order shares after trim at tt are the X quarter legs into the sums (0.52 % each), the W replica legs and the folded calibration copies (0.31 to 0.46 % each) and the comparator reference (0.33 %), so the after-trim spread comes from what differs between the calibration point and (10, 2, 5).

## Attempts on the agreement
- Attempt 1, the loop fit of the previous revision (standing current, gain and offset per loop, a Levenberg-Marquardt solver of the project's own, ideal mirrors outside the core): 0.19, 0.83 and 0.09 % FS at tt, ss_cold and ff_hot on the extracted core. At ss_cold the model calibrated one code below the transistors.
- Attempt 2, drain-voltage tables, measured legs and chain blocks, with the standing current and the offset of each loop both fitted: 0.04, 0.15 and 0.39 % FS, but the largest pointwise difference at tt was 0.68 % FS. The fit had moved the squarer/divider's standing current to 1.24 uA against 0.99 uA measured on its sinks, which left every loop device 6 to 22 mV off its own law.
- Attempt 3, standing currents from the sink tables, the offset as the only loop parameter, a second degradation term (θ₂) and a finer VSD table: the table above. The four-parameter law had left up to 0.5 mV of structured error on single devices, about 15 nA of Iz at (10, 10). With θ₂ the law fits to 0.01 mV rms, and each loop device in the block runs lies within 0.4 mV of its law at its measured current and drain voltage.

The agreement is met at every corner. The fitted θ is negative at every corner and θ₂ positive, so the polynomial takes up the shape of the interpolation through moderate inversion rather than standing for mobility alone. `scipy.optimize.least_squares` gives the same fit as the earlier Levenberg-Marquardt solver on the four-parameter law (0.199, 0.183 and 0.232 mV rms on the same sweeps), so it replaced it.

## Noise estimate
A first estimate shaped every source ahead of the squarer/divider by the geometric-mean block's response from XIN to IZ as well. That response peaks by 1.4 at 300 kHz and 2.6 at 1 MHz through the quarter legs that carry the input straight into the sums, which the loop's own devices do not share, and the estimate read 16.7 nA at tt against 13.9 nA from `.noise`, with every geometric-mean source about 1.5 times its `.noise` share. A feeder taken as entering its loop above the loop's own bandwidth read 5.8 nA against 0.6 nA. With the geometric-mean loop flat and the follower's loop gain on the feeders, the estimate is within 1 % of `.noise` at every corner. Source by source at tt it lies within 12 % of the device contributions that `.noise` reports, except the X input diode units (0.97 against 1.29 nA), the half-scale output copy (2.28 against 2.60 nA) and the geometric-mean feeders (0.53 and 0.26 nA against 0.79 and 0.22 nA).

## Model fault
`tests/faults/half_scale_unit.patch` draws the half-scale Iw copy to the squarer/divider's X follower with five units instead of four, and the layout is rebuilt from the patched netlist. The model sees the slip only through its block runs, as a larger fitted squarer/divider offset, and its grid error after calibration fails the project row `model_grid_error` (the static-error limit held on the model).
