# Reference splitter for four channels

`ref_split` (`cells/ref_split.spice`) lets four unchanged `putratio` channels share one Iw and one IBIAS. Each reference current enters a cascoded NMOS diode, an equal cascoded NMOS leg folds it into a high-swing cascoded PMOS diode, and four cascoded PMOS copies source it from VDD into the channels' IW and IBIAS pins. The cascode bias is made inside from IBIAS, so the splitter needs no bias pins.

| Pin | Type | Function |
|---|---|---|
| VDD, VSS | supply | as the channels |
| IW | current in | shared Iw, 5 to 10 uA into the pin |
| IBIAS | current in | shared bias reference, 5 uA into the pin |
| IW0 to IW3 | current out | one Iw copy into each channel's IW pin |
| IB0 to IB3 | current out | one IBIAS copy into each channel's IBIAS pin |

## Headroom
The channel's IW pin sits at 0.61 V at ss_cold and Iw = 10 uA, so each copy and its cascode share about 1.05 V below VDD − 50 mV. The NMOS fold leg and its cascode must fit below the PMOS gate GW, which is VDD − 50 mV less one VSG of the fold.

- The kit's pfet_01v8 at W/L = 4 needs 1.35 V of VSG at 10 uA at ss_cold once L is 4 um or more (1.30 V only at L = 1 um). The Iw units therefore run at W/L = 6.4 (four 32/20 um units per copy), which gives 1.297 V in the testbench and leaves GW at 0.36 V.
- The PMOS cascodes are 32/0.5 um (16/0.5 um for IBIAS) with their gates at VSS. Their source then sits one cascode VSG above VSS, which at ss_cold splits the room about evenly between copy and cascode. A weak diode for this gate would sit near VSS at ss_cold anyway, as the channel's own VCP does (40 mV).
- VCN comes from a 1/8 um NMOS diode fed with about IBIAS/4 through an uncascoded sink and a PMOS mirror. It holds the NMOS diodes and fold legs about 0.19 V above VSS, and the sink starts VCN because every other NMOS path depends on it. Note that the IW path therefore needs IBIAS to be present.

## Matching
The kit gives nfet_01v8 and pfet_01v8 a threshold mismatch only, σVT = A/sqrt(W·L) with A = 3.356 mV·um and 5.856 mV·um (`models_global.spice`). Its current-factor terms are commented out in `models_fet.spice`, so the estimate is σ(I)/I = (gm/ID)·σVT. One copy's deviation from the mean of four has sqrt(3/4) of that σ. Only the copies themselves differ from one channel to the next. The NMOS diode and leg, the PMOS diode and the mean of the copies move all four channels together.

| Group | Size (um) | gm/ID at tt (1/V) | σVT (mV) | σ (% of the current) |
|---|---|---|---|---|
| Iw copy | 4 × 32/20 | 8.68 | 0.116 | 0.100 per copy, 0.087 from the mean |
| Iw NMOS diode, fold leg | 8 × 16/8 each | 19.1 | 0.105 | 0.20 each |
| Iw, common gain of the four copies | | | | 0.31 |
| IBIAS copy | 24/4 | 11.2 | 0.598 | 0.67 per copy, 0.58 from the mean |
| IBIAS, common ratio | | | | 1.1 |

A cascode's threshold moves its copy's current only through the copy's output conductance, by less than 0.005 %. The IBIAS copies set standing currents that calibration absorbs, so they were sized for headroom at a modest area.

## Results
The figures below come from single-testbench runs of 2026-12-24 under a scratch configuration that held the same testbenches, cells and corners as `signoff/putratio4.toml`, which did not exist yet. The whole run `signoff run signoff/putratio4.toml` of 2026-12-24 at commit bcebdb1 gave the same headroom and copy figures at every corner, and σ 0.085 % for the Iw copy 0 from its 200 samples (row `split_copy_mismatch`).

The testbench `benches/split_headroom.sp` loads the splitter with four channels (extracted core, code 16, CAL low, HOLD high, Ix = Iy = 5 uA, IBIAS = 5 uA) at VDD − 50 mV. Margins are VDS − VDSAT of the splitter's own devices, the worst of every copy unit and cascode.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Iw copies and cascodes, Iw = 10 uA (mV above VDSAT) | 422 | 303 | 430 |
| Iw copies and cascodes, Iw = 5 uA (mV above VDSAT) | 489 | 382 | 448 |
| IBIAS copies and cascodes (mV above VDSAT) | 416 | 346 | 370 |
| folds and input diodes, Iw = 10 / 5 uA (mV above VDSAT) | 111 / 138 | 111 / 136 | 115 / 145 |
| VSG of the Iw fold at 10 uA (V) | 1.254 | 1.297 | 1.171 |
| mean Iw copy / IW at 10 / 5 uA | 0.99985 / 1.0000 | 0.99949 / 0.99976 | 1.0002 / 1.0003 |
| mean IBIAS copy / IBIAS | 0.99996 | 0.99964 | 1.0003 |
| supply current at Iw = 10 uA, copies included (uA) | 77.6 | 77.5 | 77.6 |

The four copies of each kind are equal to 1e-8 % without mismatch. Of the 77.6 uA, 60 uA flow into the channels' pins in place of the external currents, and the splitter's own current is 17.6 uA (both folds and the VCN branches).

`benches/split_mismatch.sp` runs the splitter alone at Iw = 10 uA with its outputs held at the channels' pin voltages at tt. Under `signoff sim` of the scratch configuration with `--corner tt --samples 1000`, with the kit's mismatch models and seeds 1 to 1000, a copy's deviation from the mean of its four gives σ = 0.086 % for Iw and 0.60 % for IBIAS (4000 deviations each), and the mean over the copies gives σ 0.29 % of Iw and 1.1 % of IBIAS. These agree with the estimates above.

The splitter's gate area is 15,840 um², of which 12,800 um² are the twenty 32/20 um PMOS units of the Iw fold and copies.
