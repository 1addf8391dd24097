# Trim DAC

The trim DAC copies Iz from the geometric-mean loop into the squarer/divider loop with the gain α(code) = (240 + code)/256. Code 16 is unity, code 0 gives −6.25 % and code 31 gives +5.86 %.

Iz arrives as an NMOS cascoded sink on IZ, so the DAC presents a PMOS diode to VDD there. Every PMOS on IZ is the same pfet_01v8 unit (w=4 l=4, Iz/32):

- the diode, 32 units;
- the main leg, 30 units (240/256), straight into OUT;
- the binary block, 4 units (32/256), into a common node that 32 equal splitters divide.

Each splitter is a pair of equal pfet_01v8 switches (w=2 l=4) from the common node, one to OUT and one to the dump node, with their gates on the complementary outputs of two kit inverters. Bit N steers 2^N splitters, and one more splitter always goes to dump, so the block adds 0 to 31/256 of Iz to OUT. The step sizes depend on splitter matching alone, while a mismatch of the four block units only scales the trim range.

The dump node is a diode-connected nfet_01v8 (w=2 l=16) whose W/L is 1/16 of the load's, so it sits at the OUT voltage when Iz/16 is dumped at code 16. Dumped current is the only supply current beyond Iz and α·Iz, at most 32/256 of Iz.

| Pin | Direction | Note |
|---|---|---|
| VDD, VSS | supply | |
| IZ | current out | Iz, 1 to 10 uA, taken by a cascoded NMOS sink, pin at VDD − VSG |
| OUT | current out | α·Iz into the squarer/divider input diode (four nfet_01v8 w=2 l=4), 0.55 to 0.8 V |
| T0 to T4 | logic in | code bits from the calibration logic, T4 is the MSB |

## Results

The `dac` bench sinks Iz through an ideal source with 1 GΩ and 1 pF, loads OUT with the input diode, counts the code from 0 to 31 with one code a microsecond and 10 ns edges, and runs Iz = 1, 5 and 10 uA as three instances in one transient. `benches/dac_measure.py` averages OUT over the last 30 % of each code and prints the worst of the three currents. Trim figures are relative to code 16, and the LSB of the step error is (I31 − I0)/31. The settling time runs from a code change until OUT stays within 0.25 LSB, sampled at 10 ns at most.

Schematic, `signoff sim signoff/putratio.toml dac --corner CORNER`:

| Corner | trim_down_pct | trim_up_pct | dnl_lsb | settle_ns | extra_supply_ua | IZ at 10 uA (V) |
|---|---|---|---|---|---|---|
| tt | 6.225 | 5.837 | 0.003 | 61 | 1.25 | 0.712 |
| ss_cold | 6.221 | 5.834 | 0.003 | 50 | 1.24 | 0.568 |
| ff_hot | 6.231 | 5.841 | 0.004 | 51 | 1.25 | 0.906 |
| ff_hot at 1.71 V | 6.229 | 5.840 | 0.005 | 53 | 1.25 | 0.726 |
| ss_cold at 85 C | 6.229 | 5.840 | 0.006 | 54 | 1.25 | 0.703 |

The last two rows are crossings run once by hand with `--at`. An AC run by hand gives about 3 to 4 pF on IZ, a 0.05 us pole at 5 uA and 0.18 to 0.19 us at 1 uA over the three corners. The kit inverter switches the 16 splitter gates of bit 4 in 3 to 5 ns at ss_cold.

## Mismatch

The `dac` rows have no samples, so CI judges them without mismatch. We ran the tt deck by hand with the kit's mismatch switched on for seeds 1 to 10 (three independent instances each):

| Figure | Range over 10 seeds |
|---|---|
| dnl_lsb, worst of three instances | 0.15 to 0.48 |
| trim_down_pct | 6.04 to 6.25 |
| trim_up_pct | 5.69 to 5.84 |
| I16/Iz | about 0.6 % sigma |

Every sample met 0.5 LSB, but the largest was close, so a 3-sigma step error near 0.5 LSB must be expected. The matching of the main leg against the diode is discussed in `doc/notes/dac_gain_matching.md`.
