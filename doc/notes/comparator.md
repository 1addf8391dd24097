# Comparator

The comparator decides, once per calibration bit, whether the product current steered into node C exceeds the reference sink (Iw plus about Iw/190). Both currents come from cascoded mirror outputs outside the block, so C is a high-impedance node that integrates their difference.

While HOLD is high, C and a matched dummy node are held at VMID. When HOLD falls, both are released and C integrates the net current for three clock cycles. STROBE then fires a StrongARM latch that reads C against the dummy, and an SR latch keeps the result on CMP until the next strobe. The dummy carries the same capacitance as C, so switch charge, kickback and any VMID movement reach both latch inputs alike.

## Ports

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.71 to 1.89 V |
| VMID | input | mid-rail reference from the bias block, two 60 kΩ poly resistors with 4 pF of MIM decoupling |
| C | input | integrating node, where the product current meets the reference sink |
| HOLD | logic input | high holds C and the dummy at VMID, the falling edge starts integration |
| STROBE | logic input | high fires the latch, with HOLD still low |
| CMP | logic output | full swing, high when C ended above the dummy (product above reference) |

HOLD and STROBE enter through kit inverters (`sky130_fd_sc_hd__inv_1`). The decision is registered by the logic at the clock edge that ends the strobe cycle.

## Design

- Node C is about 90 fF in all at tt: a 20 fF MIM capacitor, the latch input, the kickback compensation and about 40 fF for the two mirror outputs. A quarter LSB at Iw = 5 uA (13 nA) moves it by about 40 mV in 300 ns.
- The dummy has the same parts, with 41 fF more MIM in place of the mirror outputs.
- Each node has its own transmission gate to VMID, and a third gate joins C to the dummy. At release the VMID gates open two inverter delays before the joining gate. Each node then takes the charge of its own VMID gate, and the joining gate's charge splits evenly between them whatever its threshold. The release step between the nodes is below 0.6 mV at all three corners.
- The latch is an NMOS-input StrongARM with 4/1 um input devices. It draws current only during the strobe and holds no static path once decided.
- Two small MOS capacitors, gate on C and on the dummy with source and drain on the latch clock, give back charge as the strobe rises. They offset the common-mode kickback of the input pair (see below).
- The latch nodes drive equal inverters, which set a NOR SR latch, and CMP is buffered by one more kit inverter.

## Results

The decision testbench is `benches/comparator.sp`, run with `signoff sim signoff/putratio.toml comparator --corner CORNER`. C is fed by 5 uA against a sink of 5 uA minus, then plus, a quarter LSB, each source with 20 MΩ and 20 fF. VMID comes from the bias block. The delay is from STROBE at 0.9 V to CMP at 0.9 V on the second decision.

| Corner | correct | delay_ns | idd_idle_ua |
|---|---|---|---|
| tt, 1.80 V, 27 °C | 2 | 1.08 | 0.011 |
| ss_cold, 1.71 V, 0 °C | 2 | 1.59 | 0.009 |
| ff_hot, 1.89 V, 85 °C | 2 | 0.85 | 0.017 |

We also ran the same deck, outside the sign-off rows, at the crossings (ss at 1.71 V and 85 °C, ss at 1.89 V and 0 °C, ss at 1.89 V and 85 °C, ff at 1.71 V and 85 °C, ff at 1.71 V and 0 °C, ff at 1.89 V and 0 °C, tt at 1.71 V and 0 °C, tt at 1.89 V and 85 °C), keeping the resistor and capacitor corners of ss_cold and ff_hot. Every run gave 2 correct decisions with a delay of 0.8 to 1.5 ns. The crossings are not rows of the sign-off configuration.

### Offset

We found the offset with a transient sweep outside the sign-off benches. This sweep, the mismatch runs and the supply-current runs below date from before the decision testbench took VMID from the bias block, and the comparator cell is unchanged since. The net current into C was ramped from −7 to +7 nA over 49 decisions, each with 200 ns hold, 300 ns integration and a 100 ns strobe. For every decision we took the integrated signal, V(C) − V(dummy) 1 ns before the strobe less its value 3.5 ns after release, and the offset is the signal where CMP changes. The step between decisions is 0.7 to 0.8 mV, so each threshold is known to ±0.4 mV. Sweeps in both directions agreed within 0.2 mV.

Mismatch used the kit's mismatch models with seeds 1 to 20, the same seeds at each corner.

| Corner | no mismatch (mV) | mean (mV) | sigma (mV) | \|mean\| + 3 sigma (mV) | largest sample (mV) |
|---|---|---|---|---|---|
| tt | 0.1 | 0.8 | 2.5 | 8.2 | 7.3 |
| ss_cold | 0.0 | 0.4 | 2.2 | 7.0 | 6.3 |
| ff_hot | 0.6 | 1.4 | 2.8 | 9.7 | 9.6 |

The worst over the three corners is 9.7 mV (ff_hot), inside the 15 mV that the calibration allows. Twenty samples give sigma to about ±16 %. We also put 10 mV in series with single gates, without mismatch, to see where the spread comes from. An input device passes 0.8 of it, a cross-coupled NMOS device or a compensation gate 0.15, and a cross-coupled PMOS device or any hold switch less than we could resolve.

### Supply current

| Corner | idle (nA) | mean over a 1.6 us bit (nA) | charge per strobe (fC) |
|---|---|---|---|
| tt | 11 | 95 | 85 |
| ss_cold | 9 | 85 | 75 |
| ff_hot | 17 | 124 | 84 |

Idle is leakage, averaged over hold and integration in the decision testbench. The mean over a bit includes the HOLD and STROBE edges and comes from a separate transient run. Both are far inside the 5 uA allocated to the comparator.

## Design failures met

**Hysteresis from the SR latch.** In the first cut the NAND SR latch sat directly on the StrongARM output nodes. The input capacitance of a NAND gate depends on its output state, so the load on the two latch nodes followed the last decision. Sweeping up and down at tt gave thresholds of +7.1 and −2.6 mV, about 5 mV either side of the centre toward the previous decision. We now buffer both nodes with equal inverters and set a NOR latch from them. The two sweeps now agree within 0.2 mV at all three corners.

**Release step with one VMID switch.** We first held only the dummy at VMID and joined C to it, opening the VMID switch two gate delays before the joining switch. The joining switch takes about 1 ns to share charge between the nodes, far longer than two gate delays, so the VMID switch's charge stayed on the dummy. C ended 3.4 mV above the dummy at tt with no net current. A VMID switch on each node removes the step.

**Kickback turned into offset at the capacitor corners.** The input pair pulls about 10 fC from each node when the strobe rises (a common-mode dip of about 115 mV at tt). C and the dummy have equal capacitance at tt, but the dummy's share for the mirror outputs is MIM and follows the capacitor corner, while the mirror outputs do not. The common dip then became +4.3 mV of offset at ss_cold and −5.1 mV at ff_hot. The compensating gates on the latch clock cancel most of the dip, and the offset without mismatch is now within 0.6 mV at all three corners. A short positive spike remains at the strobe edge (+79 mV at tt, +112 mV at ff_hot), common to both nodes and harmless in the sweeps.

## Open items

- The dummy's 41 fF stands in for the drain capacitance of the output mirror and W mirror cascodes. It has not been set again from those blocks, and replicas of their drains would serve better than MIM.
- The hold switches carry the whole net current while the chain settles after each trim step. How far C and VMID move then is for the chain testbench to show.
- The offset sweep and the mismatch runs are not in CI. Nothing here is extracted or laid out.
