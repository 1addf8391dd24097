# Trim DAC

The trim DAC copies Iz from the geometric-mean loop into the squarer/divider loop with the gain α(code) = (176 + code)/192. Code 16 is unity, code 0 gives −8.33 % and code 31 gives +7.81 %. One step is 0.52 % of Iz, and because the output goes with α², about 1.04 % of reading.

The span is sized to the spread of the output before trim. When it was chosen, 30 mismatch samples at tt spread with a sigma of 7.7 % of reading (8.68 % in the last whole run), mostly from the loop devices, so the output span of about ±16 % keeps most samples off the ends of the code range as long as the nominal code stays near 16.

Iz arrives as an NMOS cascoded sink on IZ, so the DAC presents a PMOS diode to VDD there. Every PMOS on IZ is the same pfet_01v8 unit (w=5.3 l=4, Iz/24):

- the diode, 24 units;
- the main leg, 22 units (176/192), into OUT;
- the binary block, 4 units (32/192), into a common node that 32 equal splitters divide.

The unit is wider than square so that the 24-unit diode has the W/L of 32 square units. That keeps IZ 0.56 V above VSS at ss_cold and 10 uA, where the core's Iz sink needs it. The 50 units put about 4 pF on IZ.

Each group drains into pfet_01v8_lvt cascodes (w=0.65 l=1, one for two units) whose gate is IZ, so the diode is a self-biased cascode and every unit sits at one drain voltage, 0.3 to 0.5 V below VDD. That drain voltage follows VDD, which keeps the units' junctions and drain conductance out of the supply path. The lvt VSG is about 0.5 V below a unit's, so IZ stays where a plain diode would put it and no bias voltage is needed.

Each splitter is a pair of equal pfet_01v8 switches (w=2 l=4) from the common node, one to OUT and one to the dump node, with their gates on the complementary outputs of two kit inverters. Bit N steers 2^N splitters, and one more splitter always goes to dump, so the block adds 0 to 31/192 of Iz to OUT. The step sizes depend on splitter matching alone, while a mismatch of the four block units only scales the trim range.

The splitters sit in their own n-well, the node `well`, fed from VDD through about 100 kΩ of high-resistance poly and held to VSS by 9.8 pF of MIM. Their sources and drains are referred to VSS (the common node by the gates at VSS, OUT and dump by their loads), so on a VDD well their junctions would pass the supply ripple into OUT. Only leakage flows into the well, and its time constant is about 1 us. The inverters stay on VDD, because a code change would otherwise draw about 0.8 pC from the filtered node and leave a slow tail on OUT.

The dump node is a diode-connected nfet_01v8 (w=2 l=12) whose W/L is 1/12 of the load's, so it sits at the OUT voltage when Iz/12 is dumped at code 16. Dumped current is the only supply current beyond Iz and α·Iz, at most 32/192 of Iz.

| Pin | Direction | Note |
|---|---|---|
| VDD, VSS | supply | |
| IZ | current out | Iz, 1 to 10 uA, taken by a cascoded NMOS sink, pin at VDD − VSG |
| OUT | current out | α·Iz into the squarer/divider input diode (four nfet_01v8 w=2 l=4), 0.55 to 0.8 V |
| T0 to T4 | logic in | code bits from the calibration logic, T4 is the MSB |

## Results

The `dac` bench sinks Iz through an ideal source with 1 GΩ and 1 pF, loads OUT with the input diode, counts the code from 0 to 31 with one code a microsecond and 10 ns edges, and runs Iz = 1, 5 and 10 uA as three instances in one transient. `benches/dac_measure.py` averages OUT over the last 30 % of each code and prints the worst of the three currents. Trim figures are relative to code 16, and the LSB of the step error is (I31 − I0)/31. The average step is also printed in % of the code-16 current (step_pct). The settling time runs from a code change until OUT stays within 0.25 LSB, sampled at 10 ns at most.

Schematic, `signoff sim signoff/putratio.toml dac --corner CORNER`:

| Corner | trim_down_pct | trim_up_pct | step_pct | dnl_lsb | settle_ns | extra_supply_ua | IZ at 10 uA (V) |
|---|---|---|---|---|---|---|---|
| tt | 8.331 | 7.810 | 0.521 | 0.003 | 48 | 1.67 | 0.703 |
| ss_cold | 8.329 | 7.808 | 0.521 | 0.003 | 45 | 1.67 | 0.560 |
| ff_hot | 8.332 | 7.810 | 0.521 | 0.004 | 47 | 1.67 | 0.897 |
| ff_hot at 1.71 V | 8.330 | 7.809 | 0.521 | 0.004 | 49 | 1.67 | 0.717 |
| ss_cold at 85 C | 8.330 | 7.809 | 0.521 | 0.005 | 41 | 1.67 | 0.695 |

In the last whole run the calibration ends at codes 12, 17 and 7 at tt, ss_cold and ff_hot (`chain` and `recal`). The low code at ff_hot comes from the squarer/divider's sum legs inside the core, as described in the note Calibration gain over the corners.

In the 30 samples of the last whole run's `mismatch` testbench (core extracted) three samples end at code 0, and the after-trim band misses `mismatch_after_trim`. The figures and the attempts on them are in the note Mismatch after trim.

The last two rows of the table are crossings, run with the `--at` option of `signoff sim` (vdd=1.71 at ff_hot, temp=85 at ss_cold). An ac analysis of the DAC at tt, outside the sign-off benches, gives a 0.05 us pole on IZ at 5 uA and 0.18 us at 1 uA. The kit inverter switches the 16 splitter gates of bit 4 in 3 to 5 ns at ss_cold.

At ss_cold, 1.71 V and 10 uA the units keep 0.30 V of drain voltage against a VDSAT of 0.09 V, and the main-leg cascode keeps 0.61 V against 0.20 V with OUT at 0.79 V (code 31). The block cascode is the tightest device, with 0.23 V against 0.21 V there, and at ff_hot and 1.71 V it is 25 mV into triode. The trim range at that crossing differs from tt by less than 0.001 % of Iz, so the block copy is not measurably affected.

## Supply rejection

A 50 mV, 1 MHz sine on VDD moves OUT by 0.19 % peak to peak at Iz = 5 uA and code 16 at tt and ff_hot and by 0.20 % at ss_cold, against 1.34 to 1.56 % before the cascodes and the filtered well. The testbench is a plain ngspice deck outside the sign-off configuration, described in the note Supply rejection of the trim DAC. An ideal Iz sink is assumed. A capacitance from IZ to VSS outside the DAC adds its own displacement current, 0.18 % for 15 fF, because IZ must follow VDD.

## Mismatch

The `dac` rows have no samples, so CI judges them without mismatch. The tt deck was also run outside the sign-off rows with the kit's mismatch switched on, seeds 1 to 10 (three independent instances each):

| Figure | Range over 10 seeds |
|---|---|
| dnl_lsb, worst of three instances | 0.13 to 0.47 |
| trim_down_pct | 8.17 to 8.35 |
| trim_up_pct | 7.54 to 7.77 |
| I16/Iz | 0.65 % sigma |

Every sample met 0.5 LSB, but the largest was close, so a 3-sigma step error near 0.5 LSB must be expected. The cascodes are written with `m`, so their copies share one draw, which only moves the common drain voltage by millivolts. The matching of the main leg against the diode is discussed in the note Gain matching of the trim DAC.
