# Core layout and supply ripple

The figures in this note come from the revised core before the squarer/divider zero was sized on its extraction, with a 42 um X capacitor, a 1.5/1 um pfet and the geometric-mean X capacitor at 50 um.

The drawn core is one stack of device tiers under a block of the four compensation capacitors. A vertical corridor runs up the middle of the stack and holds no device. Every array whose row is wider than one side of the corridor is parted about it, half on each side, with a dummy added at each new end, so the common-centroid pattern keeps its centre in the corridor. The loop row sits at the bottom.

Each loop's two feeders form one array when the loops' feeders differ in size, as they do now (64/1 um for the geometric-mean loop, 16/1 um for the squarer/divider). Feeders of one size are interleaved as G S S G. A lone device, such as the cascode under GG or the triode resistor, stands in a row of three with a dummy at each end, and such a row is never parted.

The nets that follow VDD are the nets of the PMOS devices that no NMOS gate takes, plus the capacitor top plates. Today these are GDX, GDY, SDX, SD3, SDXC, GG, SG, GP, GQ, SP, SQ, VB, VBS and the four feeder gates, and the script derives the set from `cells/core.spice`. Their wiring is kept apart from the quiet nets, which are VSS, the cascoded sink node GGK and every node that an NMOS gate takes (SOD, GD3, VBN, VCN, the mirror diodes). A capacitor between the two kinds draws ripple current, and so does one from VDD itself to a quiet node. VDD to VSS and VDD to a following net cost nothing.

- **Channels.** Each channel holds, from the bottom, the quiet tracks of the row below, strapped up, then a VSS track, then the band. The band carries the following nets of the row above, strapped down, between two VDD tracks over a met1 VDD plate. Under an NMOS row a second VSS track covers the band. Quiet nets share a level wherever their extents leave room.
- **Straps.** A following net's drain strip is contacted at its lower end, so its strap does not run over the device. VDD met2 runs beside each such strap where it fits, and VDD met3 fills the band lanes beyond each track's ends.
- **Spine.** Following nets that reach more than one tier or a capacitor run up the corridor in met5 over a met4 VDD shield, with VDD met5 in every lane no trunk uses. Quiet tracks cross the corridor in met2 under a VSS met3 ladder, never under the VDD shield.
- **Quiet trunks.** The quiet nets run vertically in met4 outside the corridor, clear of every band they would cross where there is room.
- **Capacitors.** The capacitors stand in two columns beside the top of the spine, the left ones mirrored so that each top plate faces it. Each trunk turns into its plate in met4 over a met3 VDD plane that also joins the bottom plates, and VDD met4 surrounds every top plate.
- **Series resistor.** The squarer/divider X capacitor goes to VDD through the triode pfet XSRX, and its bottom plate (SDXC) follows VDD like the plates of the others. The script takes any PMOS named with the role letter R, source and bulk at VDD, as such a resistor. Its capacitor stands at the foot of its column, and the resistor row sits in the top tier under it. SDXC runs in the band and the spine like every following net, its trunk next inside its column's own trunks, and enters the plate in met3 below the top plate's turn. The bottom plate keeps 1.4 um from the VDD plane (capm.2b asks 1.2 um, Magic 1.34 um), and a VDD met2 floor under it takes its capacitance to VDD rather than to the substrate. SDXC runs about 45 um in all.

## What the extraction added

The first extraction (capacitors in a row above the stack, every net on plain met3 tracks and met4 trunks) put these capacitances on the nodes that must follow VDD. Quiet means every node other than VDD and the following nets.

| Node | all (fF) | to quiet nodes (fF) | of which VSS (fF) |
|---|---|---|---|
| GDX | 265 | 24.3 | 13.2 |
| GDY | 481 | 39.3 | 19.9 |
| SDX | 450 | 21.2 | 14.3 |
| SD3 | 277 | 36.9 | 22.4 |
| GG | 66 | 43.3 | 19.9 |
| SG | 51 | 27.2 | 12.7 |

We located the extra ripple by editing the extracted core in a bench-only copy of the `supply` testbench at tt. Moving every capacitor between a following net and a quiet node onto VDD brought the worst |ΔIout/ΔVDD| from 4.69 to 2.89 uA/V, against 2.84 on the schematic. The loop devices' wells (about 29 fF from each of GP, GQ, SP and SQ to VSS) made no difference. The contributions carry both signs, as the architecture's figures for the GM and SD nodes predict (putratio architecture, Revision after the first whole run), so removing one group alone can raise the total.

Magic's extraction has a property that decided most of the layout. The fringe of a wire's edge goes to the substrate unless metal of the same layer lies beside the edge, whatever lies below. A met2 strap over a met1 plate keeps about a fifth of its fringe to the substrate, and met5 over a met4 plane nearly half, while VDD tracks of the same layer 0.4 to 1.6 um away leave almost none. Shields therefore need neighbours on the same layer, not only a plane underneath.

## Changes and their figures

The rows were made on the core before its revision, with four 16/1 feeders, no cascode under GG and both squarer/divider capacitors to VDD. Each row is the layout after that change, tt, extracted, `signoff sim signoff/putratio.toml supply --corner tt` and `ripple --corner tt`. The schematic gives 2.84 uA/V and 2.86 %. Every row passed `signoff run signoff/core.toml`.

| Change | supply (uA/V) | ripple (% p-p) | area (um²) |
|---|---|---|---|
| first extraction | 4.69 | 4.75 | 63,771 |
| following nets strapped down into VDD bands, met5 spine over met4, capacitors beside the spine | 4.13 | 4.19 | 51,280 |
| VDD met5 lanes in the spine, VDD met4 round the top plates | 4.74 | 4.79 | 53,988 |
| VSS track between the quiet tracks and the band | 4.01 | 4.07 | 54,264 |
| every following net shielded, not only GG, SG and the top plates, with VDD met2 beside the down-straps and VDD in the empty band lanes | 3.74 | 3.80 | 51,873 |
| device-free corridor, arrays parted about it, quiet crossings in met2 under VSS | 3.48 | 3.53 | 61,764 |
| strips contacted at their lower end, VSS cover over bands under NMOS rows | 3.41 | 3.45 | 63,518 |
| quiet trunks kept clear of the bands | 3.17 | 3.20 | 67,866 |
| shared quiet levels, 0.7 um track pitch, VSS ladder over the crossings | 3.21 | 3.24 | 61,518 |
| loop row at the bottom of the stack | 3.17 | 3.20 | 58,165 |
| narrower corridor and gaps, feeders in their own tier | 3.13 | 3.16 | 56,138 |

The third row is worse than the second although the following nets lost most of their capacitance to VSS. The new VDD metal sat next to quiet nodes (31 fF from VDD to SOD, 25 to GD3, 31 to WIN), and VDD couples into a quiet node as a following net does. The VSS track, the corridor and the band-clear trunks all serve that side of the problem.

In the last row the spine was first narrowed until the outer VDD lanes vanished, which read 3.07 uA/V but left 6.5 fF from GDY and SDX to VSS. The figure came from two errors cancelling, so we kept the lanes.

## Results

These are from the revised core as drawn then (`make layout`, which passed `signoff run signoff/core.toml`), with `signoff sim signoff/putratio.toml supply --corner C` and `ripple --corner C`, and `--schematic` for the schematic columns.

| Corner | supply, schematic (uA/V) | supply, extracted (uA/V) | ripple, schematic (%) | ripple, extracted (%) |
|---|---|---|---|---|
| tt | 2.78 | 2.83 | 2.43 | 2.52 |
| ss_cold | 3.04 | 3.01 | 2.71 | 2.51 |

Before the revision the same runs gave 2.84, 3.13, 2.86 and 3.16 at tt, and 6.06, 6.01, 10.98 and 10.65 at ss_cold. The drawn core now adds 0.05 uA/V and 0.09 % at tt to the schematic, against 0.29 uA/V and 0.30 % before, and at ss_cold it reads slightly better than the schematic, as it did before. The specification's limit on ripple is 2 % and the project row on supply rejection is 1.5 uA/V, so both are still missed, by the circuit rather than the layout.

| Node | all (fF) | to quiet nodes (fF) | of which VSS (fF) |
|---|---|---|---|
| GDX | 386 | 3.0 | 2.0 |
| GDY | 701 | 2.9 | 2.0 |
| SDX | 300 | 2.5 | 1.7 |
| SD3 | 392 | 4.1 | 3.1 |
| SDXC | 364 | 2.4 | 2.2 |
| GG | 92 | 4.7 | 2.9 |
| SG | 158 | 7.5 | 4.6 |

GG fell from 145 fF, since its four sinks now sit behind the cascode XGKG. The core is 203 by 320 um (64,975 um², against 56,138 before the revision and 63,771 for the first extraction), and its extraction holds 4,888 fF of wiring capacitance.

## Side effects

The extra capacitance at the loops' nodes slows them, and the squarer/divider loop, whose margin now comes from the series zero of XSRX and its capacitor, feels it most. From `signoff sim signoff/putratio.toml stability --corner C` and `step --corner C`:

| Corner | Netlist | gm_pm_deg | sd_pm_deg | settle_us |
|---|---|---|---|---|
| tt | schematic | 71.9 | 77.4 | 1.19 |
| tt | extracted | 66.8 | 64.6 | 1.29 |
| ss_cold | schematic | 72.2 | 77.9 | 1.18 |
| ss_cold | extracted | 67.9 | 68.9 | 1.27 |
| ff_hot | schematic | 68.7 | 66.2 | |
| ff_hot | extracted | 64.4 | 54.0 | |

At ff_hot the drawn core misses the 60 deg row on the squarer/divider margin. We located the loss in bench-only copies of the extracted core at tt. With all wiring capacitance other than VDD to VSS removed, the margins return to 72.0 and 77.4 deg. Removing that of SP and SQ alone (about 100 fF each, half of it to VDD and 29 fF of well to VSS) gives back 6 deg, that of SDX to VDD and SD3 3 deg, and that of SDXC 2 deg. GP and GQ carry 4.6 deg of the geometric-mean loss.

Two layout variants did not close the gap:

- Searching the array order with the loop held at the bottom put the feeders in the tier above it and cut SP, SQ, GP and GQ by about 20 fF each. It read 65.1 deg at tt and 54.5 at ff_hot, with 2.89 uA/V and 2.64 % at tt, so the order is as before.
- Dropping the met2 floor under the fed bottom plate as well gave 67.8 deg at tt and 55.3 at ff_hot, with 2.95 uA/V at tt. The floor stays.

## What remains

The squarer/divider margin at ff_hot needed about 6 deg more with the wiring as drawn. That had to come from the compensation (the resistor or the X capacitor) set against the extracted core, since neither layout variant above moved it by more than 1.5 deg there. It came from a 48 um X capacitor with a 1.5/1.4 um pfet (the note Core revision: headroom, floating gate legs and supply path, attempt 6). SG is still the following node with most capacitance to quiet nodes (7.5 fF), then GG (4.7 fF) and SD3 (4.1 fF). Before the revision, moving all of that onto VDD and dropping the capacitance from VDD to quiet nodes gained 0.36 uA/V at tt in a bench-only copy. The supply and ripple rows are missed on the schematic too.
