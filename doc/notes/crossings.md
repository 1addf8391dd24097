# Corner crossings

The figures in this note come from the revision before the headroom revision (10/8 um loop devices, cascodes on VCN), so they do not describe the present core.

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

From `make crossings` on 2026-12-24, core extracted, other blocks schematic. The loop-sensitive testbenches (ripple, stability, and step at ff_hot_rc_high) were run again with `signoff sim tools/crossings.toml BENCH --corner C` after the geometric-mean X capacitor went from 50 to 60 um, and those figures are the ones given. The others come from the run before that change.

| Testbench | Figure | ss_cold_hv | ff_hot_lv | ss_cold_rc_low | ff_hot_rc_high | Limit |
|---|---|---|---|---|---|---|
| idd | supply current (uA) | 123.8 | 152.1 | 113.7 | 179.3 | ≤ 250 at tt only |
| idd | Iout at (5, 5, 5), code 16 (uA) | 5.24 | 5.25 | 4.97 | 5.49 | none |
| dac | trim down / up (% of Iz) | 8.33 / 7.81 | 8.33 / 7.81 | 8.33 / 7.81 | 8.33 / 7.81 | ≥ 5 |
| dac | step error (LSB) | 0.0026 | 0.0043 | 0.0027 | 0.0035 | ≤ 0.5 |
| comparator | correct decisions | 2 | 2 | 2 | 2 | 2 |
| comparator | strobe to CMP (ns) | 1.19 | 1.02 | 1.58 | 0.86 | none |
| startup | started | 1 | 1 | 1 | 1 | 1 |
| step | settling to 1 % (us) | 1.11 | 1.13 | 0.91 | 1.44 | ≤ 1.5 at ss_cold only |
| ripple | output ripple (% p-p) | 2.69 | 2.57 | 3.07 | 2.01 | ≤ 2 |
| headroom | supply margin (mV) | 260 | 160 | 55 | 295 | ≥ 50 |
| stability | gm / sd phase margin (deg) | 70.9 / 72.4 | 62.6 / 61.1 | 65.5 / 61.0 | 71.5 / 68.5 | ≥ 60 |

Every block works at all four crossings.

## Misses and what was done

- **Geometric-mean phase margin at ff_hot_lv.** The first run read 58.6 deg, at the X follower at (1, 10) from its closed-loop fit. The X capacitor went from 50 to 60 um (the note Core revision: headroom, floating gate legs and supply path, attempt 7), which gives 62.6 deg there and keeps the step at ss_cold at 1.12 us. Mended; the case stays in `make crossings`.
- **Supply ripple.** Missed at three of the four crossings, as at the sign-off corners, and pending there. The worst is ss_cold_rc_low (3.07 %), where the low supply and the low passives meet. Before the input steering switches were widened it read 12.0 % there.
- **Step settling at ff_hot_rc_high.** 1.44 us, inside 1.5 us although the row names ss_cold alone. High capacitors slow the M3 follower; the figure was 1.55 us before the squarer/divider compensation changed.
- **Supply margin at ss_cold_rc_low.** 55 mV, the same as ss_cold, so the passives do not move it.
