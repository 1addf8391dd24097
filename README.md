# putratio

putratio is a current-mode multiplier/divider for SKY130, Iout = Ix·Iy/Iw, that trims its own gain at power-up. It normalises column currents of an analog compute array before they are digitised and runs from the same noisy 1.8 V rail as the digital logic beside it. Ix and Iy span 1 to 10 uA, Iw 5 to 10 uA, and Iout stays within 20 uA.

Two up-down MOS translinear loops do the work, after López-Martín and Carlosena (Current-Mode Multiplier/Divider Circuits Based on the MOS Translinear Principle, Section 4.B). The geometric-mean loop makes Iz = sqrt(Ix·Iy), a 5-bit trim DAC scales its copy by α = (240 + code)/256, and the squarer/divider loop returns (α·Iz)²/Iw. At power-good the calibration logic feeds X and Y with copies of Iw, steers the output into a current comparator and runs a successive-approximation search on the code until the output equals Iw.

```
 IX ──►[mirror_in X]──┐   cal: Iw copy                          trim[4:0]
 IY ──►[mirror_in Y]──┤   cal: Iw copy                             │
                      ▼                                            ▼
                 [gm_loop]──Iz──►[trim_dac  α = (240+code)/256]──α·Iz──►[sd_loop]──Iout/2──►[mirror_out 1:2]──► IOUT
                                                                            ▲                     │ cal
 IW ──►[mirror_w]──Iw/2, Iw/8 sums──────────────────────────────────────────┘                     ▼
            └──Iw copies to X and Y in cal, reference Iw + Iw/256 ─────────────────────────►[comparator]──CMP──►[cal_sar]
 IBIAS ──►[bias]──VB, VBS, VCN, VCP, VBP, VMID, standing currents                                         │
 CLK, PG ──────────────────────────────────────────────────────────────────────────────────────────────►[cal_sar]──► CAL, HOLD, STROBE, T[4:0], DONE, RAIL
```

## Results

From one whole `signoff run signoff/putratio.toml` of this revision (2026-12-23), every block simulated as its schematic netlist with junction areas and estimated wire loads; nothing is extracted yet. The mismatch rows come from 30 fixed-seed samples at tt.

| Figure | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| grid error after calibration, whole circuit with logic (% of 20 uA) | ≤ 2.5 | 1.89 | 4.78 | 3.89 | met at tt, pending elsewhere |
| calibration time after PG (us) | ≤ 10 | 9.05 | 9.05 | 9.05 | met |
| error at (10, 2, 5) after trim, mean and 3σ band (% of reading) | 3σ ≤ 3 | -4.1, -18.7 to +10.5 | | | pending |
| error at (10, 2, 5) before trim, 3σ band (% of reading) | printed | -31.5 to +25.2 | | | |
| output ripple, 50 mV 1 MHz on VDD (% p-p of 10 uA) | ≤ 2 | 5.55 | 11.86 | 4.70 | pending |
| Ix step 1 to 10 uA, settling to 1 % (us) | ≤ 1.5 at ss_cold | | 1.20 | | met |
| supply current at (5, 5, 5) (uA) | ≤ 250 at tt | 124 | | | met |
| geometric-mean phase margin (deg) | ≥ 60 | 67.0 | 69.2 | 66.4 | met |
| squarer/divider phase margin (deg) | ≥ 60 | 44.7 | 52.9 | 42.7 | pending |
| start-up from 0 V | started | yes | yes | yes | met |
| trim down / up (% of Iz) | ≥ 5 | 6.22 / 5.84 | 6.22 / 5.83 | 6.23 / 5.84 | met |
| trim step error (LSB) | ≤ 0.5 | 0.003 | 0.003 | 0.004 | met |
| output noise at (10, 2, 5), .noise estimate (nA rms) | printed | 14.7 | 14.2 | 14.8 | |
| loop-device saturation margin (mV) | ≥ 50 | 212 | 176 | -21 | pending |
| comparator decisions at ±¼ LSB | 2 of 2 | 2 | 2 | 2 | met |
| logic testbench failures / unknown outputs after reset | 0 / 0 | 0 / 0 | | | met |
| logic flow: violations, slack slow / fast (ns) | 0, ≥ 0 | 0, 0.52 / 0.11 | | | met |

The model agreement row is not in the table above, because it comes from `signoff sim signoff/putratio.toml model` at each corner rather than the whole run: 0.17 % of 20 uA at tt, 2.52 at ss_cold and 0.93 at ff_hot against 0.5 (`doc/notes/model.md`). `signoff/pending` lists every row not met and every part not built, with its reason.

## Commands

The main job runs the whole chain with the logic at typical (power-up, calibration, the 16-point grid) and prints its figures and their table against the limits:

    make typical

The project's tests (the measurement scripts, the gm/ID table arithmetic, the DAC figures, the logic co-simulation):

    make test

`make signoff` runs the whole sign-off, `make gmid` rewrites the gm/ID tables.

## Tools

The project needs the `signoff` command, ngspice 45 with XSPICE and d_cosim, Icarus Verilog 13, Yosys and OpenROAD with the sky130hd platform, and the sky130A kit under `$PDK_ROOT`. `signoff` judges every figure against the specification's limits. Its last line is the verdict, and only SIGNOFF PASS is signed off. This revision ends SIGNOFF OPEN or FAIL, so it is not signed off.

## Deviation from the specification

The loop devices are pfet_01v8_lvt, not the pfet_01v8 that the specification names. The kit's pfet_01v8 at W/L = 1 needs 1.61 V of VSG at 10 uA at ss and 0 °C (4/4 um in `doc/gmid_summary.md`), which leaves nothing for the feeder and the sink within 1.71 V. pfet_01v8_lvt at 10/8 um, the size used, needs 1.12 V there (1.17 V at 8/8 um). Each loop device sits in its own n-well with source tied to bulk.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit per block, the top `putratio.spice`, the logic's co-simulation wrapper `cal_sar.spice` |
| `benches/` | one ngspice deck per figure and the measurement scripts |
| `rtl/`, `tb/`, `flow/` | the calibration logic, its testbench, its OpenROAD flow |
| `tools/` | the gm/ID table generator |
| `signoff/` | the sign-off configuration, the locked limits and `pending` |
| `doc/` | review table, DAC design, gm/ID summary, design notes |
| `tests/` | unit tests, test cases and planted faults |
