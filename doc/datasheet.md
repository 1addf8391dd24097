# putratio datasheet

putratio is a current-mode multiplier/divider for SKY130 that gives Iout = Ix·Iy/Iw and trims its own gain at power-up. It normalises column currents of an analog compute array before they are digitised and runs from the 1.8 V rail that it shares with digital logic. A geometric-mean translinear loop makes Iz = sqrt(Ix·Iy), a 5-bit trim DAC scales its copy by α = (176 + code)/192, and a squarer/divider loop returns (α·Iz)²/Iw through a 1:2 output mirror. At power-good the calibration logic (`cal_sar`) feeds X and Y with copies of Iw, steers the output onto a current comparator against a copy of Iw plus about Iw/190, and searches the code by successive approximation. The extra Iw/190 is half a trim step of the reading, so the search rounds.

Every figure below comes from one whole sign-off run, `signoff run signoff/putratio.toml` of 2026-12-25 at commit db48158 (SIGNOFF OPEN: 28 of 33 rows met, and the five missed rows are those that stand in `signoff/pending`), unless a row names another run. The mismatch budget and the notes on the mismatch sizing and the model name the run of commit f6e56ed, whose model figures this run repeats. The drawn core is simulated from its Magic extraction (capacitance only) in every testbench that contains it, and the other blocks from their schematic netlists with junction areas and estimated wire loads. signoff labels these rows "on the schematic", because only the core has a layout. A source marked "model" is the Python model fitted to block runs of the same run and corner.

## Pins

| Pin | Type | Function |
|---|---|---|
| VDD, VSS | supply | 1.71 to 1.89 V |
| IX, IY | current in | 1 to 10 uA into the pin |
| IW | current in | 5 to 10 uA into the pin |
| IOUT | current out | Ix·Iy/Iw, up to 20 uA, sourced into a node near 0.9 V |
| IBIAS | current in | 5 uA bias reference into the pin |
| CAL | logic in | high for calibration: X and Y from Iw copies, output to the comparator node |
| HOLD | logic in | high holds the comparator node at mid-rail |
| STROBE | logic in | high fires the comparator's latch, low resets it |
| T4 to T0 | logic in | trim code, T4 the MSB |
| CMP | logic out | high when the output exceeds the reference |
| IWOK | logic out | high when Iw exceeds half of IBIAS |

The calibration logic `cal_sar` takes CLK (10 MHz), PG (asynchronous, low resets, raised as the section Operating conditions requires), CMP and IWOK, and drives CAL, HOLD, STROBE, TRIM[4:0], DONE and RAIL. It allows 16 clock cycles for each bit.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VDD | 1.71 | 1.80 | 1.89 | V |
| Temperature | 0 | 27 | 85 | °C |
| Ix, Iy | 1 | | 10 | uA |
| Iw | 5 | | 10 | uA |
| Iout | | | 20 | uA |
| IBIAS | | 5 | | uA |
| Clock | | 10 | | MHz |

PG must rise at least 3 us after VDD is within its range, with IW and IBIAS already present. An earlier PG can end the search on a wrong code, and the grid error then fails its limit. IW or IBIAS that first arrives after PG can do the same, so both must be present before PG rises.

The corners are tt (1.80 V, 27 °C), ss_cold (ss, 1.71 V, 0 °C, resistors and capacitors high) and ff_hot (ff, 1.89 V, 85 °C, resistors and capacitors low). The testbenches feed every input from an ideal source in parallel with 1 GOhm and 1 pF, and hold IOUT at 0.9 V through 1 kOhm.

## Results

| Figure | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| grid error after calibration, Ix, Iy in {1, 2, 5, 10} uA, Iw = 5 uA (% of 20 uA) | ≤ 2.5 | 1.96 | 1.96 | 1.94 | extracted, with logic |
| grid error after calibration, the same grid from operating points (% of 20 uA) | | 1.83 | 1.95 | 1.69 | extracted |
| grid error before calibration, code 16 (% of 20 uA) | | 1.83 | 2.71 | 3.20 | extracted |
| largest error at the grid points of 1 uA ideal output or less (% of 20 uA) | stretch ≤ 0.25 | 1.96 | 1.96 | 1.94 | extracted, with logic |
| dead zone: largest ideal output read below half its ideal, code 16 (uA) | printed | 0.69 | 0.75 | 0.61 | extracted |
| calibrated trim code | | 16 | 17 | 14 | extracted, with logic |
| trim code spread over three calibrations (from (10, 10, 5), from (1, 1, 5), and with IW removed for 3 us and back 2 us after a new PG) | 0 | 0 | 0 | 0 | extracted, with logic |
| largest drift of a grid reading over its last 1 us (% of 20 uA) | ≤ 0.05 | 0.028 | 0.032 | 0.036 | extracted, with logic |
| calibration time from PG (us) | ≤ 10 | 9.05 | 9.05 | 9.05 | extracted, with logic |
| error at (10, 2, 5) after trim, 30 samples, mean and 3σ band (% of reading) | 3σ within ±3 | +0.59, −4.04 to +5.23 | | | extracted, with logic |
| error at (10, 2, 5) before trim, 30 samples, mean and 3σ band (% of reading) | printed | −7.17, −22.6 to +8.3 | | | extracted, with logic |
| output ripple, 50 mV at 1 MHz on VDD, 10 uA reading (% p-p) | ≤ 2 | 1.17 | 1.32 | 1.00 | extracted |
| largest \|ΔIout/ΔVDD\| from 1 kHz to 2 MHz (uA/V) | ≤ 1.5 | 1.33 | 1.46 | 1.20 | extracted |
| \|ΔIout/ΔVDD\| at 1 kHz (uA/V) | ≤ 1.0 | 0.74 | 0.82 | 0.67 | extracted |
| Ix step 1 to 10 uA at Iy = Iw = 5 uA, settling to 1 % (us) | ≤ 1.5 at ss_cold | | 1.35 | | extracted |
| Ix step 10 to 1 uA at Iy = Iw = 5 uA, settling to 1 % (us) | ≤ 1.5 at ss_cold | | 2.47 | | extracted |
| largest wrong-way excursion after the rising / falling step (% of the reading before it) | printed | | 17.9 / 8.4 | | extracted |
| supply current at (5, 5, 5), inputs excluded (uA) | ≤ 250 at tt | 137 | | | extracted |
| geometric-mean loop phase margin, followers and Iz return (deg) | ≥ 60 | 28.4 | 29.7 | 27.3 | extracted |
| Iz return opened at the gate of XGZG / at the gates of My (deg) | ≥ 60 | 28.4 / 38.5 | 29.7 / 41.2 | 27.3 / 38.2 | extracted |
| squarer/divider loop phase margin (deg) | ≥ 60 | 67.2 | 68.3 | 63.2 | extracted |
| start-up from 0 V on a VDD ramp | starts | yes | yes | yes | extracted |
| output fold-back above full scale, Ix, Iy to 20 uA (% of the full-scale reading) | ≥ 0 | 0 | 0 | 0 | extracted |
| hysteresis of a current forced into SOD, 0 to 40 uA and back (% of output) | ≤ 1 | 0 | 0 | 0 | extracted |
| return from the output held at 40 uA / from 40 uA forced into SOD (us) | ≤ 2 / printed | 1.14 / 2.85 | 0.98 / 2.45 | 1.35 / 3.28 | extracted |
| trim range, code 0 / code 31 (% of Iz) | ≥ 5 each | −8.33 / +7.81 | −8.33 / +7.81 | −8.33 / +7.81 | schematic |
| trim step error (LSB) | ≤ 0.5 | 0.003 | 0.003 | 0.004 | schematic |
| output noise at (10, 2, 5), 10 Hz to 1 MHz, `.noise` estimate (nA rms) | printed | 13.3 | 13.6 | 13.1 | extracted |
| supply margin below VDD − 50 mV before the supply sensitivity doubles, Iw = 5 and 10 uA (mV) | ≥ 50 | 290 | 135 | 300 | extracted |
| smallest VDS − VDSAT in the stacks under GG, SG and SD3, Iw = 5 and 10 uA (mV) | ≥ 40 | 59 | 65 | 44 | extracted |
| comparator decisions at ±¼ LSB of Iw | 2 of 2 | 2 | 2 | 2 | schematic |
| model against transistors on grid error (% of 20 uA) | ≤ 0.5 | 0.05 | 0.07 | 0.01 | model and extracted |
| model grid error after its own calibration (% of 20 uA) | ≤ 2.5 | 1.78 | 1.88 | 1.69 | model |
| logic testbench failures, unknown outputs after reset | 0, 0 | 0, 0 | | | RTL |
| logic after the stock flow: violations, worst slack slow / fast (ns) | 0, ≥ 0 | 0, 0.57 / 0.12 | | | flow |

Five rows are missed and stand open in `signoff/pending`: the geometric-mean phase margin and the two Iz return rows inside it, the mismatch spread after trim and the falling step. The Iz return into GG is a loop of unity gain at DC whose closed-loop pair at (1, 10) uA is damped only about 0.25. Decoupling VB raised it from about 16 deg, and the note The Iz return into GG rings records the cause that remains (GP, the X follower's output under M4, looks inductive at a few MHz) and thirteen attempts on it; each fell short or broke a row that is met, most often the supply row, which has 3 % left. The followers alone read 72 deg or more. The mismatch sizing and its three attempts are in the note Mismatch sizing of the headroom core, and the budget that remains is in the section Mismatch budget below. The falling step's tail comes from the squarer/divider loop at its lowest output (the note Headroom revision: cascodes under the floating nodes, section Falling step). The largest VDSAT in the stacks, 123 mV for a leg and 95 mV for a cascode at ff_hot, exceeds the 120 and 80 mV that the stacks were budgeted with at ss_cold. Those are printed as stretch rows, while the margin above VDSAT that they leave is met.

## Error before and after trim

The grid error is the worst of the 16 grid points in % of the 20 uA full scale. Calibration removes the gain error at X = Y = Iw, so what is left after trim is the shape of the two loops over the grid. The after-trim figures hold at the temperature and supply at which the IP was calibrated. A die that warms or cools, or a supply that moves, after calibration can exceed 2.5 % FS, so PG must be cycled to calibrate again.

| Corner | Before trim (% FS) | After trim (% FS) | After trim, outputs ≥ 2 uA (% of reading) | Worst point after trim |
|---|---|---|---|---|
| tt | 1.83 | 1.83 | 11.0 at (1, 10) | (2, 1), −1.83 % FS |
| ss_cold | 2.71 | 1.95 | 15.8 at (1, 10) | (2, 1), −1.95 % FS |
| ff_hot | 3.20 | 1.69 | 7.7 at (1, 10) | (10, 5), −1.69 % FS |

These are the operating-point reference of the model testbench, at Iw = 5 uA and the calibrated code, on the extracted core. In % of reading the error is large at small outputs. An output below about 0.3 to 0.5 uA is cut off to zero, because the squarer/divider's output diode stops conducting once the loop asks for less current than its standing sink takes (for example (1, 1, 5), whose ideal output is 0.2 uA, reads −1.0 % FS, that is −100 % of reading, at every corner). Above 2 uA of output the largest error is at (1, 10), where the geometric-mean loop's standing current lifts Iz at unequal inputs.

### Low end

Below about 0.6 uA of output the output is cut off. Each squarer/divider loop device carries a standing current of about 1 uA, which holds the loop's top end within the static error, and the sink under the output diode takes it back out, so the output diode stops conducting once the loop asks for less than that. The grid points whose ideal output is 1 uA or less read, after calibration at tt:

| Point (Ix, Iy, Iw) uA | (1, 1, 5) | (1, 2, 5) | (2, 1, 5) | (2, 2, 5) | (1, 5, 5) | (5, 1, 5) |
|---|---|---|---|---|---|---|
| ideal (uA) | 0.200 | 0.400 | 0.400 | 0.800 | 1.000 | 1.000 |
| output (uA) | 0.018 | 0.009 | 0.046 | 0.560 | 0.985 | 0.977 |

The largest of these errors is 1.96, 1.96 and 1.94 % FS at tt, ss_cold and ff_hot, against the stretch row's 0.25 % FS (half a step of an 8-bit conversion of full scale), and it is also the grid's worst error. Inside the dead zone the output is not monotonic: at Ix = 1 uA, raising Iy from 1 to 2 uA lowers it. A converter that reads this output must treat readings below about 0.7 uA as zero. The transfer testbench sweeps Ix = Iy from 1 to 10 uA at Iw = 10 and 5 uA, and Ix alone at Iy = 1 uA, Iw = 10 uA, at code 16, and the largest ideal output that reads below half its ideal is 0.69, 0.75 and 0.61 uA at tt, ss_cold and ff_hot.

![Output against its ideal, log axes](plots/transfer.png)

The model extends the grid to the whole specified range of Iw. Over Ix and Iy from 1 to 10 uA (12 values each) and Iw from 5 to 10 uA, with the model's own calibration at each Iw (`make linearity`, the model testbench at each corner on the same commit, f6e56ed, after the whole run):

| Corner | Iw (uA) | Code | Before trim (% FS) | After trim (% FS) | After trim, outputs ≥ 2 uA (% of reading) | Largest ideal output cut off (uA) |
|---|---|---|---|---|---|---|
| tt | 5 | 16 | 1.85 | 1.85 | 11.2 | 0.33 |
| tt | 6.25 | 16 | 1.90 | 1.90 | 4.0 | 0.34 |
| tt | 7.5 | 16 | 2.04 | 2.04 | 3.4 | 0.37 |
| tt | 8.75 | 16 | 2.05 | 2.05 | 4.5 | 0.41 |
| tt | 10 | 16 | 2.09 | 2.09 | 4.2 | 0.40 |
| ss_cold | 5 | 17 | 2.80 | 1.97 | 16.0 | 0.33 |
| ss_cold | 6.25 | 18 | 2.27 | 2.00 | 8.7 | 0.34 |
| ss_cold | 7.5 | 18 | 2.14 | 2.09 | 3.5 | 0.37 |
| ss_cold | 8.75 | 18 | 2.23 | 2.18 | 5.0 | 0.41 |
| ss_cold | 10 | 18 | 2.32 | 2.27 | 4.6 | 0.43 |
| ff_hot | 5 | 14 | 3.13 | 1.69 | 7.9 | 0.33 |
| ff_hot | 6.25 | 14 | 1.72 | 1.74 | 3.4 | 0.34 |
| ff_hot | 7.5 | 14 | 1.83 | 1.86 | 3.5 | 0.34 |
| ff_hot | 8.75 | 14 | 1.91 | 1.93 | 4.6 | 0.38 |
| ff_hot | 10 | 14 | 1.87 | 1.91 | 5.7 | 0.36 |

The worst after-trim error over the whole range is 2.27 % FS (ss_cold, Iw = 10 uA). In % of reading, for outputs of 2 uA and more, it is 16.0 % at ss_cold and Iw = 5 uA, at (1, 10); at Iw = 7.5 and 10 uA it stays within 5.7 %. The model's code at Iw = 5 uA agrees with the transistors' at every corner.

The plots are drawn by `doc/plots.py` (`make plots`) from the whole run's folder and the linearity records.

![Grid error before and after trim](plots/grid_error.png)

![Worst error against Iw](plots/error_vs_iw.png)

### Mismatch

| Error at (10, 2, 5) (% of reading) | Transistors, 30 samples at tt | Model, 300 draws, tt | Model, ss_cold | Model, ff_hot |
|---|---|---|---|---|
| before trim, mean and σ | −7.17, 5.15 | 0.45, 7.39 | 1.78, 8.13 | 0.00, 6.35 |
| after trim, mean and σ | +0.59, 1.54 | 0.39, 1.43 | 3.08, 1.71 | −2.12, 1.19 |
| after trim, 3σ band | −4.04 to +5.23 | −3.89 to +4.67 | −2.06 to +8.22 | −5.68 to +1.44 |
| samples railed at code 0 or 31 | 1 of 30 | 9 of 300 | 18 of 300 | 6 of 300 |

The transistor samples are 30 fixed-seed Monte Carlo samples of the whole circuit with the logic at tt; each sample's code is printed in its log, and the codes run from 9 to 31. The one sample at code 31 reads −17.5 % before trim and +1.32 % after; the other 29 give a mean of +0.57 % and σ 1.57 % after trim. These are not the samples of the earlier runs, because the fixed-seed draws fall on other values once the core gains a device. The model draws the kit's threshold mismatch for every device group and calibrates each draw as the logic does. At ss_cold and ff_hot most of the model's mean is the nominal error of (10, 2, 5) after trim, the loops' shape at that point. The row needs the three-sigma band within ±3 %, that is σ ≤ 1.0 % at zero mean, and the note Mismatch sizing of the headroom core records the three attempts and why the remaining groups cannot grow without breaking a settling or stability row.

### Mismatch budget

The model's first-order shares of the error at (10, 2, 5), σ in % of reading, by device group, before and after trim, with each group's devices (units and W/L in um). A group that only carries calibration currents has no share before trim, and a group that the calibration sees on both sides (the Y diode, the W half-scale legs) has almost none after it. From `make budget` on the whole run above.

| Group | Devices | before, tt | before, ss_cold | before, ff_hot | after, tt | after, ss_cold | after, ff_hot |
|---|---|---|---|---|---|---|---|
| geometric-mean loop devices | 4 x pfet_01v8_lvt 20/8 | 3.14 | 3.46 | 2.69 | 0.43 | 0.44 | 0.39 |
| squarer/divider loop devices | 4 x pfet_01v8_lvt 20/8 | 3.93 | 4.39 | 3.34 | 0.28 | 0.28 | 0.25 |
| X diode | 4 x nfet_01v8 12/6 | 0.30 | 0.33 | 0.25 | 0.08 | 0.07 | 0.07 |
| X copy to the follower | 4 x nfet_01v8 12/6 | 1.02 | 1.09 | 0.89 | 0.27 | 0.29 | 0.24 |
| X quarter legs into the sums | 2 x nfet_01v8 12/6 | 1.02 | 1.07 | 0.91 | 0.49 | 0.50 | 0.45 |
| Y diode | 4 x nfet_01v8 8/4 | 0.59 | 0.62 | 0.52 | 0.02 | 0.01 | 0.03 |
| Y copy to the follower | 4 x nfet_01v8 8/4 | 0.87 | 0.92 | 0.77 | 0.26 | 0.29 | 0.22 |
| Y quarter legs into the sums | 2 x nfet_01v8 8/4 | 0.40 | 0.43 | 0.35 | 0.40 | 0.43 | 0.34 |
| Iz generator | 4 x nfet_01v8 8/2 | 3.29 | 3.51 | 2.86 | 0.12 | 0.12 | 0.10 |
| scaled Iz diode and legs | 6 x nfet_01v8 8/4 | 2.03 | 2.17 | 1.77 | 0.06 | 0.06 | 0.05 |
| output generator | 10 x nfet_01v8 4/2 | 3.14 | 3.38 | 2.71 | 0.16 | 0.14 | 0.17 |
| geometric-mean standing sinks | 4 x nfet_01v8 13.9/16 | 0.47 | 0.51 | 0.41 | 0.15 | 0.15 | 0.13 |
| squarer/divider standing sinks | 4 x nfet_01v8 9.2/16 | 0.70 | 0.75 | 0.60 | 0.08 | 0.08 | 0.08 |
| bias reference diode | 4 x nfet_01v8 4/4 | 0.10 | 0.11 | 0.09 | 0.10 | 0.11 | 0.09 |
| W diode | 8 x nfet_01v8 16/8 | 0.22 | 0.24 | 0.19 | 0.22 | 0.24 | 0.19 |
| W half-scale and sum legs | 6 x nfet_01v8 16/8 | 0.83 | 0.89 | 0.72 | 0.07 | 0.07 | 0.07 |
| comparator reference | 8 x nfet_01v8 16/8 + 2 x nfet_01v8 1/3.5 | 0.00 | 0.00 | 0.00 | 0.22 | 0.24 | 0.19 |
| W replica legs to the folds | 8 x nfet_01v8 16/8 | 0.00 | 0.00 | 0.00 | 0.44 | 0.47 | 0.38 |
| PMOS folds | 6 x pfet_01v8 32/8 | 0.00 | 0.00 | 0.00 | 0.76 | 0.81 | 0.67 |
| trim DAC | 46 x pfet_01v8 5.3/4 | 1.23 | 1.33 | 1.06 | 0.03 | 0.03 | 0.02 |
| output mirror | 3 x pfet_01v8 32/2 | 1.46 | 1.57 | 1.29 | 0.01 | 0.01 | 0.02 |
| root sum of squares | | 7.66 | 8.34 | 6.60 | 1.32 | 1.40 | 1.18 |

The root sum of squares is the first-order estimate; the draws above also hold the second-order terms and the quantisation of the code (one step is 1.04 % of reading, σ 0.30 %). After trim the largest groups are the PMOS folds, the X and Y quarter legs into the sums, the W replica legs and the geometric-mean loop devices.

## Dynamics and supply

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| supply current at (5, 5, 5) (uA) | 137 | | |
| calibration time from PG (us) | 9.05 | 9.05 | 9.05 |
| Ix step 1 to 10 uA / 10 to 1 uA, settling to 1 % (us) | | 1.35 / 2.47 | |
| geometric-mean / squarer-divider phase margin (deg) | 28.4 / 67.2 | 29.7 / 68.3 | 27.3 / 63.2 |
| output ripple, 50 mV at 1 MHz (% p-p of 10 uA) | 1.17 | 1.32 | 1.00 |
| \|ΔIout/ΔVDD\| at 1 kHz / worst to 2 MHz (uA/V) | 0.74 / 1.33 | 0.82 / 1.46 | 0.67 / 1.20 |

Both steps start the wrong way, because the Iz generator subtracts (Ix + Iy)/4 at once while the loop's sum node lags. At ss_cold the rising step first lowers the output by 17.9 % of its reading before the step, about 0.33 us after it, and the falling step first raises it by 8.4 %, about 0.17 us after it. A converter's sampling instant must be placed after the settling time, which covers both.

The supply sensitivity rises by about 5 dB from its 1 kHz floor to its worst point near 630 kHz, at every corner.

![Supply rejection against frequency](plots/supply_rejection.png)

![Ix step at ss_cold](plots/ix_step.png)

## Noise

The output noise at (10, 2, 5) and code 16, integrated from 10 Hz to 1 MHz, is an estimate from `.noise`. ngspice has no periodic noise analysis, so the clocked comparator and the calibration logic are outside it, and the IP is taken in normal mode with the trim held.

| Output noise (nA rms) | tt | ss_cold | ff_hot |
|---|---|---|---|
| `.noise` on the whole IP | 13.3 | 13.6 | 13.1 |
| model, thermal and flicker of loop devices, feeders and mirror legs | 13.6 | 13.8 | 13.3 |
| model, thermal part / flicker part | 11.6 / 7.1 | 11.5 / 7.6 | 11.6 / 6.5 |

The largest model sources at tt are the squarer/divider's output diode units (4.5 nA), the Iz output copy (3.8 nA), the half-scale W copy (3.4 nA) and the AZ units (2.8 nA each).

## Four channels (putratio4)

`putratio4` normalises four column currents against one shared Iw. Each channel is the single channel `putratio` as it stands, with its own bias, input steering, core, trim DAC, output mirror and comparator, so the single channel's figures carry over. The reference splitter `ref_split` takes IW and IBIAS into one cascoded NMOS diode each, folds them through a cascoded PMOS diode, and sources four cascoded PMOS copies of each into the channels' IW and IBIAS pins. Nothing trims the Iw copies, so they match from area (four 32/20 um pfet_01v8 units a copy, W/L = 6.4 so that the fold's VSG stays at 1.30 V at 10 uA and ss_cold). The splitter's cascode bias is made from IBIAS, so the Iw copies need IBIAS present. The calibration logic is `cal_sar` with four channels: one sequencer and bit counter, shared HOLD and STROBE, and per channel a CAL line, a comparator input, a code register, a RAIL flag and a calibrated flag, so the four searches run in parallel. Power-down and channel enable are not built yet.

| Pin | Type | Function |
|---|---|---|
| VDD, VSS | supply | as the single channel |
| IW | current in | shared Iw, 5 to 10 uA into the pin |
| IBIAS | current in | shared 5 uA bias reference into the pin |
| IXk, IYk, IOUTk (k = 0 to 3) | current in, in, out | channel k's inputs and output, as the single channel's |
| CALk, Tk (five bits, T4_k the MSB) | logic in | channel k's calibration line and trim code |
| HOLD, STROBE | logic in | shared by the four comparators |
| CMPk | logic out | channel k's comparator |
| IWOK | logic out | channel 0's Iw presence, which stands for all four |

The four-channel logic `cal_sar` with `CHANNELS = 4` takes CLK, PG, CMP[3:0] and IWOK, and drives CAL[3:0], HOLD, STROBE, TRIM[19:0] (channel k in bits 5k + 4 to 5k), DONE and RAIL[3:0].

Every four-channel testbench feeds VDD and VSS through 5 Ohm each, which stands for the pad, bond wire and grid that the channels share, and every testbench in which calibration acts runs the logic through d_cosim. The figures below come from one whole run, `signoff run signoff/putratio4.toml` of 2026-12-25 at commit db48158, which ended SIGNOFF OPEN: 11 of 19 rows met, the eight missed rows stand in `signoff/pending`, and the planted fault was caught.

| Figure | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| channel 0: grid error after the parallel calibration, Iw = 5 uA (% of 20 uA) | ≤ 2.5 | 1.93 | 3.16 | 3.11 | extracted, with logic |
| channel 1: grid error after the parallel calibration, Iw = 5 uA (% of 20 uA) | ≤ 2.5 | 1.97 | 3.03 | 3.11 | extracted, with logic |
| channel 2: grid error after the parallel calibration, Iw = 5 uA (% of 20 uA) | ≤ 2.5 | 1.97 | 3.48 | 3.11 | extracted, with logic |
| channel 3: grid error after the parallel calibration, Iw = 5 uA (% of 20 uA) | ≤ 2.5 | 1.97 | 3.88 | 3.11 | extracted, with logic |
| calibrated code, channels 0 / 1 / 2 / 3 | | 16 / 16 / 16 / 16 | 18 / 18 / 18 / 18 | 16 / 16 / 16 / 16 | extracted, with logic |
| calibration time from PG to DONE (us) | ≤ 10 | 14.95 | 15.36 | 14.25 | extracted, with logic |
| crosstalk: channel 0's Ix stepped 1 to 10 uA, largest move of another channel from 1 us after the step (% of its reading) | ≤ 1 | 0.037 | 0.017 | 0.160 | extracted |
| gain spread at (10, 2, 5), model, 150 disjoint pairs of its 300 draws: σ / 3σ of the difference (% of reading) | 3σ ≤ 3 | 2.01 / 6.34 | 2.47 / 7.66 | 1.56 / 4.93 | model |
| gain spread at (10, 2, 5), transistors, 10 samples: mean, σ and 3σ band of the difference, channels 0 and 1 / 2 and 3 (% of reading) | 3σ within ±3 | +0.64, 2.83, −7.86 to +9.15 / −0.67, 2.19, −7.26 to +5.91 | | | extracted, with logic |
| supply current at (5, 5, 5) on every channel, input and reference currents excluded (uA) | ≤ 600 at tt | 599.1 | | | extracted |
| splitter headroom at VDD − 50 mV, Iw = 10 uA: smallest VDS − VDSAT of an Iw / IBIAS copy or cascode (mV) | ≥ 0 at ss_cold | 422 / 416 | 303 / 346 | 430 / 370 | extracted |
| largest less smallest of the four nominal Iw copies (% of Iw) | ≤ 0.1 | < 1e-8 | < 1e-8 | < 1e-8 | extracted |
| mean Iw copy over IW at Iw = 10 uA | | 0.99985 | 0.99949 | 1.00022 | extracted |
| σ of an Iw copy's deviation from the mean of the four, 200 samples (% of Iw) | ≤ 0.1 | 0.085 | | | schematic |
| splitter's own supply current at Iw = 10 uA, beyond the copies it sources (uA) | | 17.6 | 17.6 | 17.6 | extracted |
| four-channel logic testbench failures, unknown outputs after reset | 0, 0 | 0, 0 | | | RTL |
| four-channel logic after the stock flow: violations, worst slack slow / fast (ns) | 0, ≥ 0 | 0, 0.51 / 0.11 | | | flow |

The supply current meets its limit by 0.9 uA. The copies that the splitter sources into the channels' IW and IBIAS pins now come from VDD (40 uA at (5, 5, 5)), and the splitter's own legs draw 12.6 uA at Iw = 5 uA. Measured alone, a channel (137.3 uA) four times over and the splitter add to about 602 uA, and the whole draws 599.1 uA in its testbench.

The calibration time is missed at every corner and the grid error at ss_cold and ff_hot, and both stand in `signoff/pending`. The search starts about 6 us after PG, because the splitter's Iw copies come up slowly from a cold start, and it runs while they still settle, so the codes land one and two steps from the single channel's at ss_cold and ff_hot. Started from a settled splitter the channels find the single channel's code at ff_hot but still one step above it at ss_cold, for a reason not yet known (the note Four-channel chain: slow start of the splitter). At tt the codes and the grid error agree with the single channel's.

The gain spread between channels is missed and stands in `signoff/pending`. The difference of two channels' errors has σ close to √2 times one channel's after-trim σ (1.43 % at tt in the model), so the row follows the single channel's mismatch after trim (section Mismatch budget). The 10 transistor samples give σ of the difference of 2.83 and 2.19 %, against the model's 2.01 % at tt, with codes from 4 to 31 on the four channels and two of the 40 at code 31. The splitter's Iw copies add 0.085 % per channel, which the model's draws do not hold. The splitter's common gain, the mean Iw copy against IW, has σ 0.30 % in the same 200 samples, and it moves all four channels together.

## Layout

The core (both loops, their feeders and compensation, the VB decoupling capacitor, the standing-current sinks, every mirror unit and sum leg, the Iw replica legs and the Iz and output generators) is drawn by `layout/core.py` in 140,630 um², with 8.1 pF of extracted wiring capacitance (the sum of the 577 capacitors of the Magic extraction). `signoff run signoff/core.toml` of 2026-12-25 at commit db48158 found zero DRC errors in KLayout and Magic and an LVS match (SIGNOFF PASS). Every unit array of the core, the W, X and standing-sink arrays that grew in this revision among them, is placed point-symmetric about its own centre (common centroid), with a dummy at each row end, and the two loops' devices are interleaved A B B A; the core's own DC testbench reads a geometric-mean departure of 6.51, 9.06 and 4.71 % at tt, ss_cold and ff_hot against its 13 %.

![Drawn core](plots/drawn_core.png)
