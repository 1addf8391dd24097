# putratio datasheet

putratio is a current-mode multiplier/divider for SKY130 that gives Iout = Ix·Iy/Iw and trims its own gain at power-up. It normalises column currents of an analog compute array before they are digitised and runs from the 1.8 V rail that it shares with digital logic. A geometric-mean translinear loop makes Iz = sqrt(Ix·Iy), a 5-bit trim DAC scales its copy by α = (176 + code)/192, and a squarer/divider loop returns (α·Iz)²/Iw through a 1:2 output mirror. At power-good the calibration logic (`cal_sar`) feeds X and Y with copies of Iw, steers the output onto a current comparator against a copy of Iw plus about Iw/190, and searches the code by successive approximation. The extra Iw/190 is half a trim step of the reading, so the search rounds.

Every figure below comes from one whole sign-off run, `signoff run signoff/putratio.toml` of 2026-12-24 at commit 0b25344 (SIGNOFF FAIL only because `signoff/pending` still listed the two supply rows that the run met; they have since been removed), unless a row names another run. The drawn core is simulated from its Magic extraction (capacitance only) in every testbench that contains it, and the other blocks from their schematic netlists with junction areas and estimated wire loads. signoff labels these rows "on the schematic", because only the core has a layout. A source marked "model" is the Python model fitted to block runs of the same run and corner.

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

The calibration logic `cal_sar` takes CLK (10 MHz), PG (asynchronous, low resets), CMP and IWOK, and drives CAL, HOLD, STROBE, TRIM[4:0], DONE and RAIL. It allows 16 clock cycles for each bit.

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

The corners are tt (1.80 V, 27 °C), ss_cold (ss, 1.71 V, 0 °C, resistors and capacitors high) and ff_hot (ff, 1.89 V, 85 °C, resistors and capacitors low). The testbenches feed every input from an ideal source in parallel with 1 GOhm and 1 pF, and hold IOUT at 0.9 V through 1 kOhm.

## Results

| Figure | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| grid error after calibration, Ix, Iy in {1, 2, 5, 10} uA, Iw = 5 uA (% of 20 uA) | ≤ 2.5 | 1.96 | 1.96 | 1.94 | extracted, with logic |
| grid error after calibration, the same grid from operating points (% of 20 uA) | | 1.86 | 1.84 | 1.88 | extracted |
| grid error before calibration, code 16 (% of 20 uA) | | 1.86 | 2.47 | 2.24 | extracted |
| calibrated trim code | | 16 | 18 | 14 | extracted, with logic |
| largest drift of a grid reading over its last 1 us (% of 20 uA) | ≤ 0.05 | 0.029 | 0.029 | 0.035 | extracted, with logic |
| calibration time from PG (us) | ≤ 10 | 9.05 | 9.06 | 9.05 | extracted, with logic |
| error at (10, 2, 5) after trim, 30 samples, mean and 3σ band (% of reading) | 3σ within ±3 | −0.40, −6.35 to +5.55 | | | extracted, with logic |
| error at (10, 2, 5) before trim, 30 samples, mean and 3σ band (% of reading) | printed | −7.30, −26.4 to +11.8 | | | extracted, with logic |
| output ripple, 50 mV at 1 MHz on VDD, 10 uA reading (% p-p) | ≤ 2 | 1.25 | 1.38 | 1.07 | extracted |
| largest \|ΔIout/ΔVDD\| from 1 kHz to 2 MHz (uA/V) | ≤ 1.5 | 1.33 | 1.46 | 1.20 | extracted |
| \|ΔIout/ΔVDD\| at 1 kHz (uA/V) | ≤ 1.0 | 0.74 | 0.82 | 0.67 | extracted |
| Ix step 1 to 10 uA at Iy = Iw = 5 uA, settling to 1 % (us) | ≤ 1.5 at ss_cold | | 1.34 | | extracted |
| Ix step 10 to 1 uA at Iy = Iw = 5 uA, settling to 1 % (us) | ≤ 1.5 at ss_cold | | 2.42 | | extracted |
| supply current at (5, 5, 5), inputs excluded (uA) | ≤ 250 at tt | 132 | | | extracted |
| geometric-mean loop phase margin (deg) | ≥ 60 | 71.9 | 92.7 | 68.7 | extracted |
| squarer/divider loop phase margin (deg) | ≥ 60 | 66.9 | 67.7 | 63.8 | extracted |
| start-up from 0 V on a VDD ramp | starts | yes | yes | yes | extracted |
| output at Ix = Iy = 20 uA, Iw = 5 uA, no fold-back (uA) | ≥ full scale | 53.7 | 53.4 | 52.4 | extracted |
| hysteresis of a current forced into SOD, 0 to 40 uA and back (% of output) | ≤ 1 | 0 | 0 | 0 | extracted |
| return from the output held at 40 uA / from 40 uA forced into SOD (us) | ≤ 2 / printed | 1.12 / 2.85 | 0.98 / 2.44 | 1.30 / 3.26 | extracted |
| trim range, code 0 / code 31 (% of Iz) | ≥ 5 each | −8.33 / +7.81 | −8.33 / +7.81 | −8.33 / +7.81 | schematic |
| trim step error (LSB) | ≤ 0.5 | 0.003 | 0.003 | 0.004 | schematic |
| output noise at (10, 2, 5), 10 Hz to 1 MHz, `.noise` estimate (nA rms) | printed | 14.2 | 14.3 | 14.0 | extracted |
| supply margin below VDD − 50 mV before the supply sensitivity doubles (mV) | ≥ 50 | 295 | 135 | 300 | extracted |
| smallest VDS − VDSAT in the stacks under GG, SG and SD3 (mV) | ≥ 40 | 59 | 64 | 44 | extracted |
| comparator decisions at ±¼ LSB of Iw | 2 of 2 | 2 | 2 | 2 | schematic |
| model against transistors on grid error (% of 20 uA) | ≤ 0.5 | 0.05 | 0.06 | 0.01 | model and extracted |
| model grid error after its own calibration (% of 20 uA) | ≤ 2.5 | 1.80 | 1.78 | 1.89 | model |
| logic testbench failures, unknown outputs after reset | 0, 0 | 0, 0 | | | RTL |
| logic after the stock flow: violations, worst slack slow / fast (ns) | 0, ≥ 0 | 0, 0.52 / 0.11 | | | flow |

Two rows are missed and stand open in `signoff/pending`: the mismatch spread after trim and the falling step. The falling step's tail comes from the squarer/divider loop at its lowest output (the note Headroom revision: cascodes under the floating nodes, section Falling step). The largest VDSAT in the stacks, 123 mV for a leg and 95 mV for a cascode at ff_hot, exceeds the 120 and 80 mV that the stacks were budgeted with at ss_cold. Those are printed as stretch rows, while the margin above VDSAT that they leave is met.

## Error before and after trim

The grid error is the worst of the 16 grid points in % of the 20 uA full scale. Calibration removes the gain error at X = Y = Iw, so what is left after trim is the shape of the two loops over the grid.

| Corner | Before trim (% FS) | After trim (% FS) | After trim, outputs ≥ 2 uA (% of reading) | Worst point after trim |
|---|---|---|---|---|
| tt | 1.86 | 1.86 | 10.8 at (1, 10) | (2, 1), −1.86 % FS |
| ss_cold | 2.47 | 1.84 | 15.5 at (1, 10) | (2, 1), −1.84 % FS |
| ff_hot | 2.24 | 1.88 | 9.3 at (1, 10) | (10, 5), −1.88 % FS |

These are the operating-point reference of the model testbench, at Iw = 5 uA and the calibrated code, on the extracted core. In % of reading the error is large at small outputs. An output below about 0.3 to 0.5 uA is cut off to zero, because the squarer/divider's output diode stops conducting once the loop asks for less current than its standing sink takes (for example (1, 1, 5), whose ideal output is 0.2 uA, reads −1.0 % FS, that is −100 % of reading, at every corner). Above 2 uA of output the largest error is at (1, 10), where the geometric-mean loop's standing current lifts Iz at unequal inputs.

The model extends the grid to the whole specified range of Iw. Over Ix and Iy from 1 to 10 uA (12 values each) and Iw from 5 to 10 uA, with the model's own calibration at each Iw (`make linearity`, model runs of the same revision):

| Corner | Iw (uA) | Code | Before trim (% FS) | After trim (% FS) | After trim, outputs ≥ 2 uA (% of reading) | Largest ideal output cut off (uA) |
|---|---|---|---|---|---|---|
| tt | 5 | 16 | 1.88 | 1.88 | 11.0 | 0.33 |
| tt | 7.5 | 16 | 2.05 | 2.05 | 3.7 | 0.37 |
| tt | 10 | 16 | 2.09 | 2.09 | 4.7 | 0.36 |
| ss_cold | 5 | 18 | 2.56 | 1.86 | 15.8 | 0.33 |
| ss_cold | 7.5 | 18 | 2.08 | 2.02 | 3.2 | 0.37 |
| ss_cold | 10 | 18 | 2.13 | 2.08 | 3.9 | 0.36 |
| ff_hot | 5 | 14 | 2.17 | 1.90 | 9.5 | 0.33 |
| ff_hot | 7.5 | 14 | 1.96 | 2.02 | 3.7 | 0.37 |
| ff_hot | 10 | 14 | 2.04 | 2.09 | 6.8 | 0.36 |

The worst after-trim error over the whole range is 2.09 % FS (tt and ff_hot, Iw = 10 uA). The rows at 6.25 and 8.75 uA are in `build/linearity/summary.csv` after `make linearity`, whose model runs were made on the same revision as the whole run and give the same codes.

The plots are drawn by `doc/plots.py` (`make plots`) from the whole run's folder and the linearity records.

![Grid error before and after trim](plots/grid_error.png)

![Worst error against Iw](plots/error_vs_iw.png)

### Mismatch

| Error at (10, 2, 5) (% of reading) | Transistors, 30 samples at tt | Model, 300 draws, tt | Model, ss_cold | Model, ff_hot |
|---|---|---|---|---|
| before trim, mean and σ | −7.30, 6.38 | 0.16, 8.46 | 0.98, 9.17 | 0.41, 7.40 |
| after trim, mean and σ | −0.40, 1.98 | 0.04, 2.14 | 2.17, 2.51 | −1.80, 1.67 |
| after trim, \|mean\| + 3σ | 6.35 | 6.44 | 9.70 | 6.81 |
| samples railed at code 0 or 31 | 1 of 30 | 16 of 300 | 28 of 300 | 10 of 300 |

The model draws the kit's threshold mismatch for every device group and calibrates each draw as the logic does. Its after-trim spread is an estimate. The largest first-order shares after trim at tt are the W replica legs (0.62 % each), the X copies into the sums (0.53 % each), the geometric-mean Y sink (0.54 %) and the W reference and calibration diodes (0.44 % each).

## Dynamics and supply

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| supply current at (5, 5, 5) (uA) | 132 | | |
| calibration time from PG (us) | 9.05 | 9.06 | 9.05 |
| Ix step 1 to 10 uA / 10 to 1 uA, settling to 1 % (us) | | 1.34 / 2.42 | |
| geometric-mean / squarer-divider phase margin (deg) | 71.9 / 66.9 | 92.7 / 67.7 | 68.7 / 63.8 |
| output ripple, 50 mV at 1 MHz (% p-p of 10 uA) | 1.25 | 1.38 | 1.07 |
| \|ΔIout/ΔVDD\| at 1 kHz / worst to 2 MHz (uA/V) | 0.74 / 1.33 | 0.82 / 1.46 | 0.67 / 1.20 |

The supply sensitivity rises by about 5 dB from its 1 kHz floor to its worst point near 650 kHz, at every corner.

![Supply rejection against frequency](plots/supply_rejection.png)

![Ix step at ss_cold](plots/ix_step.png)

## Noise

The output noise at (10, 2, 5) and code 16, integrated from 10 Hz to 1 MHz, is an estimate from `.noise`. ngspice has no periodic noise analysis, so the clocked comparator and the calibration logic are outside it, and the IP is taken in normal mode with the trim held.

| Output noise (nA rms) | tt | ss_cold | ff_hot |
|---|---|---|---|
| `.noise` on the whole IP | 14.2 | 14.3 | 14.0 |
| model, thermal and flicker of loop devices, feeders and mirror legs | 14.5 | 14.7 | 14.3 |
| model, thermal part / flicker part | 11.7 / 8.6 | 11.5 / 9.1 | 11.9 / 7.9 |

The largest model sources at tt are the squarer/divider's output diode units (4.5 nA), the half-scale W copy and the Iz copy (3.8 nA each) and the X input copy (3.1 nA).

## Layout

The core (both loops, their feeders and compensation, the standing-current sinks, every mirror unit and sum leg, the Iw replica legs and the Iz and output generators) is drawn by `layout/core.py` in 108,349 um². `signoff run signoff/core.toml` finds zero DRC errors in KLayout and Magic and an LVS match.

![Drawn core](plots/drawn_core.png)
