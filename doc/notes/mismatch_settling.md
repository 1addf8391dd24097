# Mismatch testbench read the output before it settled

The figures in this note come from the revision before the headroom revision (10/8 um loop devices, cascodes on VCN), so they do not describe the present core.

The mismatch testbench took its after-trim figure as the average output over the last 0.4 us of an 11.2 us transient. Calibration ends near 10.06 us, when CAL falls and the pins take over from the calibration copies, and at (10, 2, 5) the output then falls from about 4.8 uA to its final 4.02 uA over roughly 2 us. The window at 10.8 to 11.2 us sat in that tail.

The model's mismatch part showed it first. Its 300 draws at tt gave a mean of +0.22 % of reading after trim, and the DC reference of the same run gives +0.45 % at (10, 2, 5) on the transistors (0.09 % of 20 uA), while the 30 transistor samples averaged +2.99 %. The samples that did not rail at code 0 averaged +2.7 %, so the rail was not the cause.

A nominal run of the testbench extended to 16 us showed the output at 4.05 uA at 11.2 us, 4.017 uA at 12 us and flat at 4.0169 uA from 12.5 us, which is +0.45 % of the 4 uA reading, the DC figure. The old window read about +2 % more than the settled output.

The transient now runs to 14 us, so the window (13.6 to 14 us) starts 3.5 us after calibration ends. The before-trim window (0.2 to 0.9 us, from the operating point with PG low) was already settled.
