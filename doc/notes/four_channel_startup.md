# Four-channel chain: slow start of the splitter

The first whole run of `signoff/putratio4.toml` (2026-12-24, commit bcebdb1) ended SIGNOFF FAIL because the chain testbench ran past signoff's default 30 minutes at all three corners. Four channels with the logic through d_cosim run for about 25 minutes a corner on one thread when the machine is otherwise idle, and longer under load. The chain testbench is now allowed 90 minutes (`minutes = 90`), and CI's wall time grows by about half an hour.

Run alone with that allowance (`signoff sim signoff/putratio4.toml chain4 --corner C`, commit cb702f3), the chain gives:

| | tt | ss_cold | ff_hot |
|---|---|---|---|
| calibration time from PG (us) | 14.95 | 15.36 | 14.25 |
| codes of channels 0 to 3 | 16, 16, 16, 16 | 18, 18, 18, 18 | 16, 16, 16, 16 |
| worst grid error of the four channels (% of 20 uA) | 1.97 | 3.87 | 3.11 |
| the single channel's code and grid error | 16, 1.96 | 17, 1.96 | 14, 1.94 |

The calibration time and the grid error at ss_cold and ff_hot are missed and listed in `signoff/pending`.

## Cause
The search starts about 6 us after PG, where the single channel starts right after its settling cycles, so IWOK of channel 0 rises late. The splitter's Iw fold gate (GW) carries the gates of the fold diode and the four copies, 20 units of 32/20 um pfet_01v8, roughly 70 pF. From a cold start the NMOS cascode bias VCN comes up first from IBIAS, and only then does Iw pull GW down, so the copies rise at about Iw divided by that capacitance. Once GW is near its level the mirror settles with a time constant of about C/gm of the diode, near 1.7 us at Iw = 5 uA. The search therefore starts while the copies are still creeping up, and each channel's comparator reference moves under it. At tt the codes happen to land on 16, and at ss_cold and ff_hot they land two codes off. These figures are estimates from the sizes; the waveform of GW has not been saved.

The mismatch testbench, which starts from its operating point with PG low and so from a settled splitter, was run without mismatch at ss_cold and ff_hot (`signoff sim signoff/putratio4.toml mismatch4 --corner C --samples 0`, commit cb702f3). At ff_hot all four channels end on code 14, the single channel's code, which supports the cause above. At ss_cold they end on code 18 there too, where the single channel finds 17, so at ss_cold a second shift of one code adds to the slow start. Its cause is not known yet. The splitter's mean Iw copy is 0.05 % low at ss_cold, far less than the 1.04 % of one code, and the 5 Ohm rails, the IBIAS copies and the calibration point's distance from a code boundary have not been checked.

## What would fix it
The copies' area is set by their matching (σ ≤ 0.1 % from area) and their W/L by the fold's VSG at ss_cold, so the gate capacitance cannot shrink. The fold needs a faster drive of GW that costs little standing current, since the four-channel supply current is 599.1 uA against 600 at tt. Two ways are open and neither is built: a start-up pull-down on GW that acts until the Iw copy reaches its level, and a gate buffer on the fold diode. The logic could also wait for the copies before it searches, but the calibration must still end within 10 us of PG.
