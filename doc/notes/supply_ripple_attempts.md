# Supply ripple attempts

The figures in this note come from schematic revisions before the core was drawn, from the first cut to the cascoded trim DAC, and the per-block figures from the core as first drawn.

The ripple testbench (50 mV, 1 MHz on VDD, (10, 5, 5), code 16) gives 5.55 % p-p of the reading at tt against 2 %, schematic. Probing the internal currents in the same run at tt gave these peak-to-peak ripples, each as a share of its own mean:

| Current | Ripple |
|---|---|
| input mirror copies to the geometric-mean loop | 0.2 to 0.3 % |
| Iz copy out of the geometric-mean loop | 0.15 % |
| trim DAC output into the squarer/divider | 1.4 % |
| squarer/divider output (Iout/2) | 5.5 % |

So the geometric-mean side looked quiet in this transient, the DAC's uncascoded PMOS legs (their VSD follows VDD against a diode load) add about 1.4 %, which the squaring doubles, and the squarer/divider adds the rest.

That reading holds for the currents leaving the geometric-mean loop at this one point, not for its supply path. Rippled one block at a time in an .ac run, the geometric-mean loop alone moves the output by about 20 uA/V at 1 MHz and the bias alone by 17, and the two cancel to the measured peak (the note Supply rejection against frequency). The geometric-mean side is therefore not quiet at 1 MHz; it is balanced against VB.

## Attempt 1: VB held to VSS at 1 MHz
A 20 pF capacitor from VB to VSS (a bench-only trial) filters VB below 1 MHz, so the loops' source nodes stop following VDD. Ripple rose to 10.1 % at tt and the DAC output's share to 5.8 %. VB must keep following VDD, and the trial was dropped.

## Attempt 2: cascode on the squarer/divider's D3 sinks
D3 is the M3 follower's control node and follows VDD, so its three uncascoded sinks (standing current, alpha·Iz/4, Iout/8) see the ripple on their drains. One shared cascode at VCN brought the ripple from 5.55 to 5.40 % at tt and moved the grid error from 1.89 to 1.97 % FS. Too small a gain to keep; not committed.

## Attempt 3: trim DAC cascodes and a filtered splitter well
The DAC's output ripple turned out to be displacement current through junctions and overlaps into OUT, not drain conductance. Self-biased lvt cascodes on every unit group and a separate, filtered n-well for the splitters brought it from 1.46 to 0.19 % at tt with Iz = 5 uA (the note Supply rejection of the trim DAC). The whole IP went from 5.55 to 3.94 % at tt, 11.86 to 11.27 % at ss_cold and 4.70 to 3.21 % at ff_hot, and the grid error at tt from 1.892 to 1.890 % FS. Kept.

## Next
The squarer/divider's floating gate node, whose sinks are uncascoded because G sits as low as 0.3 V, and at ss_cold the geometric-mean side, whose Iz already carries 8 % p-p into the DAC.
