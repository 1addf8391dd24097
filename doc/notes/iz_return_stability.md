# The Iz return into GG rings

The geometric-mean loop forces I3 = I4 by copying the Iz diode current (GD3) into the GG sum through XGZG. That copy closes a loop of its own: XGZG, GG, the My gates, the Y follower at GQ, M3 and the cascoded diode at GD3. The stability testbench used to open only the four follower drains, so this return was never read. It now opens the return at the gate of XGZG (GD3 to FZG) and at the gates of My (GG to FMY), and the return misses the 60 deg that the specification asks of each loop.

## Symptom

The core of commit 983c845 (ports added, circuit unchanged) read 15.8 / 16.7 / 15.7 deg at tt / ss_cold / ff_hot, worst at (1, 10) uA. There the closed-loop pair has a damping of about 0.14, and a 50 nA step into GD3 at ff_hot rang at 4.8 MHz with a damping of 0.11. The followers alone read 67 to 91 deg.

## Cause

- The return has unity gain at DC by construction. With Ix and Iy fixed the loop holds √I3 + √I4 constant, so a change in I4 moves I3 by the same amount, and XGZG copies it back one to one. The return's T starts near 0.99, and any peaking crosses unity.
- VB, the gate line of Mx and M3, had no decoupling. The bias diode's 20 kOhm against about 0.9 pF of gate to each of GP and GQ let VB follow GQ by 0.8 above 2 MHz, so the return leaked into the X half of the loop. The two cuts disagreed (27 against 19 deg on the open loop at tt), which one loop alone would not do.
- M4 hangs from GP, the X follower's output, which looks inductive above the follower's crossover (about 1.3 MHz at Ix = 1 uA). GG's impedance seen by the return rises fourfold from DC to 2 to 3 MHz, and the return peaked at +8 dB with its phase swinging past −150 deg.

Because the return's DC gain is one, feedback moves its poles little: a resonance of damping ζ in T leaves a closed-loop pair of about ζ/√2. The open-loop margin at the crossing can therefore look adequate while the closed loop still peaks, and the testbench takes the lower of the two readings.

## What was changed

XGCB, 45 um of MIM (about 4 pF) from VB to VDD, removes the second cause. In the whole sign-off run of this revision the return reads 28.4 / 29.7 / 27.3 deg at the gate of XGZG and 38.5 / 41.2 / 38.2 deg at the gates of My, both from the closed-loop pair at (1, 10) uA, and 54 to 60 deg on the open loop there. The step into GD3 rings with a damping of 0.24 / 0.22 / 0.28 (a bench-only copy of the stability deck with a 50 nA step into GD3 at (1, 10, 5), at tt / ss_cold / ff_hot). The followers read 72 deg or more. The capacitor moves the worst supply sensitivity at ss_cold from 1.43 to 1.46 uA/V and the rising step from 1.36 to 1.35 us, and the core grows from 120,560 to 140,630 um², because the capacitor column beside the spine is taller. The rows `gm_phase_margin`, `iz_return_phase_margin` and `my_gate_phase_margin` stay in `signoff/pending`.

## Attempts on the GP resonance

Each attempt below keeps the VB capacitor. Attempts marked "copy" were run on bench-only copies of an extracted core with ideal capacitors and resistors added, at the stability points (1, 1), (10, 10), (1, 10) and (10, 1) uA with Iw = 5 uA, with the step and supply testbenches at ss_cold. The base was the core of commit 983c845 except for attempt 3, which used the extracted core of attempt 2. Attempts marked "drawn" were drawn, extracted and run by `signoff sim`, and the last one also by a whole `signoff run`.

| Attempt | Run | Return, worst corner (deg) | What broke |
|---|---|---|---|
| 1: 4 pF of MOS capacitance on GD3, a pole of the return's own | drawn | 32 (closed pair at ff_hot; 75 on the open loop) | supply worst 1.57 uA/V at ss_cold, because the new array's place in the stack added about 65 fF to SOD |
| 2: 1 pF and 50 kOhm from GG to VDD | copy | 46 | supply worst 1.71 uA/V at ss_cold with 2 pF and 30 kOhm |
| 3: X follower zero at 9 to 18 kOhm instead of 3 | copy | 42 to 60 | the X follower's own closed-loop reading at Ix = 10 uA fell to 19 to 46 deg |
| 4: 5 to 10 pF and 10 to 40 kOhm from GP to VDD | copy | 41 to 50 | supply worst 1.48 to 1.54 uA/V at ss_cold |
| 5: the Iz generator's units at 4/1 and 2/0.5 um instead of 8/2 | copy | 30 to 31 | none, and no gain |
| 6: M3's gate fed from VB through 0.1 to 1 MOhm | copy | 35 to 61 | rising step 1.45 to 3.16 us at ss_cold |
| 7: 8 pF on VB, 10 pF of MOS capacitance on GD3, X zero at 4.5 kOhm, X capacitor 70 um | drawn | 63.3 | rising step 1.46 us; in the whole run, grid drift 0.06 to 0.11 % FS against 0.05 at every corner and a recalibration two codes apart at ff_hot |

Attempt 7 was the only one to pass 60 deg, and it did so by giving the return a pole near 0.5 MHz. That pole is slower than the grid dwell and the calibration windows allow, so the return's settling tail breaks two rows that are met today. A return faster than that needs GP to stay stiff at a few MHz at Ix = 1 uA, which the X follower cannot give without losing its own margin at Ix = 10 uA, or a return whose copy does not pass through the X follower's output.
