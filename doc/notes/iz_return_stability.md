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

## Attempts on the return's shape, second round

These attempts were run on bench-only copies of the core extracted at commit db48158, the drawn core of the last whole run. The copies' base reproduces that run: the return at 28.38 / 29.67 / 27.26 deg, the rising step at 1.3475 us, the falling step at 2.4675 us and the worst supply sensitivity at 1.4566 uA/V, the last three at ss_cold. Each attempt adds ideal capacitors and resistors, or kit transistors that are not drawn, and is read at the stability points (1, 1), (10, 10), (1, 10) and (10, 1) uA with Iw = 5 uA at tt, ss_cold and ff_hot, through `benches/stability.py`, and by the step, fall and supply testbenches at ss_cold. The table gives the worst corner of the return (the lower of the two cuts) and of the two followers, each read as the testbench reads it, the lower of the open-loop and closed-loop figures.

| Attempt | Return (deg) | Followers (deg) | Rising step (us) | Falling step (us) | Supply (uA/V) |
|---|---|---|---|---|---|
| base | 27.3 | 72.1 | 1.35 | 2.47 | 1.46 |
| 8: low-pass in the return, 100 kOhm from FZG to XGZG's gate and 1 pF to VSS | 36.8 | 65.1 | 1.20 | 2.42 | 1.55 |
| 8: the same with 320 kOhm | 56.8 | 54.8 | 1.76 | 1.59 | 1.75 |
| 9: 5 to 40 kOhm in series with the gates of My | 26.4 to 21.6 | 72.1 to 61.4 | 1.32 to 1.34 | 2.44 to 2.46 | 1.46 to 1.50 |
| 10: 3 pF from GP to VDD | 41.9 | 52.0 | 1.35 | 2.45 | 1.46 |
| 10: 6 pF from GP to VDD, X zero resistor three times larger, X capacitor 75 um | 51.5 | 55.9 | 1.49 | 2.81 | 1.44 |
| 11: both follower capacitors from the follower drain to its output (GDX to GP, GDY to GQ) through 3 kOhm | 63.9 | 78.7 | 2.90 | 3.17 | 3.09 |
| 11: the same with 45 and 55 um capacitors | 51.8 | 77.3 | 2.14 | 3.06 | 2.91 |
| 12: feed-forward of the Iz copy into GP at ratio 1 | 47.8 | 63.3 | 1.33 | 2.34 | 1.61 |
| 12: the same with 0.5 pF from GG to VB | 53.8 | 56.5 | 1.33 | 2.33 | 1.62 |
| 12: the same with 0.5 pF from GG to GP | 53.2 | 62.8 | 1.31 | 2.32 | 1.63 |
| 13: attempt 12 with 0.5 pF from GG to VB and the squarer/divider M3 capacitor at 64 um, VB and VBS each 4 pF more | 55.0 | 57.6 | 1.49 | 2.54 | 1.50 |
| 13: the same without the VB and VBS capacitors, M3 capacitor at 70 um | 53.9 | 56.5 | 1.76 | 2.90 | 1.38 |

- Attempt 8 gives the return a pole of its own at a fixed frequency, where attempt 7's pole moved with Iz. A slow enough pole lifts the return, but it slows the rising step and the X follower's reading falls with it.
- Attempt 9 makes the return worse. The gate capacitance of My is bootstrapped by GQ, which follows GG, so it is evidently not the capacitance that resonates with GP.
- Attempt 10 stiffens GP directly. It leaves the supply alone, but the X follower, whose second pole sits at GP, drops to 39 to 56 deg, worst at (1, 1) uA in each of the settings tried for its zero and capacitor.
- Attempt 11 is the only one that met 60 deg on every loop. The capacitor from a follower's drain to its output splits the poles, so the output should look resistive rather than inductive above the crossover. But the feeder's gate then follows GP instead of VDD at high frequency, and GP misses VDD's ripple by about 1 % at 0.6 MHz (the supply testbench at ss_cold), which the feeder's transconductance would turn into current; this path is the likely one and was not isolated. A rising step also moves GP by the change in VSG of Mx, which the capacitor now has to follow.
- Attempt 12 adds a second 8/2 copy on FZG that drives a PMOS mirror (two 4/1 devices) into GP. The feeder then need not supply the change of M4's current that the return makes. The cut at XGZG reads 59.9 to 63.7 deg, and the rising and falling steps are faster. The cut at the gates of My at (10, 10) uA stays at 47.8 to 55.2 deg. About 0.5 pF on GG lifts it to 60.7 or more, but then the cut at XGZG falls to 53.8 deg at ff_hot. At ratio 1.25 the opened X follower has a right-half-plane pole at Ix = 1 uA: with the follower open, the feed-forward then puts more current into GP than M4's change takes out. An ideal current-controlled source in place of the mirror gives the same supply sensitivity, 1.61 uA/V, so the loss does not come from the mirror's own coupling to VDD.
- Attempt 13 wins the supply back through the squarer/divider loop, whose M3 follower crosses over near 0.6 MHz, where the worst supply figure sits. The rising step pays for it, and in the first setting the squarer/divider margin falls to 57.5 deg at ss_cold. A smaller squarer/divider X capacitor helps the supply as well (attempt 12 with 0.5 pF from GG to VB reads 1.49 uA/V with it at 40 um instead of 50, supply testbench only), but with the M3 capacitor at 70 um and the X capacitor at 45 um that loop's margin already falls to 58.9 deg at ff_hot.

The supply row is what closes each path. `make supply-split` on this revision at ss_cold gives 3.47 uA/V for the bias block alone and 3.12 uA/V for the core alone at 1 MHz, against 1.27 uA/V with both rippled. The worst figure is the small difference of two large responses, so a change of a few per cent in how the return responds near 0.6 MHz can move it by 10 %. At (10, 5) uA, ss_cold, the return's gain at 1 MHz is 0.82 with the core as drawn and 0.76 with the feed-forward. Against that, the row has 3 % left, and the rising step has 10 %. The feed-forward needs the worst supply figure 7 % below today's just to fit. Before the return can be reshaped, supply rejection near 0.6 MHz has to come from another place (the bias lines' tracking of VDD, or the squarer/divider loop) without slowing the rising step. Of the shapes tried, attempt 12 is the best one for the return.
