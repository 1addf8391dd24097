# Mismatch after trim

The figures in this note come from the revision before the headroom revision (10/8 um loop devices, cascodes on VCN), so they do not describe the present core.

The mismatch testbench (30 fixed-seed samples at tt, (10, 2, 5), schematic) first gave a mean of -4.1 % and a standard deviation of 4.9 % of reading after calibration, against 3 % for three sigma. Before calibration the deviation was 9.5 %.

## Where the spread comes from
An operating point per seed (12 seeds at tt, code 16) gave each stage's ratio and its spread, and the same point in calibration mode gave what the search trims against:

| Stage | Sigma |
|---|---|
| X and Y input mirrors, normal mode | 0.8 and 1.5 % |
| folded Iw copies into X and Y in calibration | 3.1 and 2.1 % |
| standing-current sinks (1 and 2.4 um2 devices) | 2.1 and 1.9 % |
| geometric-mean loop with its mirrors, Iz/sqrt(Ix·Iy) | 2.4 % |
| trim DAC at code 16 | 0.6 % |
| squarer/divider, 2·(Iout/2)·Iw/(α·Iz)² | 4.8 % |
| output mirror | 2.7 % |
| normal-mode output over calibration-mode output (the after-trim error) | 4.8 % |

The output mirror serves both modes, so its error is trimmed out. What the trim cannot remove is whatever differs between the calibration point and (10, 2, 5), and the folded copies that replace the pins in calibration lead that list. The squarer/divider's spread is large because its own positive loop (the output's copies raise both sums) amplifies every offset by about 1/(1 - 0.47) at this point.

## Attempt 1: larger fold and standing-current devices
The fold's PMOS units went from 4/2 to 16/4 um and the standing-current sinks from 1/4 and 0.6/4 to 3/16 and 2.2/16 um, sized to keep the nominal currents (1.1 and 0.75 uA). In the operating-point check the folded copies' spread fell to 1.7 and 1.4 %, the geometric-mean loop's to 1.5 %, and the after-trim estimate to 2.9 %. The mismatch testbench then gave a mean of -4.9 % and a deviation of 3.6 % of reading after trim (8.6 % before), and the grid error at tt moved from 1.89 to 1.95 % FS. The mean is the nominal error at (10, 2, 5), which is -4.9 % of that 4 uA reading (-0.98 % FS), so the row is still missed on both counts.

## Trial: larger squarer/divider loop devices
In the operating-point check (12 seeds, tt) squarer/divider loop devices of 16/16 um instead of 8/8 um cut the spread before trim only from 10.2 to 9.0 % (with the larger output mirror) and left the after-trim estimate at 2.36 %, so they were not kept.

## Attempt 2: larger W-mirror and output-mirror units
The W mirror's units went from 2/4 to 4/8 um (its folded PMOS units from 16/4 to 32/8 um) and the output mirror's from 16/1 to 32/2 um, so every device that sets the calibration-mode gain has four times the area. The squarer/divider's standing current was retuned to about 0.9 uA, since the larger sum legs moved (10, 10, 5). The operating-point check put the after-trim estimate at 1.6 % and the folded copies at 0.8 and 0.5 %. The mismatch testbench gave a mean of -1.8 % and a deviation of 2.2 % of reading after trim (7.5 % before), and the grid error at tt stayed at 1.95 % FS. Three sigma after trim is 6.6 %, so the row is still missed.

The bigger mirrors put about 10 pF of gate on IW, which only the late-IW recalibration case sees.

## Whole run after attempt 2 and the 10/8 um loop devices
The whole sign-off run gave a mean of +0.6 % and a three-sigma band of -6.0 to +7.3 % of reading after trim (sigma 2.2 %), and -23.2 to +23.0 % before trim. The next candidates are a calibration-mode Iw copy that shares the pins' mirror units, and less gain in the squarer/divider's own positive loop.

## Attempt 3: a trim span sized to the spread, and the revised core
The trim law became α(code) = (176 + code)/192 (±8 % of Iz, the document Trim DAC) and the core was revised (the note Core revision: headroom, floating gate legs and supply path). The last whole sign-off run of 2026-12-24 (core extracted, other blocks schematic, 30 fixed-seed samples at tt) gave:

| Figure | Value |
|---|---|
| before trim, mean and sigma | +1.5 % and 8.7 % of reading |
| after trim, mean and sigma | +2.99 % and 2.09 % of reading |
| after trim, three-sigma band | -3.28 to +9.27 % |
| final codes | 0 to 27, three samples at code 0 |

An earlier whole run of the same day, before the geometric-mean X capacitor went from 50 to 60 um, gave +3.65 ± 1.37 % with one sample at code 0. The samples at code 0 carry the tail (+5.9 and +7.5 % of reading), because the nominal code at tt is 12, so the span below it is 12 codes against 19 above. The rest spread within the budget. What remains is the nominal error at (10, 2, 5), about +3 % of a 4 uA reading (0.6 % FS), which the grid row allows but this row, in % of reading, does not, and the centring of the nominal code. Both point to the square-law departure at unequal inputs and the legs on SG and SD3 (the note Calibration gain over the corners), not to matching.

## Settled window
The after-trim figures above were read 0.75 to 1.15 us after calibration ended, while the output was still settling (the note Mismatch testbench read the output before it settled), and every one of them is biased up by about 2 % of reading. With the window moved to 3.5 us after the end of calibration, the whole run of 2026-12-24 at commit 99b1188 gives a mean of +0.52 % and a sigma of 2.14 % of reading after trim, a three-sigma band of -5.90 to +6.95 %, and 8.68 % before trim, with three samples at code 0. The nominal error at (10, 2, 5) is +0.45 % of reading, so neither the mean nor the code-0 tail of attempt 3 came from the square law. What is left is the spread itself, three times what the row allows. The model's mismatch part (the note Model of error, mismatch and noise) puts the largest first-order shares after trim on the single X quarter legs into the sums, the W replica legs, the folded calibration copies and the comparator reference, which is where a next attempt would add area.
