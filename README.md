# putratio

putratio is a current-mode multiplier/divider for SKY130, Iout = Ix·Iy/Iw, that trims its own gain at power-up. It normalises column currents of an analog compute array before they are digitised and runs from the same noisy 1.8 V rail as the digital logic beside it. Ix and Iy span 1 to 10 uA, Iw 5 to 10 uA, and Iout stays within 20 uA.

Two up-down MOS translinear loops do the work, after López-Martín and Carlosena (Current-Mode Multiplier/Divider Circuits Based on the MOS Translinear Principle, Section 4.B). The geometric-mean loop makes Iz = sqrt(Ix·Iy), a 5-bit trim DAC scales its copy by α = (176 + code)/192, and the squarer/divider loop returns (α·Iz)²/Iw. At power-good the calibration logic feeds X and Y with copies of Iw, steers the output into a current comparator and runs a successive-approximation search on the code against a reference of Iw plus about Iw/190. The extra Iw/190 is half a trim step of the reading, so the search rounds to the nearest code.

```
        IX ──►[mirror_in X]──XIN──┐                                            trim[4:0]
        IY ──►[mirror_in Y]──YIN──┤  (cal: folded Iw copies from mirror_w)        │
                                  ▼                                               ▼
 ┌─ core (drawn) ──────────────────────────────────────────┐             [trim_dac  α = (176+code)/192]
 │ input and W mirror units, sum legs, Iw replica legs      │──Iz────────►        │
 │ geometric-mean loop ──Iz generator                       │◄──α·Iz──AZ──────────┘
 │ squarer/divider loop ──Iout/2 generator                  │──Iout/2──►[mirror_out 1:2]──► IOUT
 └──────────────────────────────────────────────────────────┘                     │ cal
        IW ──►(core W mirror)──replica legs──►[mirror_w fold, switch]──Iw + Iw/190──►[comparator]──CMP──►[cal_sar]
     IBIAS ──►[bias]──VB, VBS, VCL, VCP, VBP, VMID, standing currents                                      │
   CLK, PG ─────────────────────────────────────────────────────────────────────────────────────────►[cal_sar]──► CAL, HOLD, STROBE, T[4:0], DONE, RAIL
```

## Results

From one whole `signoff run signoff/putratio.toml` of this revision (2026-12-25, commit db48158), which ended SIGNOFF OPEN: 28 of 33 rows met, and the five missed rows are those in `signoff/pending`. The datasheet gives every figure with its source, each error before and after trim, the mismatch budget and the main curves. The drawn core is simulated from its Magic extraction (capacitance only) in every testbench, and the other blocks from their schematic netlists with junction areas and estimated wire loads. The mismatch rows come from 30 fixed-seed samples at tt. The core's own configuration, `signoff run signoff/core.toml`, passes (2026-12-25, on the same commit): zero DRC errors in KLayout and Magic, LVS match, 140,630 um² and 8.1 pF of extracted wiring capacitance.

| Figure | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| grid error after calibration, whole circuit with logic (% of 20 uA) | ≤ 2.5 | 1.96 | 1.96 | 1.94 | met |
| calibrated trim code | | 16 | 17 | 14 | |
| largest drift of a grid reading over its last 1 us (% of 20 uA) | ≤ 0.05 | 0.028 | 0.032 | 0.036 | met |
| calibration time after PG (us) | ≤ 10 | 9.05 | 9.05 | 9.05 | met |
| error at (10, 2, 5) after trim, 3σ band (% of reading) | within ±3 | −4.04 to +5.23 | | | pending |
| error at (10, 2, 5) before trim, 3σ band (% of reading) | printed | −22.6 to +8.3 | | | |
| largest error at the grid points of 1 uA ideal output or less (% of 20 uA) | stretch ≤ 0.25 | 1.96 | 1.96 | 1.94 | missed (stretch) |
| largest ideal output read below half its ideal, the dead zone (uA) | printed | 0.69 | 0.75 | 0.61 | |
| output ripple, 50 mV 1 MHz on VDD (% p-p of 10 uA) | ≤ 2 | 1.17 | 1.32 | 1.00 | met |
| worst \|ΔIout/ΔVDD\| to 2 MHz (uA/V) | ≤ 1.5 | 1.33 | 1.46 | 1.20 | met |
| \|ΔIout/ΔVDD\| at 1 kHz, core and bias (uA/V) | ≤ 1.0 | 0.74 | 0.82 | 0.67 | met |
| Ix step 1 to 10 uA, settling to 1 % (us) | ≤ 1.5 at ss_cold | | 1.35 | | met |
| Ix step 10 to 1 uA, settling to 1 % (us) | ≤ 1.5 at ss_cold | | 2.47 | | pending |
| wrong-way excursion of the rising / falling step (% of the reading before it) | printed | | 17.9 / 8.4 | | |
| supply current at (5, 5, 5) (uA) | ≤ 250 at tt | 137 | | | met |
| geometric-mean phase margin, followers and Iz return (deg) | ≥ 60 | 28.4 | 29.7 | 27.3 | pending |
| Iz return opened at the gate of XGZG / of My (deg) | ≥ 60 | 28.4 / 38.5 | 29.7 / 41.2 | 27.3 / 38.2 | pending |
| squarer/divider phase margin (deg) | ≥ 60 | 67.2 | 68.3 | 63.2 | met |
| start-up from 0 V | started | yes | yes | yes | met |
| output fold-back above full scale, Ix, Iy to 20 uA (% of full scale) | ≥ 0 | 0 | 0 | 0 | met |
| hysteresis of a current forced into SOD, 0 to 40 uA and back (%) | ≤ 1 | 0 | 0 | 0 | met |
| return from the output held at 40 uA (us) | ≤ 2 | 1.14 | 0.98 | 1.35 | met |
| return from 40 uA forced into SOD (us) | printed | 2.85 | 2.45 | 3.28 | |
| trim down / up (% of Iz) | ≥ 5 | 8.33 / 7.81 | 8.33 / 7.81 | 8.33 / 7.81 | met |
| trim step error (LSB) | ≤ 0.5 | 0.003 | 0.003 | 0.004 | met |
| output noise at (10, 2, 5), .noise estimate (nA rms) | printed | 13.3 | 13.6 | 13.1 | |
| output noise at (10, 2, 5), model estimate (nA rms) | printed | 13.6 | 13.8 | 13.3 | |
| model against transistors on grid error (% of 20 uA) | ≤ 0.5 | 0.05 | 0.07 | 0.01 | met |
| model grid error after its own calibration (% of 20 uA) | ≤ 2.5 | 1.78 | 1.88 | 1.69 | met |
| model error at (10, 2, 5) after trim, \|mean\| + 3σ of 300 draws (% of reading) | printed | 4.67 | 8.22 | 5.68 | |
| supply margin below VDD − 50 mV before the output's supply sensitivity doubles, Iw = 5 and 10 uA (mV) | ≥ 50 | 290 | 135 | 300 | met |
| smallest VDS − VDSAT in the stacks under GG, SG and SD3, Iw = 5 and 10 uA (mV) | ≥ 40 | 59 | 65 | 44 | met |
| comparator decisions at ±¼ LSB | 2 of 2 | 2 | 2 | 2 | met |
| trim code spread over three calibrations | 0 | 0 | 0 | 0 | met |
| logic testbench failures / unknown outputs after reset | 0 / 0 | 0 / 0 | | | met |
| logic flow: violations, slack slow / fast (ns) | 0, ≥ 0 | 0, 0.57 / 0.12 | | | met |
| core alone: geometric-mean departure from the calibration point (%) | ≤ 13 | 6.51 | 9.06 | 4.71 | met |

After trim the 30 samples give a mean of +0.59 % and σ 1.54 % of reading, with codes from 9 to 31 and one sample railed at code 31; the model's 300 draws give σ 1.43, 1.71 and 1.19 % at tt, ss_cold and ff_hot. `make budget` prints the model's mismatch shares by device group before and after trim at each corner (the datasheet's section Mismatch budget), and the note Mismatch sizing of the headroom core records how the groups were sized and why the row is still missed.

The geometric-mean phase margin now includes the Iz return into GG, a loop of unity gain at DC that the stability testbench opens at the gate of XGZG and at the gates of My. Decoupling VB raised it from about 16 deg, but it still misses 60 deg, because GP, the X follower's output under M4, looks inductive at a few MHz (the note The Iz return into GG rings, with its thirteen attempts; each fell short or broke a row that is met, most often the supply row, which has 3 % left). The followers alone read 72 deg or more.

The supply margin, supply floor and rejection, stack headroom, overload, recovery, grid drift, falling step, low-end error, wrong-way excursion, dead zone, comparator, recalibration, Iz return, model grid error and core rows are the project's own; the rest are the specification's. `signoff/pending` lists every row not met, with its reason. The layout is in `doc/core_layout.png`.

## Four channels

`putratio4` puts four unchanged channels on one shared Iw and IBIAS through the reference splitter `ref_split`, with the calibration logic built for four channels, so the four searches run in parallel. Its own configuration, `signoff/putratio4.toml`, holds project rows only: the grid error of each channel after the parallel calibration, the calibration time, crosstalk between channels, the gain spread between channels, the supply current, the splitter's headroom and matching, and the four-channel logic and flow. The datasheet's section Four channels gives its pins and figures. Its calibration time, its grid error at ss_cold and ff_hot and its gain spread between channels are missed and listed in `signoff/pending`, and power-down and channel enable are not built yet.

## Commands

The main job runs the whole chain with the logic at typical (power-up, calibration, the 16-point grid) and prints its figures and their table against the limits:

    make typical

The project's tests (the measurement scripts, the gm/ID table arithmetic, the DAC figures, the model and its linearity sweep, the plot parsers, the logic co-simulation and the flow report):

    make test

`make typical4` runs the four-channel chain with its logic at tt and prints its table. `make signoff` runs the whole sign-off of both versions, `make gmid` rewrites the gm/ID tables. `make supply-split` prints the supply rejection of each top-level block rippled alone at tt, ss_cold and ff_hot (`SPLIT_CORNERS` picks others). It is a design aid and no part of the sign-off.

`make layout` draws the core from `cells/core.spice` into `build/layout/core.gds`, and `make all` includes it. `signoff run signoff/core.toml` checks its DRC, LVS and extraction and runs its own DC testbench, and `make layout-picture` redraws `doc/core_layout.png`. The layout needs Magic and the klayout Python module.

`make budget` prints the model's first-order mismatch shares by device group, before and after trim, at each corner of the whole run in `build/signoff/putratio`. `make linearity` runs the model testbench at tt, ss_cold and ff_hot and sweeps the model over Ix and Iy from 1 to 10 uA and Iw from 5 to 10 uA, before and after trim, into `build/linearity`. `make plots RUN_NAME="..."` redraws the datasheet's plots in `doc/plots` from the whole run in `build/signoff/putratio` and from `build/linearity`. None of these is part of CI.

`make crossings` runs each block's shortest testbench and the loop testbenches at the four crossing corners of `tools/crossings.toml`, outside CI, and collects signoff's own lines in `build/crossings/summary.txt`. `make crossings4` does the same for the four-channel version's shortest testbenches (idd4, split, cross4) into `build/crossings4`.

## Tools

The project needs the `signoff` command, ngspice 45 with XSPICE and d_cosim, Icarus Verilog 13, Yosys and OpenROAD with the sky130hd platform, the sky130A kit under `$PDK_ROOT`, and Python with numpy, scipy, matplotlib, pytest and the klayout module (`.ci/run` installs the Python packages with pip). `signoff` judges every figure against the specification's limits. Its last line is the verdict, and only SIGNOFF PASS is signed off. This revision is not signed off: rows stay open in `signoff/pending`.

## Deviation from the specification

The loop devices are pfet_01v8_lvt, not the pfet_01v8 that the specification names. The kit's pfet_01v8 at W/L = 1 needs 1.61 V of VSG at 10 uA at ss and 0 °C (4/4 um in the gm/ID summary, section Mirror devices), which leaves nothing for the feeder and the sink within 1.71 V. pfet_01v8_lvt at 10/8 um needs 1.12 V there (1.17 V at 8/8 um), and the 20/8 um size used needs less. Each loop device sits in its own n-well with source tied to bulk.

The trim DAC spans −8.33 to +7.81 % of Iz (α = (176 + code)/192), wider than the ±5 % in equal steps that the specification names. The specification's span is covered, but before calibration the output of 30 fixed-seed samples at (10, 2, 5) spreads with σ of 6 to 9 % of reading (7.90 % in the whole run above, 7.4 % in the model's 300 draws at tt), about 43 % of its variance from the threshold mismatch of the lvt loop devices and 35 % from the Iz and output generators (the model's budget at tt), and a ±6 % span left 4 of 30 samples railed at code 0. One step is now 0.52 % of Iz, about 1.04 % of the reading.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit per block, the top `putratio.spice`, the logic's co-simulation wrapper `cal_sar.spice` |
| `benches/` | one ngspice deck per figure and the measurement scripts |
| `rtl/`, `tb/`, `flow/` | the calibration logic, its testbench, its OpenROAD flow |
| `model/` | the Python model of error, mismatch and noise, its command bench and the linearity sweep |
| `tools/` | the gm/ID table generator, the corner-crossing runs and their configuration |
| `layout/` | the core's layout script and its picture script |
| `signoff/` | the sign-off configurations of the whole circuit and of the drawn core, the locked limits and `pending` |
| `doc/` | datasheet and its plots (`plots.py`), review table, DAC design, gm/ID summary, design notes |
| `tests/` | unit tests, test cases and planted faults |
