# Corner crossings

The three sign-off corners pair each process corner with one end of the supply and temperature ranges: ss with 1.71 V, 0 °C and slow passives, ff with 1.89 V, 85 °C and fast passives. The specification's ranges (1.71 to 1.89 V, 0 to 85 °C) also allow the other combinations, so each block's shortest testbench, and the loop testbenches, run once at four crossings before the corners count as closed. `make crossings` does it outside CI and collects signoff's own lines in `build/crossings/summary.txt`.

`tools/crossings.toml` includes the sign-off configuration whole and adds only the four corners, so every testbench, row and limit is the one CI judges. It lives outside `signoff/` so that CI, which signs off every configuration there, does not repeat every testbench at seven corners.

| Corner | Process | VDD (V) | Temperature (°C) | Resistors and capacitors |
|---|---|---|---|---|
| ss_cold_hv | ss | 1.89 | 0 | high |
| ff_hot_lv | ff | 1.71 | 85 | low |
| ss_cold_rc_low | ss | 1.71 | 0 | low |
| ff_hot_rc_high | ff | 1.89 | 85 | high |

## Testbenches

| Block | Testbench |
|---|---|
| core, mirror_in, mirror_w, mirror_out, bias | idd (the shortest that shows the chain working), startup, step, ripple, headroom, stability |
| trim_dac | dac |
| comparator | comparator |

The top-level testbenches hold the trim code at 16 and never strobe the latch, so the trim DAC and the comparator take their own decks. The calibration paths (input steering to the dummy diode, the reference switch, the output mirror's branch to node C) run only in recal, chain and mismatch, which are not part of the crossing run.

## Results

From `make crossings` on 2026-12-25 with the cells and testbenches of commit db48158, those of the whole run named in the datasheet, core extracted, other blocks schematic. Every testbench ran once at each crossing; nothing was rerun.

| Testbench | Figure | ss_cold_hv | ff_hot_lv | ss_cold_rc_low | ff_hot_rc_high | Limit |
|---|---|---|---|---|---|---|
| idd | supply current (uA) | 129.4 | 157.5 | 119.8 | 184.0 | ≤ 250 at tt only |
| idd | Iout at (5, 5, 5), code 16 (uA) | 4.98 | 5.03 | 4.91 | 5.09 | none |
| dac | trim down / up (% of Iz) | 8.33 / 7.81 | 8.33 / 7.81 | 8.33 / 7.81 | 8.33 / 7.81 | ≥ 5 |
| dac | step error (LSB) | 0.0026 | 0.0043 | 0.0027 | 0.0035 | ≤ 0.5 |
| comparator | correct decisions | 2 | 2 | 2 | 2 | 2 |
| comparator | strobe to CMP (ns) | 1.19 | 1.02 | 1.58 | 0.86 | none |
| startup | started | 1 | 1 | 1 | 1 | 1 |
| step | Ix 1 to 10 uA, settling to 1 % (us) | 1.35 | 1.50 | 1.16 | 1.74 | ≤ 1.5 at ss_cold only |
| ripple | output ripple (% p-p) | 1.20 | 1.05 | 1.61 | 0.80 | ≤ 2 |
| headroom | supply margin (mV) | 300 | 220 | 135 | 300 | ≥ 50 |
| headroom | smallest VDS − VDSAT in the stacks (mV) | 75 | 41 | 65 | 44 | ≥ 40 |
| headroom | largest leg / cascode VDSAT (mV) | 96 / 76 | 123 / 96 | 96 / 76 | 123 / 95 | stretch 120 / 80 |
| stability | gm / sd phase margin (deg) | 30.1 / 67.7 | 27.2 / 63.1 | 27.9 / 66.1 | 29.3 / 66.3 | ≥ 60 |
| stability | Iz return at the gate of XGZG / of My (deg) | 30.1 / 41.3 | 27.2 / 38.1 | 27.9 / 39.3 | 29.3 / 39.1 | ≥ 60 |
| stability | geometric-mean followers alone (deg) | 78.3 | 79.5 | 70.6 | 82.0 | part of gm |

Every block works at all four crossings. Every row with a limit at all corners is met at every crossing except the geometric-mean phase margin and the two Iz return rows, which are missed at every crossing as at the sign-off corners and stand in `signoff/pending` (the note The Iz return into GG rings).

## What the crossings show

- **Rising step at the ff crossings.** 1.50 us at ff_hot_lv and 1.74 us at ff_hot_rc_high, against the 1.5 us that the row states at ss_cold only; ss_cold itself reads 1.35 us in the whole run. The step is not a row at these corners, so nothing is pending for it, but it is the slowest of the four crossings and the limit would be missed there if it held at every corner. High capacitors slow the M3 follower, as on the earlier revision (1.44 us there). The crossings were not run on the headroom revision before the mismatch sizing, so how much of the rise comes from the headroom revision and how much from the larger X and W units is not known. Not changed.
- **Stack headroom at ff_hot_lv.** 40.9 mV against 40, the narrowest point of the four: a low supply with the ff stacks' larger VDSAT at 85 °C. Met, with under 1 mV to spare.
- **Leg and cascode VDSAT at the ff crossings.** 123 and 96 mV, as at ff_hot, against the stretch budget of 120 and 80 mV; the temperature sets them, not the supply or the passives.
- **Supply ripple.** Met at every crossing; the worst is ss_cold_rc_low at 1.61 % p-p, where the low supply and the low passives meet.
- **Supply margin at ss_cold_rc_low.** 135 mV, the same as ss_cold, so the passives do not move it.

## Four-channel parts
`make crossings4` runs the four-channel version's shortest testbenches (idd4, split, cross4) at the same four crossings through `tools/crossings4.toml`, which includes `signoff/putratio4.toml` whole. From its run on 2026-12-25 with the cells of commit db48158:

| Testbench | Figure | ss_cold_hv | ff_hot_lv | ss_cold_rc_low | ff_hot_rc_high | Limit |
|---|---|---|---|---|---|---|
| idd4 | supply current, four channels (uA) | 568 | 678 | 531 | 783 | ≤ 600 at tt only |
| split | Iw copy margin at Iw = 10 uA (mV) | 454 | 400 | 303 | 430 | ≥ 0 at ss_cold |
| cross4 | crosstalk (% of reading) | 0.026 | 0.112 | 0.017 | 0.136 | ≤ 1 |

The splitter keeps its copies saturated and the crosstalk stays far inside its limit at every crossing. The supply current exceeds 600 uA at both ff crossings, as four times the single channel's 157 and 184 uA there would, and its limit is stated at tt alone.

## On the revision before the headroom revision
The first crossing runs were made on the revision before the headroom revision (10/8 um loop devices, cascodes on VCN), and these figures belong to it.

- **Geometric-mean phase margin at ff_hot_lv.** The first run read 58.6 deg, at the X follower at (1, 10) from its closed-loop fit. The X capacitor went from 50 to 60 um (the note Core revision: headroom, floating gate legs and supply path, attempt 7), which gives 62.6 deg there and keeps the step at ss_cold at 1.12 us. Mended; the case stays in `make crossings`.
- **Supply ripple.** Missed at three of the four crossings, as at the sign-off corners, and pending there. The worst is ss_cold_rc_low (3.07 %), where the low supply and the low passives meet. Before the input steering switches were widened it read 12.0 % there.
- **Step settling at ff_hot_rc_high.** 1.44 us, inside 1.5 us although the row names ss_cold alone. High capacitors slow the M3 follower; the figure was 1.55 us before the squarer/divider compensation changed.
- **Supply margin at ss_cold_rc_low.** 55 mV, the same as ss_cold, so the passives do not move it.
