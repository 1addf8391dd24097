# Where the co-simulated logic is found

The calibration logic enters ngspice through `cells/cal_sar.spice`, a `d_cosim` instance that loads `build/cal_sar.vvp` (built by `make rtl`) into Icarus.

## What failed

A wrapper that names the logic as `build/cal_sar.vvp` runs from the project root, but under `signoff sim` and `signoff run` every deck runs in its own folder under `build/signoff/`. Icarus then finds no file. ngspice only warns that the co-simulator has no ports and goes on with every logic output held at 0, so a careless bench would time out on DONE rather than fail loudly. signoff does report the missing file as an ngspice error.

## Cause

- `d_cosim` passes the first entry of `sim_args` to Icarus unchanged, and Icarus opens it relative to the working folder.
- ngspice lowers the case of the `sim_args` string, so an absolute path only works where it has no capital letter.

## Fix

The wrapper names the logic as `$ROOT/build/cal_sar.vvp`. We checked how signoff treats it:

| How the wrapper reaches the run | `$ROOT` replaced | Result |
|---|---|---|
| `.include cells/cal_sar.spice` in the deck | yes | passes; the file is linked into the run folder as `./cosimN` |
| included by a cell file that the deck includes | yes | passes |
| `cal_sar` listed in `[library] cells` | no | fails, Icarus looks for `$root/build/cal_sar.vvp` |
| relative `build/cal_sar.vvp` in the wrapper | not needed | fails in the run folder |

So `cal_sar` must stay out of `[library] cells` and be included by the deck or by `cells/putratio.spice`, and `make rtl` must run before any bench that co-simulates.

A plain ngspice run from the project root does not understand `$ROOT`. The co-simulation test writes its own copy of the wrapper with `$ROOT` replaced by `.`, which keeps the path relative to the root and free of capitals. A deck run from the root outside signoff can include the same copy, written with

    sed 's|\$ROOT|.|' cells/cal_sar.spice > build/cal_sar.spice
