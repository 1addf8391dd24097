# Model of error, mismatch and noise

The model computes the output of putratio from the two translinear loop equations and the gains of every mirror leg around them. Every parameter comes from block runs that the `model` command bench makes at the corner under test, through the netlists that signoff hands it, so with the core drawn it fits the extracted core. The bench then compares the model's grid error after its own calibration with an operating-point reference of the whole IP. Code is in `model/putratio_model.py` (equations), `model/variation.py` (mismatch and noise) and `model/run_model.py` (block runs and reference).

## Error model
- Loop device law: the pfet_01v8_lvt 20/8 um loop device follows an EKV interpolation with a degradation polynomial in the overdrive V = 2nUtF, I = 2nβUt²F² / (1 + θV + θ₂V²) with F = ln(1 + exp((VSG − VT)/(2nUt))). VT, n, β, θ and θ₂ are fitted by `scipy.optimize.least_squares` to VSG(I) of one diode-connected device swept from 0.5 to 15 uA. The law is inverted in closed form.
- Channel-length modulation: a copy of the loop device, gate tied to a diode at 1 to 16 uA, is swept over 0.1 to 1.5 V of VSD. A loop device at VSD carries what the diode law gives for I·r(VSG)/r(VSD), with r the copy's current over the diode's.
- Mirror legs: the same table form, from 0.05 to 1.35 V of drain voltage, gives the gain of every nfet unit against its diode. There are five unit tables (8/4 um for the Y and AZ units, 12/6 um for the X units, 16/8 um for the W units, 8/2 um for the Iz generator, 4/2 um for the squarer/divider output family). The standing-current sinks (13.9/16 um in the geometric-mean loop, 9.2/16 um in the squarer/divider) are swept on the bias block's own reference, four 4/4 um units at 1.25 uA each. The legs sit on the knee of these curves, so each table is resampled once by monotone cubics (2.5 mV and 64 points a decade) before it is interpolated.
- Drain voltages: every sum node has exactly one nfet 8/0.5 cascode on VCL (64/0.5 for the output diode), and the legs of that node sit at its source. A copy is taken against its diode at the diode's own cascode source. The block runs record these nodes:

| Block | Grid | Nodes |
|---|---|---|
| geometric mean | Ix, Iy over the 16 grid points | GP, GQ, GD3, GGK, GZD, GZC, XMC, YMC, XOC, YOC, GDX, GDY |
| squarer/divider | Iw = 5, 7.5, 10 uA, 22 AZ currents from 0.8 to 11 uA | SP, SQ, SOD, SGK, S3K, SOC, SAC, WMC, WHC, SHC, SDX, SD3 |

  The AZ currents are dense from 1 to 2 uA, where the output diode turns on and the nodes under it jump. The model interpolates the node voltages linearly in log current.
- Loops: one function per loop (`GeometricMean.solve`, `SquarerDivider.solve`) sums the branch currents of X, the diode (4), Y and M3 from the inputs, each leg's gain and each sink's current at its own drain voltage, and solves VSG(X) − VSG(4) + VSG(Y) − VSG(3) + Vos = 0 by Brent's method. The branches are as drawn:

| Loop device | Sum node | Legs |
|---|---|---|
| XGMX | XOC | four X units, one sink |
| XGM4 | GGK | one X unit, one Y unit, one Iz copy (XGZG), one sink |
| XGMY | YOC | four Y units, one sink |
| XGM3 | GZD | one X unit, one Y unit, the Iz diode (XGZD), one sink |
| XSMX | WHC | four W units (Iw/2), one sink |
| XSM4 | SGK | one AZ unit, one output unit, one W unit, one sink |
| XSMY | SOC | the four output diode units, one sink |
| XSM3 | S3K | one AZ unit, one output unit, one W unit, one sink |

  Vos is the one parameter fitted to the block run itself, by least squares over its 16 points (geometric mean) or over the squarer/divider points whose output stays within 10 % above the 10 uA half-scale output at Iw = 5 uA.
- Chain: the trim DAC's AZ/IZ ratio at every code, the output mirror's IOUT/OUTH and C/OUTH, the calibration copies of Iw into XIN and YIN, and the comparator reference on C are each measured in their own block run. Calibration decides one bit at a time as the logic does, on the compare current against the reference.

## Mismatch part
Each device group of the IP gets a threshold shift from the kit's own mismatch coefficient, σ = A/sqrt(W·L·units), with A read from the kit's global model file through the header (10.89 mV·um for pfet_01v8_lvt, 5.856 for pfet_01v8, 3.356 for nfet_01v8). The groups are the loop devices, the diode groups and their copies, the sinks and the bias reference diode that sets all of them, the W reference and replica legs, the comparator rounding pair (two w=1 l=3.5 in series), the folded calibration copies, the trim DAC's diode and main leg, and the output mirror. A loop device's shift enters its loop equation in volts. A leg's gain moves by −(gm/I)·ΔVT for a copy and +(gm/I)·ΔVT for its diode, with gm/I measured on a diode of that size at the unit's current. The rounding pair moves only its own share of the comparator reference. The model draws 300 fixed-seed samples, takes the error at (10, 2, 5) at code 16 (before trim) and after its own calibration (after trim), and writes each source's first-order share to `mismatch_parts.csv`. It sums the shares by device group, with each group's devices and sizes, into `mismatch_budget.csv` and prints each group's root sum of squares before and after trim (`budget_<group>_before_pct`, `budget_<group>_after_pct`) and the total after trim (`budget_first_order_after_pct`). `python3 model/budget.py` puts the three corners of a run into one table, which the datasheet shows under Mismatch budget. It is an estimate and is printed beside the transistor rows as stretch rows.

## Noise part
For each size the bench runs `.noise` on a diode-connected device at three currents and fits the drain-current noise to S = A + B/f^γ (thermal and flicker). A source's noise is referred to IOUT at (10, 2, 5), code 16, through the same sensitivity that the mismatch part uses, as a gate-voltage noise S/gm² over its number of units. Sources ahead of the squarer/divider see that loop's measured response from AZ to OUTH, and the output mirror is flat.

A feeder's drain noise enters its loop's diode or M3 branch, held back by its follower. The network on each feeder gate is a MIM capacitor in series with a triode pfet (gate at VSS, source at VDD), or a capacitor straight to VDD:

| Feeder | Size (um) | Gate network |
|---|---|---|
| XGFP | 32/1 | 65 um MIM (XGCX) and pfet 6/1 (XGRX) |
| XGFQ | 32/1 | 85 um MIM (XGCY) and pfet 6/1 (XGRY) |
| XSFP | 12/1 | 50 um MIM (XSCX) and pfet 1.5/1.2 (XSRX) |
| XSFQ | 64/1 | 60 um MIM (XSC3) to VDD |

The bench measures each network's series R and C at 1 MHz in its own run (about 2.9 to 3.4 kΩ on the geometric-mean gates and 13 to 16 kΩ on SDX between ff_hot and ss_cold). With the follower's loop gain gm·(R + 1/j2πfC), the part of the drain noise that reaches the loop is jf / (jf(1 + gm·R) + gm/2πC). The output noise is integrated from 10 Hz to 1 MHz, as in the `noise` testbench. The clocked comparator is outside the estimate, and so are the bias block and the calibration-only legs.

## Results
The model testbench of the whole run `signoff run signoff/putratio.toml` of 2026-12-24 at commit f6e56ed, core extracted, other blocks schematic.

| | tt | ss_cold | ff_hot |
|---|---|---|---|
| model / transistor code | 16 / 16 | 17 / 17 | 14 / 14 |
| model / transistor grid error before trim, code 16 (% FS) | 1.78 / 1.83 | 2.80 / 2.71 | 3.13 / 3.20 |
| model / transistor grid error after trim (% FS) | 1.78 / 1.83 | 1.88 / 1.95 | 1.69 / 1.69 |
| agreement (% FS) | 0.046 | 0.073 | 0.006 |
| largest pointwise difference (% FS) | 0.068 | 0.091 | 0.074 |
| law fit rms (mV) | 0.015 | 0.018 | 0.015 |
| fitted offset, geometric mean / squarer-divider (mV) | −0.020 / −0.011 | −0.019 / −0.006 | −0.009 / −0.030 |
| block fit rms, geometric mean / squarer-divider (nA) | 1.4 / 1.5 | 1.3 / 2.4 | 1.6 / 1.0 |
| mismatch before trim, mean and σ (% of reading) | 0.45, 7.39 | 1.78, 8.13 | 0.00, 6.35 |
| mismatch before trim, \|mean\| + 3σ (% of reading) | 22.6 | 26.2 | 19.0 |
| mismatch after trim, mean and σ (% of reading) | 0.39, 1.43 | 3.08, 1.71 | −2.12, 1.19 |
| mismatch after trim, \|mean\| + 3σ (% of reading) | 4.67 | 8.22 | 5.68 |
| first-order σ after trim, root sum of the group shares (% of reading) | 1.32 | 1.40 | 1.18 |
| samples at code 0 or 31, of 300 | 9 | 18 | 6 |
| noise, model / .noise (nA rms) | 13.59 / 13.34 | 13.80 / 13.55 | 13.31 / 13.06 |

The agreement and the model's grid error are met at every corner. The noise estimate is 1.9 % above `.noise` at every corner.

The model's after-trim spread misses the 3 % stretch row at every corner. At tt it lies close to the transistors' 30 samples of the same run (mean +0.40 %, σ 1.49 %); before trim the samples give a mean of −5.40 % and σ 7.90 %, a mean that the model's draws do not show (+0.45 %). At ss_cold and ff_hot most of |mean| + 3σ is the nominal error at (10, 2, 5) after trim, the loops' shape at that point. The group shares are in the datasheet's section Mismatch budget (`make budget`); the largest after trim at tt are the PMOS folds (0.76 %), the X quarter legs into the sums (0.49 %), the W replica legs (0.44 %), the geometric-mean loop devices (0.43 %) and the Y quarter legs (0.40 %). The sizing and its attempts are in the note Mismatch sizing of the headroom core.

## Attempts on the agreement
Attempts 1 to 3 belong to the previous revision of the core (loop devices 10/8 um, cascodes on VCN, sums at the loop nodes).

- Attempt 1, the loop fit of the previous revision (standing current, gain and offset per loop, a Levenberg-Marquardt solver of the project's own, ideal mirrors outside the core): 0.19, 0.83 and 0.09 % FS at tt, ss_cold and ff_hot on the extracted core. At ss_cold the model calibrated one code below the transistors.
- Attempt 2, drain-voltage tables, measured legs and chain blocks, with the standing current and the offset of each loop both fitted: 0.04, 0.15 and 0.39 % FS, but the largest pointwise difference at tt was 0.68 % FS. The fit had moved the squarer/divider's standing current to 1.24 uA against 0.99 uA measured on its sinks, which left every loop device 6 to 22 mV off its own law.
- Attempt 3, standing currents from the sink tables, the offset as the only loop parameter, a second degradation term (θ₂) and a finer VSD table: 0.09, 0.01 and 0.16 % FS. The four-parameter law had left up to 0.5 mV of structured error on single devices, about 15 nA of Iz at (10, 10). With θ₂ the law fits to 0.01 mV rms. `scipy.optimize.least_squares` gave the same fit as the earlier Levenberg-Marquardt solver on the four-parameter law (0.199, 0.183 and 0.232 mV rms on the same sweeps), so it replaced it.
- Attempt 4, the revised core. The legs of each sum node were moved to that node's cascode source (XOC, YOC, GGK, GZD, WHC, SGK, S3K, SOC), and every copy was referred to its diode at the diode's cascode source (XMC, YMC, SAC, WMC, GZD, SOC). The Iz generator and the output family got tables of their own sizes. The drain-voltage tables were resampled by monotone cubics, and the AZ grid was made dense where the output diode turns on. The bias reference diode and the comparator rounding pair joined the mismatch sources, and the feeder networks became R in series with C. The runs in the table above are the first of this form, and they meet the agreement at every corner, so nothing else was changed. Every fitted offset is below 0.03 mV and every block fit below 2.4 nA rms.

## Noise estimate on the previous revision
A first estimate shaped every source ahead of the squarer/divider by the geometric-mean block's response from XIN to IZ as well. That response peaks by 1.4 at 300 kHz and 2.6 at 1 MHz through the quarter legs that carry the input straight into the sums, which the loop's own devices do not share, and the estimate read 16.7 nA at tt against 13.9 nA from `.noise`. A feeder taken as entering its loop above the loop's own bandwidth read 5.8 nA against 0.6 nA. With the geometric-mean loop flat and the follower's loop gain on the feeders, the estimate came within 1 % of `.noise` at every corner of that revision.

## Model fault
`tests/faults/half_scale_unit.patch` draws the half-scale Iw copy to the squarer/divider X follower (the XWH units, 16/8 um under XWHC on VCL) with five units instead of four, and the layout is rebuilt from the patched netlist. The model sees the slip only through its block runs. In the fault stage of the whole run above (the model testbench on a copy of the tree with the patch applied), the squarer/divider offset ran to its 20 mV bound at every corner with block fits of 218, 155 and 327 nA rms at tt, ss_cold and ff_hot, the model and the transistors both calibrated to code 31, and the model's grid error after calibration read 15.0, 19.9 and 8.0 % FS against the 2.5 % FS of the project row `model_grid_error` (the static-error limit held on the model). The agreement read 2.71, 0.46 and 7.31 % FS.
