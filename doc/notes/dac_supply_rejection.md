# Supply rejection of the trim DAC

The figures in this note come from the trim DAC before its span was widened to (176 + code)/192, and its whole-IP figures from a schematic revision before the core was drawn.

A 50 mV, 1 MHz sine on VDD moved the trim DAC's output current by 1.46 % peak to peak at tt with Iz = 5 uA. The supply-ripple row allows the whole IP 2 %, and the squaring doubles whatever the DAC adds, so the DAC had to come down by at least a factor of 5.

## Cause
We first took the output legs' drain conductance for the cause, since their VSD follows VDD while the diode's does not. It is only a small part. The same testbench at 10 kHz gives 0.077 %, and from 100 kHz to 1 MHz the ripple grows nearly in proportion to frequency (0.17, 0.45 and 1.46 %), so at 1 MHz it is almost all displacement current.

OUT, the splitters' common node and the splitter drains are referred to VSS (OUT and dump by their NMOS loads, the common node by the splitter gates at VSS), while the n-well, IZ and the off splitter gates follow VDD. Every junction and overlap between the two groups carries C·dVDD/dt into OUT. Setting junction areas to zero one group at a time in the old cell gave these shares at tt:

| Parasitic | Share of the 1.46 % |
|---|---|
| main-leg drain junctions on OUT | 0.35 % |
| OUT-side splitter drain junctions | 0.19 % |
| junctions on the splitters' common node (block drains, splitter sources) | 0.19 % |
| overlaps and the rest | 0.72 % |

In all, the old cell behaved like 115 fF from VDD to OUT. At 5 uA the 0.3 % target allows about 24 fF.

## Fix
- Every unit group drains into pfet_01v8_lvt cascodes whose gate is IZ, at one density (w=0.5 l=1 for two units, w=0.65 l=1 since the span was widened). The diode is then a self-biased cascode, and all units (66 then, 50 now) share one drain voltage that follows VDD about 0.3 to 0.5 V below it. Their drain junctions and their drain conductance drop out of the supply path. With every other node held quiet, cascodes of w=2 l=4 left 0.22 % and w=0.5 l=1 left 0.08 %, because the cascode drains and overlaps still face OUT and the common node.
- The splitters moved into their own n-well, fed from VDD through a 100 kΩ poly resistor and held to VSS by 9.8 pF of MIM. The off splitter gates still sit at VDD and couple about 1 pF into that well, so the capacitor sets the rejection. With an ideal 150 kΩ resistor, 10 and 20 pF gave 0.18 and 0.15 %. At 10 pF, 300 kΩ gained only 0.01 %, while 60 kΩ lost 0.05 %, so we took 100 kΩ, which keeps the well's time constant near 1 us for power-up.
- The switch inverters stay on VDD. On the filtered node they gave 0.10 %, but each code change drew about 0.8 pC from it. The 77 mV dip recovered over 1.5 us and left 0.2 to 0.3 LSB on OUT at Iz = 1 uA a microsecond later, which a 1.2 us calibration window cannot absorb.

We did not use VCP for the cascode gates. VCP sits only 0.08 to 0.22 V above VSS over the corners, and in the same testbench at tt it followed only about 40 % of the supply ripple at 1 MHz, so unit drains held from it would keep most of the ripple. The self-biased cascode needs no new port, and the instances in the top level and the benches are unchanged.

```
 VDD ──┬──────────┬──────────┬────── xrw 100 kΩ ── well ── xcw 9.8 pF ── VSS
    32 units   30 units   4 units
       │ dd       │ dm       │ db        gates of every unit and cascode on IZ
      xcd        xcm        xcb
       │          │          │
       IZ        OUT       split ── 32 splitter pairs, n-well on well ── OUT, dump
```

## Figures
The DAC testbench is a plain ngspice deck outside the sign-off configuration, run on the kit models that signoff uses. It holds the bias cell at IBIAS = 5 uA for VCN, draws Iz = 5 uA from an ideal source with 1 GΩ, loads OUT with the squarer/divider's input (the VCN cascode and four nfet_01v8 w=2 l=4), and holds code 16 with T4 tied to VDD. The ripple is the peak-to-peak of OUT from 5 to 7 us over its mean. Every figure here is schematic.

| Corner | Before | After | After, 15 fF from IZ to VSS |
|---|---|---|---|
| tt | 1.46 % | 0.19 % | 0.37 % |
| ss_cold | 1.56 % | 0.19 % | 0.37 % |
| ff_hot | 1.34 % | 0.19 % | 0.37 % |

At tt the after figures are 0.17 and 0.22 % at codes 0 and 31, 0.71 % at Iz = 1 uA and 0.10 % at 10 uA, and 0.009 % at 10 kHz. The 15 fF column is the top level's wire estimate on IZ. IZ must follow VDD, so its capacitance to VSS outside the DAC draws 0.18 % through the diode at 5 uA, which only the Iz generator and the routing can reduce.

Whole IP, `signoff sim signoff/putratio.toml ripple --corner CORNER` and `chain`:

| Figure | Corner | Before | After |
|---|---|---|---|
| ripple_pp_pct | tt | 5.55 | 3.94 |
| ripple_pp_pct | ss_cold | 11.86 | 11.27 |
| ripple_pp_pct | ff_hot | 4.70 | 3.21 |
| grid_error_fs_pct | tt | 1.892 | 1.890 |
| grid_error_fs_pct | ss_cold | 4.78 | 4.50 |
| grid_error_fs_pct | ff_hot | 3.89 | 4.05 |

The chain kept code 13 at tt and 9.05 us of calibration at every corner. We also ran a copy of the ripple deck that signoff wrote, with 0 V sources added on the DAC's IZ and OUT pins, directly in ngspice. The OUT ripple fell from 1.90 to 0.47 % at tt and from 1.71 to 0.39 % at ff_hot, which is the ripple of the IZ pin current itself (0.47 and 0.41 %). At ss_cold the IZ pin already carries 8.1 %, and OUT fell only from 7.5 to 6.8 %, so the rest of the supply-ripple row lies mainly in the squarer/divider, and at ss_cold in the geometric-mean loop as well.
