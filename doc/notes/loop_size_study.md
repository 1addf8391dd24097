# Loop device size

The figures in this note come from a schematic revision with 8/8 um loop devices, before the long standing-current sinks, the squarer/divider's own gate bias VBS and the 16/1 um feeders (the note Static error at the slow and fast corners), so "present" below means that revision.

Both translinear loops use one pfet_01v8_lvt size, each device in its own n-well with source tied to bulk. The loop gate bias VB comes from an lvt replica in the bias block at a quarter of the loop W/L, and every loop device carries a standing current from an nfet sink (l = 4) gated from the bias reference. We compared loop sizes around W/L = 1 and retuned the two standing currents for each size at tt. The replica was scaled with every size, at the loop's own L, to keep its quarter W/L. Every other device was left as it is.

## How the figures were found

- The standing currents were searched with a DC operating-point sweep of the 16 grid points at code 16, with the gain normalised at (5, 5) in place of the trim. Run at the code that the chain settles on, this sweep agrees with the chain testbench within 0.05 % of full scale at every point except (1, 1) and (1, 2), which settle slowly in the chain.
- Sink widths were stepped by 0.05 to 0.2 um. 0.42 um is the kit's minimum width.
- The best pair for each size was then run in the chain testbench (grid_error_fs_pct, trim_code), the headroom testbench (margin_mv) and the stability testbench (gm_pm_deg, sd_pm_deg).
- The retuned 8/8 and 10/8, 12/8 and the present design were also run in the chain and headroom testbenches at ss_cold and ff_hot.

Every figure below is a schematic simulation through signoff sim. The worst point is given as (Ix, Iy) in uA at Iw = 5 uA, with its error in % of 20 uA. The calibration time was 9.05 us in every chain run.

The sinks carry less than their width ratio to the reference diode suggests. Simulated at tt with 0.7 V on the drain and 5 uA in the reference:

| Sink W (um) | 0.42 | 0.45 | 0.6 | 0.65 | 0.7 | 0.75 | 0.8 | 1.0 | 1.15 | 1.25 |
|---|---|---|---|---|---|---|---|---|---|---|
| Current (uA) | 0.49 | 0.52 | 0.66 | 0.72 | 0.77 | 0.83 | 0.89 | 1.11 | 1.32 | 1.46 |

The present sinks (1.0 and 0.6 um) therefore carry 1.11 and 0.66 uA at tt, not the 1.25 and 0.75 uA of the width ratio.

## Results at tt

Chain, headroom and stability testbenches at tt:

| Loop W/L (um) | VB replica | GM sink W (uA) | SD sink W (uA) | Grid error (% FS) | Worst point | Trim code | Margin (mV) | GM PM (deg) | SD PM (deg) |
|---|---|---|---|---|---|---|---|---|---|
| 8/8 (present) | 2/8 | 1.0 (1.11) | 0.6 (0.66) | 1.89 | (10, 5) −1.89 | 13 | 212 | 67.0 | 44.7 |
| 8/8 | 2/8 | 1.15 (1.32) | 0.65 (0.72) | 1.79 | (10, 5) −1.79 | 13 | 217 | 66.9 | 45.5 |
| 6/8 | 1.5/8 | 0.7 (0.77) | 0.42 (0.49) | 2.47 | (10, 5) −2.47 | 13 | 96 | 70.0 | 49.6 |
| 10/8 | 2.5/8 | 1.25 (1.46) | 0.75 (0.83) | 1.86 | (1, 10) +1.86 | 13 | 289 | 64.8 | 46.8 |
| 10/8 | 2.5/8 | 1.25 (1.46) | 0.8 (0.89) | 1.95 | (1, 2) −1.95 | 13 | 292 | 64.9 | 47.2 |
| 12/8 | 3/8 | 1.25 (1.46) | 0.75 (0.83) | 1.93 | (10, 5) −1.93 | 12 | 339 | 63.3 | 47.3 |
| 12/8 | 3/8 | 1.25 (1.46) | 0.8 (0.89) | 2.00 | (10, 5) −2.00 | 12 | 341 | 63.4 | 47.7 |
| 8/10 | 2/10 | 1.0 (1.11) | 0.42 (0.49) | 1.98 | (1, 10) +1.98 | 13 | 130 | 60.3 | 44.9 |
| 8/10 | 2/10 | 1.0 (1.11) | 0.45 (0.52) | 1.95 | (1, 10) +1.95 | 13 | 132 | 60.3 | 45.0 |
| 12/12 | 3/12 | 1.15 (1.32) | 0.65 (0.72) | 1.80 | (10, 5) −1.80 | 13 | 216 | 40.4 | 43.7 |

The smallest worst-point error that the DC sweep found for each size, with ideal trim, was 1.83 (8/8), 2.50 (6/8), 1.84 (10/8), 1.76 (12/8), 1.96 (8/10) and 1.83 % FS (12/12). The chain figures differ from these by the trim step (one LSB is 0.39 % FS at the (10, 5) point) and by the slow (1, 2) point.

## Results at ss_cold and ff_hot

Chain and headroom testbenches, with the standing currents tuned at tt:

| Loop W/L, sinks (um) | ss_cold error (% FS) | Worst point | Code | Margin (mV) | ff_hot error (% FS) | Worst point | Code | Margin (mV) |
|---|---|---|---|---|---|---|---|---|
| 8/8, 1.0 and 0.6 (present) | 4.78 | (10, 10) −4.78 | 19 | 176 | 3.89 | (10, 5) −3.89 | 4 | −21 |
| 8/8, 1.15 and 0.65 | 5.26 | (10, 10) −5.26 | 19 | 178 | 3.74 | (10, 5) −3.74 | 4 | −12 |
| 10/8, 1.25 and 0.75 | 2.56 | (1, 10) +2.56 | 19 | 244 | 2.96 | (10, 5) −2.96 | 5 | 63 |
| 12/8, 1.25 and 0.75 | 2.25 | (1, 10) +2.25 | 19 | 294 | 2.80 | (10, 5) −2.80 | 5 | 115 |

12/12 ties with the retuned 8/8 at tt but was not taken to the corners, because its GM phase margin falls to 40 deg. The 10/8 size went in its place, and 12/8 was added to see the trend.

## Observations

- At tt every size from W/L 0.8 to 1.5 lands between 1.8 and 2.0 % FS once its standing currents are retuned. No size beats the present design at tt by more than 0.1 % FS, which is a quarter of a trim LSB at (10, 5).
- The tt figure is a trade between (10, 5), which is negative, and (1, 10), which is positive. More GM standing current raises (1, 10) about four times faster than (10, 5), and the SD standing current mainly sets (10, 10).
- The trade comes from an X/Y asymmetry of the geometric-mean loop that no size removed, 12/12 included. With the retuned 8/8, Iz is 6.93 uA at (10, 5) and 7.01 uA at (5, 10). Node G moves from 0.33 V at (1, 10) to 0.66 V at (10, 1) while D3 stays between 0.65 and 0.71 V, and the uncascoded copies on G then differ from their counterparts on D3 by up to 1 % (the Iz/2 copy) and 2 % (the standing-current sink). This is a likely contributor and is left to the loop's own work.
- A larger W/L helps strongly at the corners. 10/8 roughly halves the ss_cold error and cuts the ff_hot error by a quarter against the present design, and it brings the ff_hot headroom from −21 to +63 mV (the note Loop headroom at ff_hot). 12/8 continues the trend.
- A smaller W/L loses headroom (96 mV at 6/8, 130 mV at 8/10). Its SD loop also wants less standing current. 8/10 balances near the minimum sink width, but 6/8 wants less than a 0.42 um sink gives at l = 4, so its (10, 10) point cannot be balanced by width alone.
- The GM phase margin is 70.0 deg at 6/8, 67.0 at 8/8, 64.8 at 10/8, 63.3 at 12/8, 60.3 at 8/10 and 40.4 at 12/12, so longer loop devices cost more margin than wider ones.
- The SD phase margin misses 60 deg for every size tried, the present design included (44 to 50 deg). Its worst point is the SD X follower at (10, 10) with Iw = 5 uA, where the opened loop shows a negative DC gain (−934 in the present design), so the figure there is not a conventional margin. We did not pursue it in this study.
- At (1, 1) the output is below 1 nA in every size with SD sinks of 0.66 to 0.83 uA, which costs 1.0 % FS, and (1, 2) gives 0.15 to 0.22 uA instead of 0.4 uA. In square-law terms the My current that the loop asks for at (1, 1) falls below the standing current that the output sink removes. The (1, 2) point then starts from a starved output diode and settles slowly in the chain.

## Choice

By the tt grid error alone, 8/8 with sinks of 1.15 and 0.65 um (1.32 and 0.72 uA) is best, at 1.79 against 1.89 % FS. The gain is within a quarter LSB, and this pair is worse than the present one at ss_cold (5.26 against 4.78 % FS).

10/8 with a 2.5/8 replica and sinks of 1.25 and 0.75 um (1.46 and 0.83 uA) is the best size overall. It ties the present design at tt (1.86 % FS), gives much lower errors at both corners, raises the headroom at every corner (+63 mV at ff_hot, where 8/8 fails), and costs 2 deg of GM phase margin (64.8 deg). It does not clearly beat 8/8 at tt, so the cells stay at 8/8 with 1.0 and 0.6 um sinks for now. 10/8 is the size we propose for the corner work, where the standing currents will need retuning across corners as well.

The corner work took 10/8 um with a 2.5/8 um replica (the note Static error at the slow and fast corners, attempt 5). The present core keeps 10/8 um loop devices with sinks of 3.75/16 and 2.8/16 um, and its VB replica is 3.25/8 um.
