# Mismatch sizing of the headroom core

This revision sized the matched groups of the headroom core with the model's mismatch budget and proved each step on the transistors. `mismatch_after_trim` is still missed. The attempts below show where the rest of the spread sits and what stops each remaining group from growing.

Unless a line says otherwise, the figures come from `signoff sim signoff/putratio.toml BENCH --corner C` runs of a scratch copy of the cells with the change applied, on the extracted core. They are single-bench runs. The final figures are in the README's results table and in the datasheet, from the whole run named there.

## Where it started
The model's 300 draws on the headroom core (commit 283a5eb, tt) gave σ 2.14 % of reading after trim and 8.46 % before, with 16 draws railed. The first-order budget after trim was 1.86 % RSS:

| Group | After trim (% of reading) |
|---|---|
| W replica legs to the folds, 4 x 8/4 um per side | 0.62 each side |
| X quarter legs into the sums, 8/4 um | 0.53 each |
| geometric-mean Y sink, 4.5/4 um | 0.54 |
| W diode, comparator reference, fold diodes | 0.44 each |
| X copy to the follower | 0.41 |
| fold copies | 0.31 each side |
| Y quarter legs, Y copy | 0.26 to 0.28 each |
| loop devices | 0.22 (geometric mean) and 0.14 (squarer/divider) each |

Before trim the loop devices, the Iz generator and the output generator carry about three quarters of the variance.

## Constraints met on the way
- **Threshold against length.** The kit's nfet_01v8 carries more current at long L for the same W/L and VGS. An 18/16 um sink on the 4/4 um reference diode carried 1.89 uA where 4.5/4 um carries 1.39 uA (ss, 0 °C). The sinks were therefore resized in W at L = 16 um for the old currents at tt (13.9/16 and 9.2/16 um), which leaves +4 % at ss_cold and −5 % at ff_hot against the 4/4 reference. A series stack of four L = 4 um devices tracked no better (+3 % and −5 %). For the same reason the rounding pair went from two 1/5 um to two 1/3.5 um devices when the W units became 16/8 um, which keeps the reference near Iw/190.
- **Reference leg cut off outside calibration.** With W units of 16/8 um the first calibration at tt ended at code 15 where the DC search gives 16, and `recalibration` read 15, 15 and 16. A transient with the inner nodes saved showed WIN jumping by 13 mV when CAL rose. The reference leg had been switched off outside calibration, its eight units fell into triode, and the channel charge they took back kicked WIN. WIN then recovered with its own time constant (about 0.25 us with four times the gate area), and the W copies carried the kick into the first decision, which tests code 16 right after the switch-over. The reference leg is now steered into VDD outside calibration, so it never leaves saturation. WIN stays flat at the switch-over and the comparator node reads its DC value before the first decision.
- **Fold slew at a late IW.** With the steering in place, fold units of 32/16 um passed at tt and ss_cold, but at ff_hot the calibration with IW arriving after PG ended at code 16 where the other two ended at 14. FX has to come down to its working point on Iw/2 alone once IW arrives, and twice the gate area was too slow for the first decision after IWOK. Back at 32/8 um the three codes agree.
- **Y input settling.** With Y units of 12/6 um, the grid reading at (10, 2, 5) still drifted by 0.0568 % FS over its last microsecond at ff_hot, against 0.05. YIN at 2 uA carries the whole step from 1 uA, and its time constant grows with the gate area, so the Y and AZ units stay at 8/4 um.
- **X input settling.** XIN at 1 uA carries the falling step's end point. With X units of 16/8 um the falling step at ss_cold took 2.65 us against 2.47 at 12/6 um, while XIN alone needs about 1.5 us to settle at 1 uA, which leaves the squarer/divider's tail no room if the falling step is ever to meet 1.5 us. The X units stay at 12/6 um.
- **IW presence threshold.** IWOK rises when Iw exceeds half of IBIAS, about 2.5 uA. With fold units of 32/16 um a threshold near 4 uA was tried, so that FX would start nearer its working point after a late IW; the late-IW calibration at ff_hot still ended at code 16 against 14. The threshold stays at half of IBIAS.

## Attempt 1: every unit four times larger
W, X, Y and AZ units 16/8 um, sinks at L = 16 um, fold 32/16 um. The model gave σ 1.08 % after trim at tt (6 draws railed). On the transistors the grid reading at (10, 2, 5) drifted by 0.0634 % FS at tt against the 0.05 of `grid_drift`, the falling step took 2.70 us at ss_cold (2.42 before), and the calibration ended at code 15 at tt with `recalibration` reading 15, 15 and 16. The phase margins held (67.2 and 63.4 deg for the squarer/divider at tt and ff_hot). Not kept. The drift is YIN's time constant at 2 uA, and the calibration error is the reference leg's kick described above.

## Attempt 2: calibration-only devices, sinks and the X mirror (kept)
W units 16/8 um (diode, half-scale and sum legs, comparator reference, replica legs), X units 12/6 um, Y and AZ units 8/4 um, generator units 8/2 um, output generator units 4/2 um, sinks 13.9/16 and 9.2/16 um, rounding pair 1/3.5 um, fold 32/8 um, and the reference leg steered into VDD outside calibration. Single-bench checks before the whole run: `recalibration` 0 at tt and ff_hot (16, 16, 16 and 14, 14, 14), grid drift 0.0268 % FS at tt and 0.0372 at ff_hot, rising step 1.39 us at ss_cold.

A whole run with the X units at 16/8 um (commit e389473) gave after trim a mean of +0.43 %, σ 1.38 % and a three-sigma band of −3.71 to +4.56 % of reading, with no sample railed, and the model gave σ 1.41 % at tt (mean 0.50, 8 draws railed) and 1.67 % at ss_cold (mean 3.16, 17 railed). Every other row held (rising step 1.39 us, supply current 137.3 uA, worst supply sensitivity 1.458 uA/V at ss_cold), but the falling step took 2.65 us, so the X units went back to 12/6 um for the reason above.

The kept design's figures come from the whole run `signoff run signoff/putratio.toml` of 2026-12-24 at commit f6e56ed (SIGNOFF OPEN, 29 of 31 rows met, only the two pending rows missed). At tt the 30 transistor samples give after trim a mean of +0.40 %, σ 1.49 % and a three-sigma band of −4.07 to +4.86 % of reading, with codes from 4 to 31. One sample rails at code 31: it reads −22.7 % before trim, beyond the +16 % that code 31 can add, and −4.49 % after. Without it the other 29 give a mean of +0.57 % and σ 1.19 %. Before trim the samples give a mean of −5.40 % and σ 7.90 %. The calibration's settling after the sizing was judged by the calibrated code against the code of the model's DC search (16, 17 and 14 both ways at tt, ss_cold and ff_hot) and by `recalibration` (spread 0 at every corner); the residual of each search window in LSB was not printed. The model's 300 draws give after trim:

| Corner | Mean (% of reading) | σ (% of reading) | Draws at code 0 or 31 | First-order σ (% of reading) |
|---|---|---|---|---|
| tt | +0.39 | 1.43 | 9 | 1.32 |
| ss_cold | +3.08 | 1.71 | 18 | 1.40 |
| ff_hot | −2.12 | 1.19 | 6 | 1.18 |

The model's mean at ss_cold and ff_hot is the nominal error at (10, 2, 5) after trim, the loops' shape at that point, and not a mismatch term. The single-channel row is judged at tt.

## Attempt 3: larger loop devices
Loop devices of 30/12 um (the same W/L, 2.25 times the area) on top of attempt 2 would cut the loops' share after trim from 0.43 and 0.28 % to about 0.29 and 0.19 %, and their share before trim by a third. On the transistors the geometric-mean phase margin fell to 34, 48 and 19 deg at tt, ss_cold and ff_hot and the squarer/divider's to 54, 59 and 48 deg, and the rising step took 1.58 us at ss_cold against 1.5. More compensation would slow the step further, so the loop devices stay at 20/8 um.

## What is out of reach, and why
The budget of the kept design is in the datasheet's section Mismatch budget (`make budget`, from the whole run above). At tt the first-order shares after trim are 1.32 % RSS. Three floors remain, and each is held by a row that is met today. The loop devices give 0.51 % RSS after trim and most of the spread before it, and attempt 3 shows that their area costs the rising step and the phase margins. The PMOS folds (0.76 %), the X and Y quarter legs (0.49 and 0.40 %) and the X and Y copies (0.27 and 0.26 %) give about 1.05 % RSS together, and each is held by a settling figure: the late-IW calibration for the folds, the falling step for X and the grid drift at (10, 2, 5) for Y. The W replica legs, the comparator reference and the W diode add 0.54 % RSS at 16/8 um. The quantisation of one step of 1.04 % of reading adds 0.30 % on its own. A three-sigma band within ±3 % at zero mean needs σ ≤ 1.0 %, and with the mean of +0.4 % about 0.87 %. The loops, the folds, the X and Y legs and copies and the quantisation alone give about 1.2 % RSS; this is an estimate from the first-order shares, not a run. The sum topology of the plan's revision, with one full-scale sum diode and a mirror for each quarter, would turn the X and Y leg mismatch into a common gain error, and a longer settling window after IWOK in the logic would free the fold's area. Neither has been built.
