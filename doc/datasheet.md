# putratio datasheet

putratio is a current-mode multiplier/divider for SKY130 that gives Iout = Ix·Iy/Iw and trims its own gain at power-up. It normalises column currents of an analog compute array before they are digitised and runs from the 1.8 V rail that it shares with digital logic. A geometric-mean translinear loop makes Iz = sqrt(Ix·Iy), a 5-bit trim DAC scales its copy by α = (176 + code)/192, and a squarer/divider loop returns (α·Iz)²/Iw through a 1:2 output mirror. At power-good the calibration logic (`cal_sar`) feeds X and Y with copies of Iw, steers the output onto a current comparator against a copy of Iw plus about Iw/190, and searches the code by successive approximation. The extra Iw/190 is half a trim step of the reading, so the search rounds.

Every figure below comes from one whole sign-off run, `signoff run signoff/putratio.toml` of 2026-12-24 at commit 99b1188 (SIGNOFF OPEN), unless a row names another run. The drawn core is simulated from its Magic extraction (capacitance only) in every testbench that contains it, and the other blocks from their schematic netlists with junction areas and estimated wire loads. signoff labels these rows "on the schematic", because only the core has a layout. A source marked "model" is the Python model fitted to block runs of the same run and corner.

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
| grid error after calibration, Ix, Iy in {1, 2, 5, 10} uA, Iw = 5 uA (% of 20 uA) | ≤ 2.5 | 1.94 | 2.14 | 2.05 | extracted, with logic |
| grid error after calibration, the same grid from operating points (% of 20 uA) | | 1.88 | 2.14 | 2.06 | extracted |
| grid error before calibration, code 16 (% of 20 uA) | | 5.53 | 2.89 | 14.55 | extracted |
| calibrated trim code | | 12 | 17 | 7 | extracted, with logic |
| calibration time from PG (us) | ≤ 10 | 9.05 | 9.05 | 9.05 | extracted, with logic |
| error at (10, 2, 5) after trim, 30 samples, mean and 3σ band (% of reading) | 3σ within ±3 | +0.52, −5.90 to +6.95 | | | extracted, with logic |
| error at (10, 2, 5) before trim, 30 samples, mean and 3σ band (% of reading) | printed | +1.53, −24.5 to +27.6 | | | extracted, with logic |
| output ripple, 50 mV at 1 MHz on VDD, 10 uA reading (% p-p) | ≤ 2 | 2.72 | 2.71 | 2.35 | extracted |
| largest \|ΔIout/ΔVDD\| from 1 kHz to 2 MHz (uA/V) | ≤ 1.5 | 3.03 | 3.16 | 2.74 | extracted |
| Ix step 1 to 10 uA at Iy = Iw = 5 uA, settling to 1 % (us) | ≤ 1.5 at ss_cold | | 1.12 | | extracted |
| supply current at (5, 5, 5), inputs excluded (uA) | ≤ 250 at tt | 132 | | | extracted |
| geometric-mean loop phase margin (deg) | ≥ 60 | 66.9 | 69.2 | 65.6 | extracted |
| squarer/divider loop phase margin (deg) | ≥ 60 | 60.3 | 62.7 | 61.6 | extracted |
| start-up from 0 V on a VDD ramp | starts | yes | yes | yes | extracted |
| trim range, code 0 / code 31 (% of Iz) | ≥ 5 each | −8.33 / +7.81 | −8.33 / +7.81 | −8.33 / +7.81 | schematic |
| trim step error (LSB) | ≤ 0.5 | 0.003 | 0.003 | 0.004 | schematic |
| output noise at (10, 2, 5), 10 Hz to 1 MHz, `.noise` estimate (nA rms) | printed | 13.9 | 13.6 | 14.0 | extracted |
| supply margin below VDD − 50 mV before the supply sensitivity doubles (mV) | ≥ 50 | 210 | 55 | 295 | extracted |
| comparator decisions at ±¼ LSB of Iw | 2 of 2 | 2 | 2 | 2 | schematic |
| model against transistors on grid error (% of 20 uA) | ≤ 0.5 | 0.09 | 0.01 | 0.16 | model and extracted |
| model grid error after its own calibration (% of 20 uA) | ≤ 2.5 | 1.79 | 2.13 | 2.22 | model |
| logic testbench failures, unknown outputs after reset | 0, 0 | 0, 0 | | | RTL |
| logic after the stock flow: violations, worst slack slow / fast (ns) | 0, ≥ 0 | 0, 0.52 / 0.11 | | | flow |

Three rows are missed and stand open in `signoff/pending`: the mismatch spread after trim, the output ripple and the supply rejection. The ripple and the supply rejection share one cause, a floor of 2.4 to 3.2 uA/V in the output's supply sensitivity, which the notes Core revision: headroom, floating gate legs and supply path and Supply ripple attempts trace to the cascode under GG and the squarer/divider's uncascoded sum legs.

## Error before and after trim

The grid error is the worst of the 16 grid points in % of the 20 uA full scale. Calibration removes the gain error at X = Y = Iw, so what is left after trim is the shape of the two loops over the grid.

| Corner | Before trim (% FS) | After trim (% FS) | After trim, outputs ≥ 2 uA (% of reading) | Worst point after trim |
|---|---|---|---|---|
| tt | 5.53 | 1.88 | 11.5 at (1, 10) | (2, 1), −1.88 % FS |
| ss_cold | 2.89 | 2.14 | 21.4 at (1, 10) | (1, 10), +2.14 % FS |
| ff_hot | 14.55 | 2.06 | 8.6 at (1, 10) | (10, 10), +2.06 % FS |

These are the operating-point reference of the model testbench, at Iw = 5 uA and the calibrated code, on the extracted core. In % of reading the error is large at small outputs. An output below about 0.3 to 0.5 uA is cut off to zero, because the squarer/divider's output diode stops conducting once the loop asks for less current than its standing sink takes (for example (1, 1, 5), whose ideal output is 0.2 uA, reads −1.0 % FS, that is −100 % of reading, at every corner). Above 2 uA of output the largest error is at (1, 10), where the geometric-mean loop's standing current lifts Iz at unequal inputs.

The model extends the grid to the whole specified range of Iw. Over Ix and Iy from 1 to 10 uA (12 values each) and Iw from 5 to 10 uA, with the model's own calibration at each Iw (`make linearity`, model runs of the same revision):

| Corner | Iw (uA) | Code | Before trim (% FS) | After trim (% FS) | After trim, outputs ≥ 2 uA (% of reading) | Largest ideal output cut off (uA) |
|---|---|---|---|---|---|---|
| tt | 5 | 12 | 5.55 | 1.82 | 10.9 | 0.33 |
| tt | 7.5 | 13 | 2.13 | 2.22 | 2.1 | 0.45 |
| tt | 10 | 14 | 1.96 | 2.01 | 3.2 | 0.36 |
| ss_cold | 5 | 17 | 2.96 | 2.13 | 21.3 | 0.40 |
| ss_cold | 7.5 | 17 | 2.42 | 2.40 | 5.4 | 0.48 |
| ss_cold | 10 | 18 | 2.40 | 2.32 | 5.0 | 0.46 |
| ff_hot | 5 | 7 | 14.60 | 2.22 | 7.9 | 0.26 |
| ff_hot | 7.5 | 9 | 4.48 | 1.86 | 2.3 | 0.37 |
| ff_hot | 10 | 11 | 2.89 | 1.89 | 4.5 | 0.36 |

The worst after-trim error over the whole range is 2.45 % FS (ss_cold, Iw = 8.75 uA). The rows at 6.25 and 8.75 uA are in `build/linearity/summary.csv` after `make linearity`. Its model runs fit the same figures as the model testbench of the whole run (the same codes, offsets and grid errors at each corner).

The plots are drawn by `doc/plots.py` (`make plots`) from the whole run's folder and the linearity records.

![Grid error before and after trim](plots/grid_error.png)

![Worst error against Iw](plots/error_vs_iw.png)

### Mismatch

| Error at (10, 2, 5) (% of reading) | Transistors, 30 samples at tt | Model, 300 draws, tt | Model, ss_cold | Model, ff_hot |
|---|---|---|---|---|
| before trim, mean and σ | 1.53, 8.68 | 4.35, 8.36 | 2.90, 8.88 | 6.56, 7.45 |
| after trim, mean and σ | 0.52, 2.14 | 0.22, 1.96 | 3.63, 2.13 | −2.53, 2.17 |
| after trim, \|mean\| + 3σ | 6.95 | 6.10 | 10.01 | 9.05 |
| samples railed at code 0 or 31 | 3 of 30 | 18 of 300 | 18 of 300 | 39 of 300 |

The model draws the kit's threshold mismatch for every device group and calibrates each draw as the logic does. Its after-trim spread is an estimate. The largest first-order shares at tt are the single X quarter legs into the sums (0.52 % each), the W replica legs and the folded calibration copies (0.31 to 0.46 % each) and the comparator reference (0.33 %).

## Dynamics and supply

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| supply current at (5, 5, 5) (uA) | 132 | | |
| calibration time from PG (us) | 9.05 | 9.05 | 9.05 |
| Ix step settling to 1 % (us) | | 1.12 | |
| geometric-mean / squarer-divider phase margin (deg) | 66.9 / 60.3 | 69.2 / 62.7 | 65.6 / 61.6 |
| output ripple, 50 mV at 1 MHz (% p-p of 10 uA) | 2.72 | 2.71 | 2.35 |
| worst \|ΔIout/ΔVDD\| to 2 MHz (uA/V) | 3.03 | 3.16 | 2.74 |

![Supply rejection against frequency](plots/supply_rejection.png)

![Ix step at ss_cold](plots/ix_step.png)

## Noise

The output noise at (10, 2, 5) and code 16, integrated from 10 Hz to 1 MHz, is an estimate from `.noise`. ngspice has no periodic noise analysis, so the clocked comparator and the calibration logic are outside it, and the IP is taken in normal mode with the trim held.

| Output noise (nA rms) | tt | ss_cold | ff_hot |
|---|---|---|---|
| `.noise` on the whole IP | 13.9 | 13.6 | 14.0 |
| model, thermal and flicker of loop devices, feeders and mirror legs | 13.8 | 13.6 | 13.9 |
| model, thermal part / flicker part | 11.3 / 8.0 | 10.9 / 8.3 | 11.8 / 7.4 |

The largest model sources at tt are the squarer/divider's output diode units, the half-scale W copy, and the X and Y input copies (3.2 to 4.4 nA each).

## Layout

The core (both loops, their feeders and compensation, the standing-current sinks, every mirror unit and sum leg, the Iw replica legs and the Iz and output generators) is drawn by `layout/core.py` in 67,005 um². `signoff run signoff/core.toml` finds zero DRC errors in KLayout and Magic and an LVS match.

![Drawn core](plots/drawn_core.png)
