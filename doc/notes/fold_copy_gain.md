# Calibration landed 3 % high

The figures in this note come from the first cut, before the core was drawn (schematic netlists, 8/8 um loop devices, trim law (240 + code)/256).

The first whole chain at tt calibrated to code 17 and then read 5.16 uA at (5, 5, 5), 3.2 % above the ideal, so the grid error was 5.4 % of full scale at (10, 10, 5).

## Cause
In calibration the X and Y inputs take folded copies of Iw. Those copies came from a PMOS mirror whose diode sat at its VSG while the cascoded copies sat 0.44 V below VDD, so they were 1.4 % low. Both inputs low by 1.4 % makes the calibration-mode output 2.8 % low, and the search trimmed the gain up by that much for normal mode.

## Fix
The fold's PMOS diode became a high-swing cascode like the copies. An operating point in calibration mode now gives 5.002 uA into each input against 4.999 uA from the pin in normal mode, and the comparator reference is 5.021 uA, Iw(1 + 1/256) as the first cut intended. The chain then calibrates to code 13 and the grid error at tt is 1.89 % of full scale. The present reference leg adds about Iw/190 instead, half a trim step of the reading with the wider trim law.
