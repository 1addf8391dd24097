# Calibration gain over the corners

The figures in this note come from the core as first drawn, before its revision (schematic netlists).

The calibration stops at the code where the output at X = Y = Iw meets the reference, Iw plus about Iw/190. Any gain of the chain at that point other than one moves the code away from 16, by one code for about 1.04 % of output. With α(code) = (176 + code)/192 the chain calibrates to codes 14, 17 and 10 at tt, ss_cold and ff_hot, so ff_hot sits two codes below the 12 to 20 that we want, and its samples have less room downwards than the others.

| Corner | Code with (240 + code)/256 | Code with (176 + code)/192 |
|---|---|---|
| tt | 13 | 14 |
| ss_cold | 17 | 17 |
| ff_hot | 8 | 10 |

The old codes come from the calibration-mode operating points of `signoff sim signoff/putratio.toml model --corner CORNER --schematic` (transistor_code). The new ones are the same in that bench, in `chain` and in all three calibrations of `recal`.

## Gain of each block

We took operating points in calibration mode at code 16 with Ix = Iy = Iw = 5 uA, on a bench-only copy of the top level with zero-volt sources on the block boundaries. Each ratio is that block's gain at the calibration point:

| Block | Ratio | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Iw copy into X (`mirror_w`, `mirror_in`) | Ix/Iw | 0.9999 | 0.9990 | 1.0002 |
| geometric-mean loop | Iz/sqrt(Ix·Iy) | 0.9853 | 0.9896 | 0.9874 |
| trim DAC | α·Iz/Iz | 1.0000 | 0.9999 | 1.0001 |
| squarer/divider loop | 2·OUTH·Iw/(α·Iz)² | 1.0542 | 1.0118 | 1.0882 |
| output mirror | I(C)/(2·OUTH) | 0.9999 | 0.9999 | 1.0000 |
| comparator reference | Iref/Iw | 1.0054 | 1.0050 | 1.0060 |
| output against reference | I(C)/Iref | 1.0178 | 0.9837 | 1.0552 |

The blocks outside the loops hold their ratios within 0.1 % at every corner. The corner spread of 7.6 % lies in the squarer/divider loop.

## Cause

At the calibration point every device of the squarer/divider loop carries the same current (Iw/2 at X, α·Iz/2 in the sums, My = Iw/2), so the device law drops out and only the legs that build those currents count. The quarter legs into the sum nodes SG and SD3 (XWQG, XWQ3, XSAG, XSA3D, XSOG, XSO3D) are single uncascoded units. Their diodes sit behind VCN cascodes at 0.43 to 0.49 V of drain voltage, while SG and SD3 sit one loop-device VSG below the feeders and move with the process, the supply and the temperature:

| | tt | ss_cold | ff_hot |
|---|---|---|---|
| SG in calibration (V) | 0.69 | 0.52 | 0.87 |
| sum legs against their diodes | +1.2 to +1.4 % | +0.4 to +0.7 % | +1.6 to +2.1 % |
| half-scale X legs (XWH) against their diode | +0.16 % | +0.14 % | +0.18 % |

The loop returns My = 2·I3 − IX, and I3 holds My/4 itself. With the measured leg errors this gives My 5.1 % high at tt against 5.4 % in the operating point, so the loop multiplies a common error of the sum legs by about four. The geometric-mean legs into GG and GD3 carry errors of the same kind, but they change by only 0.4 % between corners.

## Fix

The fix lies inside the core and is not made here. We would cascode the sum legs, so that the three quarter legs on SG drain into one node behind a single nfet_01v8 w=4 l=1 cascode gated by VCN, and the same on SD3, as the half-scale legs XWHC and XSHC already are. The cascode drain then replaces three leg drains on SG, which also lowers the capacitance there.

A bench-only copy of the core with those two cascodes gives, from operating points and from `chain`:

| | tt | ss_cold | ff_hot |
|---|---|---|---|
| squarer/divider ratio at the calibration point | 1.0050 | 0.9930 | 1.0164 |
| calibrated code, chain | 18 | 19 | 17 |
| grid error, chain (% of 20 uA) | 1.95 | 2.46 | 3.49 |
| grid error without the cascodes (% of 20 uA) | 1.95 | 3.01 | 2.41 |

Every code then lies within 16 ± 4. The grid error improves at ss_cold but grows at ff_hot, where (10, 10, 5) goes from +2.04 to +3.49 % of 20 uA. There the uncascoded legs had offset part of the loop's gain at high output, so the cascodes have to be made together with the squarer/divider's high-output work. The cascodes also need room at SG. In calibration at ss_cold SG is only 0.52 V, and at (10, 10, 5) and 1.71 V it falls to 0.2 to 0.3 V, so they work in triode there unless the feeders give up some of their voltage.

The revised core tried these cascodes (the note Core revision: headroom, floating gate legs and supply path, attempt 4) and did not keep them, because SG leaves them no room at ss_cold. Its sum legs on SG and SD3 are still single uncascoded units, and in the last whole run it calibrates to codes 12, 17 and 7.
