# Core revision: headroom, floating gate legs and supply path

The figures in this note come from the revision before the headroom revision (10/8 um loop devices, cascodes on VCN), so they do not describe the present core.

After the partition the core was revised against the plan's second budget (supply margin at VDD − 50 mV, |ΔIout/ΔVDD| ≤ 1.5 uA/V to 2 MHz with no peak over 2 dB, static error at ss_cold). Every figure below is from one `signoff sim signoff/putratio.toml BENCH --corner C --schematic` run of a scratch copy of the cells with the change applied, unless it says extracted. Grid error is the chain's `grid_error_fs_pct` (% of 20 uA), headroom the `headroom` testbench's supply margin, floor and worst the `supply` testbench at 1 kHz and up to 2 MHz.

## Starting point
The partitioned core, schematic, before any change:

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| grid error (% FS) | 1.95 | 3.26 | 2.41 |
| headroom (mV) | | 35 | |
| supply floor / worst (uA/V) | 1.79 / 2.84 | 2.83 / 6.06 | 1.55 / 2.39 |
| ripple (% p-p) | 2.86 | 10.8 | |
| step settling (us) | | 1.26 | |
| sd phase margin (deg) | 40.2 | 44.4 | 38.1 |

Removing the 20 fF wire loads that the old top level put on GG, SG, GD3 and SD3 took the tt ripple from 3.56 to 2.86 %, which confirms the plan's limit of about 20 fF on each floating node.

## Attempt 1: wide feeders, higher gate biases, cascodes under GG, SG and SD3 on a lower VCN
All four feeders 64/1 um, the VB replica 3.25/8 and the VBS replica 6/8 um, one cascode (w=8 l=1) under the sinks of GG, SG and SD3 each, and VCN lowered (its diode 1/4 instead of 0.5/4 um) so the cascodes fit.

- The floor fell to 0.77 / 0.90 / 0.70 uA/V and the headroom rose to 60 mV at ss_cold, with step settling 1.08 us.
- The peak near 1 to 2 MHz grew to 8.2 / 15.6 / 8.0 dB and the squarer/divider margin fell to 29.5 deg at tt.
- The grid error went to 3.53 % at tt and 19.3 % at ff_hot. At ff_hot (10, 10, 5) read 23.9 uA and the low outputs clamped near zero. With the VCN diode at 2/4 um the squarer/divider's own positive loop latched, with the output at 34 to 37 uA at every input.

Not kept. A lower VCN starves the squarer/divider output generator, and its positive loop then has a second stable state.

## Attempt 2: the geometric-mean side alone (kept)
Feeders 64/1 and VB replica 3.25/8 on the geometric-mean loop only, the cascode under GG on the existing VCN, the squarer/divider as before. With the wider trim law of the document Trim DAC:

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| grid error (% FS) | 1.95 | 2.13 | 2.06 |
| calibrated code | 12 | 17 | 7 |
| headroom (mV) | 210 | 60 | 295 |
| supply floor / worst (uA/V) | 2.70 / 3.44 | 2.94 / 6.34 | 2.39 / 2.97 |
| ripple (% p-p) | 3.36 | 12.3 | 2.78 |
| step settling (us) | 1.18 | 1.19 | 1.23 |
| gm / sd phase margin (deg) | 63.8 / 39.9 | 66.5 / 43.0 | 57.9 / 37.6 |

The static error is met at every corner and the supply margin at ss_cold passes 50 mV. The wider feeders cost the geometric-mean loop its margin at ff_hot, so its Y follower capacitor went from 70 to 80 um (gm margin 68.7 deg at ff_hot, 71.6 at tt, step 1.22 us at ss_cold). A 90 um capacitor gave 71 deg and 1.25 us.

The cascode under GG sits in triode at ss_cold, since VCN puts GGK near 0.45 V while GG falls to 0.25 to 0.5 V. Without it the floor is lower (1.74 / 2.02 / 1.53 uA/V) but the grid error at ss_cold goes to 2.77 %, so it stays until it has a bias of its own.

## Attempt 3: input steering switches
The per-block supply run put 3.2 uA/V at 1 MHz on the X input steering at ss_cold. Its switch (nfet w=4 l=0.15, gate at VDD) has about 0.1 V of overdrive there, so the pin voltage moves with VDD and the 1 pF column source turns that into input current. Switches of w=16 took the ss_cold ripple from 12.1 to 3.68 % and its peak from 6.6 to 2.0 dB; w=40 gave 3.90 %, from the added capacitance. Kept at w=16.

## Attempt 4: cascodes under SG and SD3
One w=4 l=1 cascode on VCN under the three legs of SG and of SD3, on top of attempt 2:

| Variant | grid tt / ss_cold / ff_hot (% FS) | codes | ripple tt / ss_cold / ff_hot (%) |
|---|---|---|---|
| SG and SD3 | 1.95 / — / 3.63 | 16 / — / 14 | 2.23 / — / 1.89 |
| SG only | 1.95 / — / 2.47 | 14 / — / 10 | 2.52 / — / 2.18 |
| SD3 only | 1.95 / — / 2.10 | 14 / — / 10 | 3.00 / — / 2.57 |
| SG and SD3, standing sinks 3.4/16 | 1.95 / 3.41 / 1.93 | 16 / 19 / 14 | 2.30 / 3.63 / 1.95 |
| as above, squarer/divider feeders 64/1, VBS 5/8 | 1.95 / 3.32 / 2.10 | 16 / 18 / 13 | 2.33 / 3.01 / 2.03 |
| as above, VBS 6/8 | 1.95 / 3.91 / 2.02 | 16 / 18 / 13 | 2.17 / 2.59 / 1.92 |

These centre the code and bring the floor to 0.86 / 1.61 / 0.72 uA/V, but at ss_cold (10, 10, 5) compresses to −3.3 % FS and (1, 2, 5) clamps near zero, because SG falls to 0.2 to 0.3 V at (10, 10, 5) and the cascode has no room. Not kept. The cure is a low cascode bias of its own for the floating gate cascodes, with the squarer/divider feeders widened so that VBS can rise, and that needs the compensation redone with it.

## Compensation trials
On attempt 1, with ideal resistors as a first look:

| Change | sd margin tt (deg) | step ss_cold (us) | supply peak ss_cold (dB) |
|---|---|---|---|
| SD capacitors 70 / 90 um | 25.4 | 2.63 | 7.7 |
| SD capacitors 70 / 70 um | 26.7 | 1.62 | 10.8 |
| 3 kΩ in series with the SDX capacitor | 48.3 | 1.22 | 14.8 |
| 6 kΩ in series with the SDX capacitor | 70.6 | 1.33 | 14.4 |
| 1.8 to 7 pF from VB and VBS to VDD | | | 13.5 to 14.4 |

A series zero on SDX sets the squarer/divider margin, while the 1 MHz peak does not follow the margin. Rippled one block at a time the bias and the core each move the output by 34 to 36 uA/V at 1 MHz and cancel to 4.7, so the peak is the residue of the bias lines and the loops not following VDD alike.

## Attempt 5: squarer/divider compensation with the geometric-mean changes
The squarer/divider X capacitor became 42 um in series with a triode pfet of about 12 kΩ (the note Squarer/divider follower compensation). Together with attempts 2 and 3:

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| gm / sd phase margin (deg) | 71.9 / 77.4 | 72.2 / 77.9 | 68.7 / 66.2 |
| grid error (% FS) | 1.94 | 2.13 | 2.07 |
| supply floor / worst (uA/V) | 2.70 / 2.78 | 2.94 / 3.04 | 2.39 / 2.49 |
| supply peak (dB) | 0.26 | 0.29 | 0.32 |
| ripple (% p-p) | 2.43 | 2.71 | 2.08 |
| step settling (us) | 1.19 | 1.18 | 1.25 |

The 1 MHz peak is gone, so the ripple now follows the floor, which attempt 2's GG cascode raises (case T1 of the design review).

## Trial: a low cascode bias for GG alone
A second diode (the VCN diode with W of 1.5, 2 and 3 um instead of 0.5 um) gated only the GG cascode, so that it saturates. The floor stayed at 2.77 to 3.5 uA/V and the sinks on GG fell into triode, which raised the squarer/divider's input: codes 5, 0 and 0 at tt and grid errors of 11, 32 and 96 % FS. The sinks on GG must sit at the drain voltage of the diodes they copy, so a cascode there needs every core cascode moved down together, which attempt 1 showed the squarer/divider does not survive. Not kept.

## Attempt 6: the squarer/divider zero on the extracted core
The whole run with the 42 um capacitor and a 1.5/1 um pfet read 53.9 deg at ff_hot on the extracted core, at the X follower at (10, 10, 5) (ζ 0.57). On the extraction, `signoff sim signoff/putratio.toml stability --corner ff_hot` and `step --corner ss_cold`:

| X capacitor (um) | pfet l (um) | sd margin ff_hot (deg) | step ss_cold (us) |
|---|---|---|---|
| 42 | 1.15 | 57.0 | |
| 42 | 1.4 | 60.2 | 1.24 |
| 48 | 1.15 | 62.3 | 1.10 |
| 48 | 1.4 | 62.4 | 1.08 |
| 54 | 1.4 | 65.8 | 1.53 |

Kept 48 um with l = 1.4 um: 61.3 deg at tt and 63.1 at ss_cold on the extraction.

## Attempt 7: the geometric-mean X capacitor at the crossings
`make crossings` read 58.6 deg for the geometric-mean loop at ff, 85 C, 1.71 V (the X follower at (1, 10), closed-loop reading). On the extracted core, `signoff sim tools/crossings.toml stability --corner ff_hot_lv`:

| X capacitor (um) | gm margin ff_hot_lv (deg) | gm margin ff_hot (deg) | step ss_cold (us) |
|---|---|---|---|
| 50 | 58.6 | 64.4 | 1.08 |
| 60 | 62.6 | 65.6 | 1.12 |
| 70 | 61.2 | 64.0 | 1.19 |

Kept 60 um.
