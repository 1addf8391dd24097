# Loop stability of the followers

The results in this note come from the core as first drawn, before its revision, with the squarer/divider X capacitor at 70 um and no series resistor (schematic netlists).

Each translinear loop holds two flipped-voltage followers. A follower's drain (GDX, GDY, SDX, SD3) drives the gate of a pfet feeder that supplies the loop's source node, and a MIM capacitor from the drain to VDD sets the dominant pole. The geometric-mean loop also returns Iz into GG through XGZG, a loop of unity gain at DC (the note The Iz return into GG rang). The top level keeps an inner subcircuit, `putratio_open`, in which each drain and its feeder gate are separate ports (GDX/FGX, GDY/FGY, SDX/FSX, SD3/FSQ), as are GD3 and the gate of XGZG (GD3/FZG) and GG and the gates of My (GG/FMY), and `putratio` ties them. The `stability` testbench instantiates `putratio_open`, so it always runs the netlist that every other bench runs.

## Method

A 0 V source joins each driving net to the gates it drives, so every loop is closed at DC and in ac. For one cut at a time we run two ac sweeps: a 1 V ac source in that probe (voltage injection), then a 1 A ac current into the gate side with the probe shorted (current injection). The other cuts stay closed. Eight input points are covered: Ix, Iy in {1, 10} uA with Iw at 5 and 10 uA.

Two readings come from each pair of sweeps:

- **Open loop.** The return ratio T at the cut is formed from both injections (Middlebrook's double injection), so the loading of the gate side on the driving net needs no dummy device. The margin is 180° plus the phase of T at each 0 dB crossing, worst crossing taken. For the two Iz return cuts, whose T starts near 0.99, it is the angle between T and −1 at each crossing, and 180° where |T| stays below 1 at every frequency. The reading is valid only if the opened circuit has no right-half-plane pole. That count is the phase that 1 + T turns through from DC to the top of the sweep, in units of π, provided the closed circuit is stable. A negative count would mean the closed circuit is unstable and fails the run. The gain margin, −20 log|T| where the phase of T crosses −180°, is printed beside each cut.
- **Closed loop.** The voltage at the drain side over the injected voltage is the closed-loop response T/(1 + T), whose poles are those of the closed circuit whatever the opened circuit does. It is fitted, from a decade below its −90° point up to that point, to a second-order pair, and the pair's damping ζ is converted to the margin of the loop ω²/(s(s + 2ζω)) that gives the same pair. The reading is valid when the pair lies in the left half-plane and fits to 0.5 rms relative misfit.

Where the cut is not valid and no pure pair fits, the closed-loop response is fitted over a wider band, from a decade below its first 1 % departure from DC to a decade above its −3 dB point, by rational functions of up to five poles. The order that fits best, within 0.03 rms relative misfit, is kept. Its least damped complex pair in the band gives the margin in the same way, and poles that a zero cancels within 2 % are left out. If every pole there is real, the margin is read as the bound of ζ = 1 (76.3°) and printed as such. A right-half-plane pole in the band, or no fit within 0.03, leaves the point without a reading. The pure pair is tried first because it also charges a zero's overshoot to the damping, which the poles alone do not.

The testbench prints the worst valid reading of each loop as `gm_pm_deg` and `sd_pm_deg`, the Iz return cuts included in `gm_pm_deg`, and the two return cuts alone as `iz_return_pm_deg` and `my_gate_pm_deg`. It names every point read from fitted poles and every return cut that stays below unity. A return cut that stays below unity is also read from its fitted poles where the pure pair fails, since the open-loop 180° says nothing of its damping. A loop that has no reading at some point fails the run. `.pz` on the closed circuit did not finish within 10 minutes at one point, so it is not used.

## Agreement

Where both readings are valid and the pair fits within 0.15, they agree within 4.6° at every corner (26 loops at tt, 25 at ss_cold, 23 at ff_hot). Where the loop is nearly first order (SD3 with 90° or more), the closed-loop response reaches −90° only through far poles, and the pair fit is refused or reads low. Such points keep their open-loop reading. The testbench compares the two readings on the follower cuts only, because the pair's margin assumes an integrating loop, and a return of unity DC gain can read 180° open while its closed loop still peaks.

At (10, 10, 5) the opened SDX circuit has one right-half-plane pole at every corner (DC return ratio −1551 at tt), and at ff_hot also at (1, 10, 5), (10, 1, 5) and (10, 10, 10). The squarer/divider's own positive loop exceeds unity when P is left free (the note Follower loops oscillated, section Open point). There only the closed-loop reading stands. Its response carries a zero below the natural frequency, and the pure pair charges that zero's overshoot to the damping. This is the conservative reading, and it matches what the loop does. A 1 mV step in the SDX probe at tt gave 35 % overshoot, which a pair of ζ ≈ 0.32 would give.

## Results

Schematic netlists, `signoff sim signoff/putratio.toml stability`, with the X capacitor of the squarer/divider at 70 × 70 um and no series resistor. The method above is that of the present testbench. The present compensation, a 48 um X capacitor in series with a 1.5/1.4 um triode pfet, was set in the note Squarer/divider follower compensation and the note Core revision: headroom, floating gate legs and supply path (attempt 6).

| Corner | gm_pm_deg | sd_pm_deg | worst GM point | worst SD point | method spread (deg) |
|---|---|---|---|---|---|
| tt | 72.0 | 40.2 | GDX at (10, 1), open loop | SDX at (10, 10, 5), closed loop | 4.6 |
| ss_cold | 73.6 | 44.4 | GDX at (10, 1), open loop | SDX at (10, 10, 5), closed loop | 3.4 |
| ff_hot | 70.2 | 38.1 | GDX at (10, 1), open loop | SDX at (10, 10, 5), closed loop | 4.5 |

Away from (10, 10, 5) the squarer/divider reads 60.4° or more (SDX at (10, 10, 10), ff_hot). The SDX pair at (10, 10, 5) sits at 1.7 to 1.9 MHz with ζ of 0.35 to 0.41.
