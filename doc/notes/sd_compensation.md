# Squarer/divider follower compensation

The figures in this note come from the core as first drawn, before its revision (16/1 um geometric-mean feeders, no cascode under GG), on schematic netlists and on that core's extraction.

The squarer/divider holds two flipped-voltage followers. The X follower has its high-impedance drain at SDX and feeds P through XSFP, and the M3 follower has its drain at SD3 and feeds Q through XSFQ. Each drain carries a MIM capacitor to VDD, like the feeder sources. The output generator feeds the My current back into both sums, so the loop has positive feedback of its own, and at (10, 10, 5) the X follower, opened alone, leaves a right-half-plane pole. There the margin is read from the closed loop only.

With the X capacitor at 70 × 70 um (about 10 pF) and no resistor, the X follower at (10, 10, 5) read 40.2° at tt, 44.4° at ss_cold and 38.1° at ff_hot, against 60. We wanted 60° at every point and corner without giving up the step settling, and with the supply peak held within 2 dB of the floor.

## Compensation

We put a resistor in series with a smaller X capacitor. With the sizes first kept, 42 um and l = 1.15 um, its zero sat near 3.3 MHz at tt, close to the X follower's crossover. The M3 capacitor and both feeders are unchanged. The table gives the sizes in the core now, which were set on the revised core's extraction (section Extracted core).

| Device | Nets | Model | Size | Value |
|---|---|---|---|---|
| XSCX | SDX, SDXC | sky130_fd_pr__cap_mim_m3_1 | 48 × 48 um | about 4.6 pF |
| XSRX | SDXC (drain), VSS (gate), VDD (source and bulk) | sky130_fd_pr__pfet_01v8 | w = 1.5 um, l = 1.4 um | about 16 kΩ at tt, 15 to 19 kΩ over the corners |
| XSC3 | SD3, VDD | sky130_fd_pr__cap_mim_m3_1 | 50 × 50 um | about 5.0 pF, unchanged |

The resistor is a pfet in triode with its gate at VSS and its source at VDD. It carries no DC current, so both its source and drain sit at VDD and its gate sees the whole supply. At l = 1.15 um its channel resistance moves by −6 % to +14 % over the corners (13.4 kΩ at tt, 15.2 at ss_cold, 12.6 at ff_hot), less than the high-resistance poly (−12 % to +10 %), because the fast corner is also the hot one. It needs no new device kind in the layout script, which draws it as an array of one unit between two dummies, in its own n-well at VDD. A poly resistor works as well (sky130_fd_pr__res_high_po_0p35, l = 12.6 um, about 13.5 kΩ at tt, substrate at VSS), with the figures in the poly table below, but the layout script has no generator for it yet.

## Figures

Schematic netlists, `signoff sim signoff/putratio.toml BENCH --corner C --schematic`. The supply peak is the largest |ΔIout/ΔVDD| up to 2 MHz over the 1 kHz floor, and the floors are unchanged (1.79, 2.83 and 1.55 uA/V).

| Figure | Corner | Before | After |
|---|---|---|---|
| sd_pm_deg | tt | 40.2 | 78.7 |
| sd_pm_deg | ss_cold | 44.4 | 75.3 |
| sd_pm_deg | ff_hot | 38.1 | 71.4 |
| gm_pm_deg | tt, ss_cold, ff_hot | 72.0, 73.6, 70.2 | 72.0, 73.6, 70.2 |
| step settling (us) | ss_cold | 1.26 | 1.22 |
| step settling (us) | tt, ff_hot | 1.25, 1.30 | 1.23, 1.30 |
| supply worst (uA/V) | tt, ss_cold, ff_hot | 2.84, 6.06, 2.39 | 2.13, 4.61, 1.77 |
| supply peak (dB) | tt, ss_cold, ff_hot | 4.0, 6.6, 3.8 | 1.5, 4.2, 1.2 |
| ripple (% p-p) | tt, ss_cold, ff_hot | 2.86, 10.98, 2.34 | 2.04, 8.24, 1.65 |
| output noise (nA rms) | tt | 14.4 | 13.6 |
| grid error (% FS) | tt | 1.947 | 1.945 |

The worst point is still the X follower at (10, 10, 5), now with ζ of 1.11 at tt, 0.96 at ss_cold and 0.84 at ff_hot. Every squarer/divider point at the three corners is read from the opened cut or from the pure closed-loop pair, except the X follower at (10, 10, 10), ff_hot, which reads 74.9° from a fitted pair at 51 MHz with ζ of 0.95. Start-up holds at all three corners, and the supply current at tt is 131 uA. The new devices carry no DC current, so the DC figures are those of the former compensation (the headroom testbench reads 36, 14 and 44 mV at tt, ss_cold and ff_hot).

## How the supply peak reaches the output

The supply peak cannot be taken below 2 dB at ss_cold by this compensation while the step stays within 1.5 us. We rippled the supply (S) and, in a second run of the same netlist, injected an ac current at the squarer/divider's Iz input AZ (H), with the X capacitor at 40 um and M3 capacitors of 40 to 70 um, at ss_cold. The ratio S/H came out nearly the same for every size up to 1 MHz:

| Frequency (MHz) | 0.1 | 0.3 | 0.6 | 0.9 | 1.3 |
|---|---|---|---|---|---|
| S/H over its DC value, M3 capacitor 40 um | 1.06 | 1.38 | 1.96 | 2.34 | 2.63 |
| S/H over its DC value, M3 capacitor 70 um | 1.06 | 1.37 | 1.90 | 2.19 | 2.28 |
| H over its DC value, M3 capacitor 40 um | 1.00 | 0.97 | 0.90 | 0.82 | 0.71 |
| H over its DC value, M3 capacitor 70 um | 0.97 | 0.80 | 0.55 | 0.43 | 0.32 |

So the ripple meets the squarer/divider where Iz does, already rising by 7 dB at 0.9 MHz, and the M3 follower passes it as a low-pass filter. The Ix step reaches the output along the same path, so every size that filters the peak away also slows the step's tail. With the former 70 and 50 um capacitors, taking the squarer/divider's own VDD devices off the ripple (both feeders and both capacitors) changes the response at ss_cold by only 0.3 to 0.9 uA/V. The geometric-mean loop's feeders and capacitors alone put 18 uA/V on the output at 0.9 MHz, against 12 uA/V of nearly opposite phase from the rest. Holding VBS, VB, VBN and VCN ideal against their own references lowered the peak by 0.8 dB at most. The peak at ss_cold must therefore come down upstream of the squarer/divider.

## Trials

### Earlier trials

These trials came first and are the starting point.

| X cap (um) | M3 cap (um) | Series resistor | sd_pm_deg at tt | Step at ss_cold (us) | Supply peak |
|---|---|---|---|---|---|
| 70 | 90 | none | not read | not read | 0 dB |
| 50 | 70 | none | 38.9 | 2.13 | 0.1 dB at tt, 1.0 at ss_cold |
| 35 to 40 | 50 to 60 | none | 28 to 34 | not read | not read |
| 70 | 50 | ideal 2 kΩ | 48 | 1.35 | not read |
| 50 | 70 | ideal 5 kΩ | 64 | 2.11 | 1.06 dB at ss_cold |
| 70 | 50 | ideal 5 and 10 kΩ | no valid reading at (10, 10, 5) | not read | not read |

### Capacitor sizes alone

Supply peak at tt and ss_cold, and step settling at ss_cold, with no resistor.

| X cap (um) | M3 cap (um) | Peak at tt (dB) | Peak at ss_cold (dB) | Step (us) |
|---|---|---|---|---|
| 70 | 30 | 9.33 | 11.97 | 1.64 |
| 70 | 40 | 6.66 | 9.28 | 1.45 |
| 70 | 50 | 4.01 | 6.60 | 1.26 |
| 70 | 70 | 0.30 | 2.04 | 1.86 |
| 70 | 90 | 0.00 | 0.01 | 3.01 |
| 50 | 30 | 6.12 | 8.99 | 0.84 |
| 50 | 40 | 3.81 | 6.63 | 0.78 |
| 50 | 50 | 1.76 | 4.44 | 1.20 |
| 50 | 70 | 0.12 | 0.98 | 2.13 |
| 50 | 90 | 0.00 | 0.00 | 3.15 |
| 40 | 50 | 1.20 | 3.83 | 1.32 |
| 40 | 60 | 0.35 | 2.14 | 1.73 |
| 40 | 70 | 0.09 | 0.77 | 2.21 |
| 30 | 50 | 0.94 | 3.49 | 1.39 |
| 20 | 50 | 0.80 | 3.32 | 1.43 |
| 15 | 50 | 0.77 | 3.27 | 1.45 |

The M3 capacitor sets both the peak and the step. A smaller X capacitor lowers the peak a little, and the step is fastest near 50 um. The X follower's margin at tt without a resistor is 19.5° at 30 um, 33.6° at 40 um and 41.4° at 50 um.

### M3 feeder width

XSFQ at w = 8, 16, 32 and 64 um (l = 1 um) with the X capacitor at 40 um changes the M3 follower's speed as the capacitor does, and every point lands on the same trade-off.

| XSFQ width (um) | M3 cap (um) | Step at ss_cold (us) | Peak at ss_cold (dB) |
|---|---|---|---|
| 8 | 40 | 1.16 | 4.33 |
| 8 | 50 | 1.59 | 2.32 |
| 8 | 60 | 2.12 | 0.71 |
| 16 | 50 | 1.32 | 3.83 |
| 16 | 60 | 1.73 | 2.14 |
| 32 | 50 | 1.17 | 4.75 |
| 32 | 60 | 1.52 | 3.12 |
| 32 | 70 | 1.93 | 1.69 |
| 64 | 60 | 1.42 | 3.68 |
| 64 | 70 | 1.79 | 2.26 |

A 2 dB peak at ss_cold costs 1.6 to 1.9 us of settling whichever way it is reached, so the feeders keep their 16/1 size.

### Resistor in series with the M3 capacitor

Ideal resistors of 2 to 20 kΩ with the X capacitor at 40 um and the M3 capacitor at 50 um lowered the peak at ss_cold from 3.83 to 3.36 dB at best (10 kΩ) and slowed the step from 1.32 to 1.51 us. We dropped it.

### Resistor in series with the X capacitor

Ideal resistor, M3 capacitor at 50 um. Margins at tt, ss_cold and ff_hot, step at ss_cold, and peak at tt and ss_cold. An asterisk marks a corner where some point is read from fitted closed-loop poles.

| X cap (um) | R (kΩ) | sd_pm_deg | Step (us) | Peak (dB) |
|---|---|---|---|---|
| 40 | 6 | 57.1, 66.1, 48.0 | 1.30 | 1.27, 3.94 |
| 40 | 8 | 64.6, 74.6, 53.9 | 1.29 | 1.29, 3.97 |
| 40 | 10 | 71.2, 78.9, 60.4 | 1.28 | 1.31, 3.99 |
| 40 | 12 | 75.9, 79.2, 66.3 | 1.27 | 1.33, 4.02 |
| 45 | 6 | 63.4, 73.0, 54.7 | 1.23 | 1.54, 4.24 |
| 45 | 8 | 72.0, 72.3, 61.8 | 1.21 | 1.57, 4.28 |
| 45 | 10 | 77.6, 75.6, 68.3* | 1.20 | 1.59, 4.31 |
| 45 | 12 | 79.5, 76.7, 73.0* | 1.18 | 1.61, 4.33 |
| 50 | 6 | 68.7, 76.8, 59.3 | 1.13 | 1.90, 4.61 |
| 50 | 8 | 77.1, 80.7, 66.3* | 1.10 | 1.92, 4.64 |
| 50 | 10 | 80.3, 71.1*, 74.1* | 1.07 | 1.94, 4.66 |
| 50 | 12 | 79.0, 69.2*, 73.5* | 1.05 | 1.96, 4.67 |

At tt alone, 2, 4 and 8 kΩ gave 27.1°, 33.3° and 45.1° at 30 um, 41.4°, 49.0° and 64.6° at 40 um, and 49.3°, 59.2° and 77.1° at 50 um. The ff_hot corner needs the most resistance. A large resistor also keeps loop gain up at high frequency, where the X follower's closed loop at (10, 10, 10), ff_hot, stops looking like a pure pair. Those points are read from fitted poles, and we kept clear of them at the sign-off corners.

High-resistance poly, sky130_fd_pr__res_high_po_0p35, substrate at VSS. Its resistance is about 1 kΩ per um of length plus 0.7 kΩ of heads at tt, 10 % more at ss_cold and 12 % less at ff_hot.

| X cap (um) | Length (um) | R at tt (kΩ) | sd_pm_deg | Step (us) | Peak (dB), tt, ss_cold, ff_hot |
|---|---|---|---|---|---|
| 35 | 14.1 | 15.0 | 70.6, 77.3, 60.6 | 1.33 | 1.10, 3.78, 0.84 |
| 35 | 17.1 | 18.0 | 67.3, 73.5, 66.2 | 1.32 | 1.11, 3.80, 0.85 |
| 35 | 21.1 | 22.0 | 62.1, 58.9, 69.6 | 1.31 | 1.12, 3.82, 0.85 |
| 38 | 12.6 | 13.5 | 68.2, 78.8, 63.6 | 1.29 | 1.22, 3.92, 0.93 |
| 40 | 11.1 | 12.0 | 75.9, 79.2, 63.3 | 1.27 | 1.30, 4.02, 1.01 |
| 40 | 12.6 | 13.5 | 77.5, 78.3, 66.8 | 1.26 | 1.31, 4.03, 1.01 |
| 40 | 14.1 | 15.0 | 77.9, 76.5, 69.8* | 1.26 | 1.32, 4.04, 1.02 |
| 40 | 17.1 | 18.0 | 76.6, 72.9, 69.5* | 1.24 | 1.33, 4.06, 1.03 |
| 42 | 11.1 | 12.0 | 77.9, 78.5, 66.3 | 1.24 | 1.41, 4.14, 1.10 |
| 42 | 12.6 | 13.5 | 78.8, 76.7, 70.6* | 1.23 | 1.42, 4.15, 1.11 |
| 44 | 9.6 | 10.5 | 77.4, 77.2, 65.1 | 1.21 | 1.51, 4.25, 1.20 |
| 44 | 11.1 | 12.0 | 79.1, 77.4, 69.9* | 1.20 | 1.52, 4.26, 1.21 |

Below 40 um the margin at tt falls as the resistor grows.

Triode pfet, sky130_fd_pr__pfet_01v8, gate at VSS, source and bulk at VDD, on the VDD side of the capacitor.

| X cap (um) | w/l (um) | R at tt, ss_cold, ff_hot (kΩ) | sd_pm_deg | Step (us) | Peak (dB), tt, ss_cold, ff_hot |
|---|---|---|---|---|---|
| 40 | 1.5/1 | 11.7, 13.4, 10.9 | 75.9, 79.2, 63.9 | 1.27 | 1.38, 4.08, 1.08 |
| 40 | 1.4/1 | 12.5, 14.3, 11.7 | 76.6, 78.2, 66.3 | 1.26 | 1.38, 4.09, 1.08 |
| 40 | 2/1.5 | 13.1, 14.8, 12.5 | 76.9, 77.7, 67.3 | 1.26 | 1.44, 4.15, 1.14 |
| 42 | 1.5/1 | 11.7, 13.4, 10.9 | 77.8, 78.3, 67.9 | 1.23 | 1.49, 4.20, 1.18 |
| 42 | 1.5/1.15 | 13.4, 15.2, 12.6 | 78.7, 75.3, 71.4* | 1.22 | 1.51, 4.23, 1.21 |

On this core we kept 1.5/1.15. On its extraction 1.5/1 read only 61.4° at ff_hot, and 1.5/1.3 lost margin at tt (section Extracted core).

### Corner crossings

The kept compensation at the four crossings of the supply and temperature ranges, `signoff sim tools/crossings.toml BENCH --corner C --schematic`.

| Crossing | sd_pm_deg | gm_pm_deg | Step (us) | Peak (dB) |
|---|---|---|---|---|
| ss_cold_hv | 77.8 | 73.2 | 1.24 | 1.42 |
| ff_hot_lv | 70.9* | 70.5 | 1.28 | 0.95 |
| ss_cold_rc_low | 77.1 | 69.7 | 1.03 | 5.19 |
| ff_hot_rc_high | 75.7* | 74.0 | 1.54 | 0.63 |

At ff_hot_lv the X follower reads from fitted pairs at (1, 10, 5) and (10, 1, 5), 18 MHz with ζ of 0.93, and at (10, 10, 10), 47 MHz with ζ of 0.83, which is the worst. At ff_hot_rc_high it reads from real poles at (1, 10, 5) and from pairs with ζ of 0.98 to 0.99 at the other two. The step at ff_hot_rc_high was 1.55 us before this change too, where the high capacitors slow the M3 follower.

### Extracted core

The core drawn by the layout script and extracted with its capacitances, `make layout`, then `signoff sim signoff/putratio.toml BENCH --corner C`. The core's own sign-off (`signoff run signoff/core.toml`, DRC, LVS, extraction and its DC row) passes with the new pfet, drawn as its own one-unit array.

| X compensation | sd_pm_deg, tt, ss_cold, ff_hot | Step at ss_cold (us) | Peak (dB), tt, ss_cold, ff_hot |
|---|---|---|---|
| 70 um, no resistor | 40.1, 43.2, 37.0 | 1.31 | 8.4, 7.7, 9.0 |
| 42 um, pfet 1.5/1 | 71.4, 77.8, 61.4 | 1.29 | 5.3, 5.7, 5.7 |
| 42 um, pfet 1.5/1.15 | 71.8, 76.4, 64.6 | 1.28 | 5.3, 5.7, 5.7 |
| 42 um, pfet 1.5/1.3 | 66.7 at tt, 67.5 at ff_hot | not read | 5.2 at tt |

The extraction costs the X follower about 7° at tt and ff_hot and raises the supply peak at every corner. The worst points are (10, 1, 5) at tt, where the closed-loop pair reads 71.8° against 87.2° on the cut, and (10, 10, 5) at ss_cold and ff_hot. gm_pm_deg reads 71.8, 73.3 and 70.1.

On the extraction of the revised core (64/1 um geometric-mean feeders, the cascode under GG, the layout redrawn for them), 42 um with l = 1.15 um read only 57.0° at ff_hot. A 48 um capacitor with l = 1.4 um read 62.4° there and settled in 1.08 us at ss_cold, slightly ahead of l = 1.15 um on both, and it was kept (the note Core revision: headroom, floating gate legs and supply path, attempt 6). The whole run's margins are in the README's results table.

## Reading the X follower

With a series resistor the X follower's closed-loop response carries the zero, and at (10, 10, 5) with the 70 um capacitor and 5 kΩ it is no pure pair (0.57 rms misfit). The stability testbench now falls back to the poles of a rational fit where the opened cut is not valid and no pure pair fits, and reads real poles as the bound of ζ = 1. The method is in the note "Loop stability of the followers", section Method. That earlier case now reads 67.7° from a pair at 0.77 MHz with ζ of 0.75. It is not a real-pole loop: a zero at 0.52 MHz lifts the closed-loop response by 2.4 dB near 0.63 MHz. A response with more structure than five poles can follow, or with a right-half-plane pole, still fails the run.

## Open points

- On this core the supply peak at ss_cold stays at 4.2 dB over the floor (4.6 uA/V), against 2 dB. Meeting it here would cost the step about 0.5 us, so it waits for the ripple to be cut upstream of the squarer/divider. On the revised core, with the wider input steering switches, the 1 MHz peak is gone and the supply figure is the floor (the note Core revision: headroom, floating gate legs and supply path, attempt 5).
- On this core's extraction the worst margin was 64.6° at ff_hot, at (10, 10, 5), and the supply peak 5.3 to 5.7 dB at every corner.
- The margin is read as phase only. The resistor holds loop gain up at high frequency, and the testbench reads no gain margin.
