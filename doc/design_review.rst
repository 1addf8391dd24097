Design review
=============

The plan was reviewed before design work by working concrete cases through it. The table keeps each finding with its failing case, its severity, what was done, and the testbench, row or test that covers it. A second review of the plan added case S1. The review of the first landing gave cases V1 to V6, the review of the plan's revision P1 to P5, and the review of the core's revised topology (wide geometric-mean feeders, higher VB, the cascode under GG, the wider trim law) T1 to T6. Checking the model against the transistors gave case M1. The review held once the whole specification had been built gave cases L1 to L6, and the review of the revision planned from them, the headroom revision, gave W1 to W5. The headroom revision answered both groups (the note Headroom revision: cascodes under the floating nodes). The review of the headroom landing gave D1 to D3, the review of the planned low-end revision Y1 to Y5, and the review of the four-channel plan X1 to X5, of which X2 and X5 belong to power-down and channel enable, which are not built yet. Opening the Iz return into GG gave G1.

A failing case keeps the figures that showed it. The other columns name the row, testbench or test that covers the case instead of repeating its figure, and the figures are in the README's results table, from the whole sign-off run named there. Status is as of that run.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 34 24

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - pfet_01v8 loop at ss, 0 °C, 1.71 V: VSG of 1.6 V at 10 uA leaves no room for feeder, gate offset and sink
     - serious
     - Loop devices are pfet_01v8_lvt 20/8 um, each in its own well with source tied to bulk, as the README states. Every sum node has one cascode on VCL over its legs and sinks, and the feeders (32/1 um, 12/1 and 64/1 um) stay saturated on their replica biases. Met at every corner
     - ``headroom`` (project rows ``loop_headroom``, ``stack_headroom``), ``static_error``
   * - R2
     - Square-law departure at unequal inputs and a truncating SAR exceed 2.5 % FS at the grid corners
     - serious
     - The comparator reference carries about Iw/190 more during the search (Iw/256 in the first cut), half a step of the reading, so the search rounds. Simulation showed moderate inversion, not mobility degradation, to dominate, so every loop device carries a standing current that reverses the departure (the note Square-law departure at unequal inputs). Met at every corner on the extracted core
     - ``chain`` (``function_typ``, ``static_error``), ``core_dc`` (``core_gm_departure``), the note Loop device size
   * - R3
     - Squarer/divider copied from the geometric-mean loop latches up, since more My current raises the error node
     - serious
     - The squarer/divider's My drain feeds a diode whose copies raise both sums, a positive loop with gain sqrt(Iy')/(sqrt(Ix') + sqrt(Iy')) below one, and the M3 follower, not My, sets Q. Both followers are compensated, the X follower through a triode pfet in series with its capacitor (V5). Met at every corner. The second stable state that a lower cascode bias exposed is case L3
     - ``stability`` (``sd_phase_margin``), ``startup`` (``startup``), ``recovery`` (``recovery_hysteresis``, ``recovery_time``)
   * - R4
     - NMOS Iw copies on NMOS input diodes pull the X node to VSS in calibration and rail the code
     - serious
     - X and Y calibration copies are folded through a high-swing PMOS cascode and source into the input diodes, and the pin current is parked in a matched dummy diode. The nominal calibration ends within 16 ± 2 at every corner. Samples that rail under mismatch are case L4
     - ``chain`` (prints the calibrated code), ``mismatch`` (each sample's final code), ``recal`` (``recalibration``)
   * - R5
     - A 10 MΩ source shunt loses 8 % of a 1 uA input
     - serious
     - Inputs are 1 GΩ in parallel with 1 pF, and errors use the currents measured entering the pins
     - ``tests/test_measure.py`` (``test_product_error_uses_the_measured_pin_currents``), every testbench's input model
   * - R6
     - MSB decided after the largest step with too little settling, entering from (10, 10, 5)
     - serious
     - 8 cycles after the switch-over, 20 for the MSB, DONE at cycle 90. The chain enters calibration from (10, 10, 5), and the recalibration testbench calibrates again from (1, 1, 5), which must give the same code. Met
     - ``chain`` (``cal_time``), ``recal`` (project row ``recalibration``), logic testbench (``logic_bench``)
   * - R7
     - Calibration with IW absent holds a railed code
     - serious
     - Rail flag at code 0 or 31, recalibration on every PG rise, and the search waits for the Iw copy to exceed half of IBIAS (IWOK from the W mirror). With IW removed for 3 us and back 2 us after a new PG, the calibration ends later on the same code. IW and IBIAS must be present before PG rises (datasheet, Operating conditions). Met
     - logic testbench (``logic_bench``, with late and absent Iw, second PG and rail flag), ``recal`` (``recalibration``)
   * - R8
     - Whole sign-off run over the 240 CPU-minute budget
     - serious
     - Mismatch at tt only, samples start from the operating point and stop once the after-trim window has settled (M1), and no fault is planted on chain or mismatch. The whole run of ``signoff/putratio.toml`` took 846 s of wall time on 8 cores (2026-12-24, commit f6e56ed)
     - ``.ci/run`` prints its wall time
   * - R9
     - Comparator kickback and VMID movement
     - minor
     - A matched dummy node, released from VMID at the same instant through its own gate, drives the latch's other input, and two MOS capacitors on the latch clock cancel the common kickback. Met at every corner
     - ``comparator`` (project row ``comparator_decision``)
   * - R10
     - Loop offsets against speed
     - minor
     - 20/8 um loop devices (160 um²). The spread before trim still needs the wider span of V3, and the band after trim misses ``mismatch_after_trim``. Open under L4, W3 and W4
     - ``mismatch`` (``mismatch_after_trim``, ``mismatch_before_trim``), ``model`` (``model_mismatch_after_trim``)
   * - R11
     - Ripple budget had no margin
     - minor
     - The allocation is kept at 1.5 uA/V (``supply_rejection``). The trim DAC's units drain into self-biased cascodes and its splitters sit in a filtered well, so its output follows VDD. The floor that held the ripple up is case L1. Met at every corner since the headroom revision
     - ``ripple`` (``supply_ripple``), ``supply`` (``supply_rejection``, ``supply_floor``)
   * - R12
     - trim_up had 0.5 % margin
     - minor
     - α(code) = (240 + code)/256 at first, and (176 + code)/192 since V3, which spans −8.33 to +7.81 % of Iz. Met
     - ``dac`` (``trim_down``, ``trim_up``, ``trim_steps``), planted fault ``dac_bit_swap``
   * - R13
     - Input mirror τ of 0.41 us at 1 uA with a 1 pF pin
     - minor
     - The step budget carries the input mirror. Met at ss_cold. The falling step of L2 is open
     - ``step`` (``settle``), ``fall`` (``fall_settle``, in ``signoff/pending``)
   * - S1
     - The drawn core (both loops, sinks, sum legs, Iw replica legs) matches no subcircuit, so LVS and extracted simulation cannot replace it and rows bound to the extracted core would pass on schematics
     - serious
     - ``cells/core.spice`` holds exactly the drawn devices, and input steering, folded PMOS copies, trim DAC, output mirror, comparator and bias stay outside. ``layout/core.py`` draws it, and ``signoff/core.toml`` (kind analog) checks DRC, LVS and extraction. Every bench that instantiates the core simulates its extraction. Met
     - ``signoff/core.toml`` (DRC, LVS, ``core_gm_departure``, planted fault ``dummy_gates``), every ``putratio`` bench
   * - V1
     - Ripple at (10, 5, 5): 1.8 uA/V floor at tt with a 3.5 uA/V peak near 1 MHz (6.1 at ss_cold); bias and geometric-mean loop alone 17 and 20 uA/V at 1 MHz
     - serious
     - Measured again after the partition by the ``supply`` testbench and ``make supply-split``. The geometric-mean side does carry ripple at 1 MHz, and the note that called it quiet was corrected. Wider input steering switches (w = 16 um) removed the ss_cold resonance, and the squarer/divider zero removed the 1 MHz peak. Cascodes under SG and SD3 on the old VCN lowered the floor but compressed the output at ss_cold (the note Core revision: headroom, floating gate legs and supply path, attempt 4). With every cascode on VCL the floor and the ripple are met at every corner (L1)
     - ``supply`` (project row ``supply_rejection``), ``ripple`` (``supply_ripple``), ``make supply-split``
   * - V2
     - Second harmonic of 42 % in the ss_cold ripple output: a device leaves saturation at the 1.66 V trough
     - serious
     - The headroom testbench sweeps VDD down from VDD - 50 mV at (1, 10), (10, 1) and (10, 10) and reports how far it can fall before the output's supply sensitivity doubles, which covers every device in the signal path and reads the extracted core. The ss_cold harmonic came from the input steering switches (V1). Met at every corner
     - ``headroom`` (project row ``loop_headroom``)
   * - V3
     - 4 of 30 samples rail at code 0 and make the after-trim tail; the trim span (±6 % of Iz) is narrower than the spread
     - serious
     - α(code) = (176 + code)/192, ±8 % of Iz in 32 steps, with a rounding leg of about Iw/190. The nominal codes still leave ff_hot outside 16 ± 4 (T4), samples still rail at code 0, and ``mismatch_after_trim`` is missed. Open under L4
     - ``mismatch`` (``mismatch_after_trim``, each sample's code in the log), ``dac`` (``trim_down``, ``trim_up``)
   * - V4
     - (10, 10, 5) compresses at ss_cold (-3.26 % FS)
     - serious
     - Saturated geometric-mean feeders (32/1 um) on a 3.25/8 um VB replica, 20/8 um loop devices and a cascode on VCL under every sum node. Met at every corner on the extracted core
     - ``chain`` (``static_error``), ``headroom`` (``loop_headroom``)
   * - V5
     - Squarer/divider phase margin read at a cut whose opened circuit has a right-half-plane pole
     - serious
     - ``benches/stability.py`` reads each follower at an opened cut only where the opened circuit has no right-half-plane pole, and from the closed-loop poles otherwise (the note Loop stability of the followers, section Method). The squarer/divider X follower carries a triode pfet of about 14 kΩ (1.5/1.2 um) in series with a 50 um capacitor, sized on the extracted core (the note Headroom revision: cascodes under the floating nodes). Met at every corner
     - ``stability`` (``gm_phase_margin``, ``sd_phase_margin``), ``tests/test_stability.py``
   * - V6
     - ``benches/stability.sp`` carried its own copy of the top level
     - minor
     - The top level holds ``putratio_open`` with the follower drains and feeder gates as separate ports. ``putratio`` ties them and the stability testbench opens them, so one netlist serves both. Met
     - ``stability``
   * - P1
     - Cascodes under G do not fit at the 1.66 V trough without room from the feeders
     - serious
     - The room came from 20/8 um loop devices and a low cascode bias VCL (W2). Met at every corner
     - ``headroom`` (``loop_headroom``, ``stack_headroom``)
   * - P2
     - Matched leg area on G brings the ripple back through its capacitance
     - serious
     - The legs of each sum node sit behind one cascode on VCL, and the layout shields the floating and follower nets with VDD (the note Core layout and supply ripple). Met at every corner
     - ``supply`` (``supply_rejection``) and ``ripple`` (``supply_ripple``) on the extracted core
   * - P3
     - The loop devices set the spread before trim
     - serious
     - DAC span widened to ±8 % of Iz (V3). The loop devices grew to 20/8 um in W, not in L, since longer ones slow the step and the calibration. Open under L4 and W3
     - ``mismatch`` rows, ``dac`` rows
   * - P4
     - The squarer/divider output path cannot stay saturated at 20 uA, ss_cold, 1.66 V
     - serious
     - Squarer/divider feeders of 12/1 and 64/1 um on a 7.5/8 um VBS replica, with the SG, SD3 and SOD cascodes on VCL (W2). Met at every corner
     - ``static_error``, ``headroom`` (``loop_headroom``, ``stack_headroom``), ``overload``
   * - P5
     - Drawing the core breaks the headroom and model testbenches
     - serious
     - The headroom figure comes from a VDD sweep of the output, and the model's block runs drive ``core`` through its ports. Met
     - ``headroom`` (``loop_headroom``), ``model`` (``model_agreement``, ``model_grid_error``) on the extracted core
   * - T1
     - The GG cascode on VCN (about 1.2 V at ss, 0 C) puts GGK near 0.44 V, while GG falls to 0.25 V at (1, 10) at the trough, so the cascode sits in triode and its node's capacitance lands on GG
     - serious
     - Confirmed. A low bias for this cascode alone put the sinks on GG in triode, so every leg drain moved down together on the low cascode bias VCL (W2). Met at every corner
     - ``supply`` (``supply_rejection``, ``supply_floor``), ``static_error``, ``ripple`` (``supply_ripple``), ``headroom`` (``stack_headroom``)
   * - T2
     - The floor of 2.7 / 2.9 / 2.4 uA/V misses the ripple row at every corner
     - serious
     - The steering switches (V1) and the squarer/divider zero removed the 1 MHz peak, and the cascodes on VCL the floor (L1, W1). Met at every corner
     - ``ripple`` (``supply_ripple``), ``supply`` (``supply_rejection``)
   * - T3
     - Squarer/divider margin about 40 deg, geometric-mean margin not rescaled for the wider feeders
     - serious
     - Geometric-mean X and Y capacitors of 65 and 85 um, each in series with a triode pfet 6/1 um, and the squarer/divider zero of V5. The followers meet 60 deg at every corner and crossing on the extracted core; the Iz return is case G1
     - ``stability`` (``gm_phase_margin``, ``sd_phase_margin``), ``make crossings``
   * - T4
     - Codes 12 / 17 / 7 leave ff_hot outside 16 ± 4, so 1 to 4 of 30 samples can rail there
     - serious
     - The cascoded sum legs centred the nominal codes at 16, 18 and 14. Samples that still rail are case L4
     - ``mismatch`` rows, the calibrated code printed by ``chain``
   * - T5
     - One LSB is now 1.04 % of reading, so half an LSB (0.52 % FS at full scale) overruns the static allocation of 0.4
     - minor
     - Accepted, since the grid error is read after the rounding search and ``static_error`` is met at every corner on the extracted core
     - ``static_error``
   * - T6
     - Follower drains cascoded on VCN sit at the knee at ss_cold with the wide feeders
     - minor
     - Same cure as T1: the follower drains XOC, YOC, WHC and SOC sit on VCL cascodes. Met at every corner
     - ``headroom`` (``loop_headroom``, ``stack_headroom``)
   * - M1
     - The mismatch testbench reads its after-trim window 0.75 to 1.15 us after calibration ends, while the output at (10, 2, 5) is still settling from the calibration copies to the pins; the 30 samples averaged +2.99 % of reading against +0.45 % settled
     - serious
     - The transient runs to 14 us, so the window starts 3.5 us after calibration ends, and the mean of the transistor samples now agrees with the model's draws (the note Mismatch testbench read the output before it settled). The band itself still misses (L4, W4)
     - ``mismatch`` (``mismatch_after_trim``), ``model`` (``model_mismatch_after_trim``)
   * - L1
     - The ripple is the DC floor, and the bias block is part of it. At (10, 5, 5), tt, \|ΔIout/ΔVDD\| is 2.70 uA/V at 1 kHz and 2.77 uA/V at 1 MHz, and rippled alone at 1 kHz the core gives 1.9 uA/V and the bias 1.1
     - serious
     - One cascode on VCL under every sum node of both loops, and cascodes on the bias block's replica sinks XNB and XNS. Saturated feeders keep VDD off the loops. Met at every corner
     - ``supply`` (``supply_rejection``, ``supply_floor``, the floor printed per corner), ``ripple`` (``supply_ripple``), on the extracted core
   * - L2
     - Low outputs are read before they settle. In the chain at every corner, (1, 1), (2, 1) and (2, 2) move by 0.16 to 0.46 % FS between the windows 1.2 us and 0.4 us before the end of their 3 us dwell, and no row covers a falling step
     - serious
     - The chain's dwells at the low points grew to 3.5 to 6 us, and the chain prints its largest drift in the last microsecond, which is met. The falling step misses 1.5 us at ss_cold after five recorded attempts, because the squarer/divider loop is slow at its lowest output. Open for the falling step
     - ``chain`` (project row ``grid_drift``), ``fall`` (project row ``fall_settle``, in ``signoff/pending``)
   * - L3
     - The second stable state of the squarer/divider output generator is untested. With a lower cascode bias the loop latched at 34 to 37 uA at every input, and its positive loop gain is 0.5 at the calibration point and about 0.67 at (10, 10, 5)
     - serious
     - The SOD cascode is 64/0.5 um so that it keeps its VGS at the top of the range, where a 16/1 um one latched near 90 uA at ff_hot. The recovery testbench sweeps a forced current into SOD up to 40 uA and back, and releases it from the state that holds the output at twice full scale and from the top of the sweep. Met at every corner, the return from the top printed
     - ``recovery`` (project rows ``recovery_hysteresis``, ``recovery_time``, stretch row ``recovery_time_from_top``), ``overload``
   * - L4
     - Samples still rail. Three of 30 samples end at code 0, the model rails 18 of 300 draws at tt and 39 at ff_hot, and the nominal codes are 12 / 17 / 7
     - serious
     - The cascoded sum legs centred the nominal codes at 16, 18 and 14. The mismatch sizing (the note Mismatch sizing of the headroom core) cut the spread before trim outside the loop devices: W mirror units of 16/8 um, X units of 12/6 um, standing sinks at L = 16 um. Fewer samples rail, but some still do in the transistor samples and in the model's draws, and ``mismatch_after_trim`` is missed. Open
     - ``mismatch`` (``mismatch_after_trim``, ``mismatch_before_trim``, each sample's final code in its log), ``model`` (``model_mismatch_before_trim``, ``model_mismatch_after_trim``, the budget lines ``budget_<group>_before_pct``), ``chain`` (the calibrated code)
   * - L5
     - The documents disagree with the netlists and with each other. The review table copied figures of earlier runs (3.26 % FS, 46 to 52 deg, code 13, a ripple of 3.6 %), the compensation note gave 42 um and l = 1.15 um where the core has 48 um and l = 1.4 um, the comparator's reference offset read Iw/190, Iw/192 or Iw/256 from one document to the next, and notes cited other files by name
     - minor
     - The review table names the row, testbench or test that covers each case instead of its figure, a note whose figures belong to an earlier revision says so in its first line, and documents cite one another by title and section. The compensation values and the comparator's reference offset (about Iw/190, from the rounding pair) were brought to the netlists. Applied to the present documents
     - reading at the next review
   * - L6
     - The layout script grew into a router. ``layout/core.py`` holds about 1,200 lines of channels, trunk placement and tiers, where the core needs a short script that draws its matching
     - minor
     - Not done. The core is still the only drawn block and its script was extended for the revised netlist, so the split into a shared module and short block scripts waits for the next drawn block. Open
     - reading at the next review
   * - W1
     - The floor budget left the bias out. At tt, (10, 5, 5) and 1 kHz, the core at 1.0 uA/V with the bias unchanged at 1.1 uA/V gives about 1.8 uA/V in all, above the 1.5 uA/V of the project row
     - serious
     - The bias block's replica sinks XNB and XNS are cascoded on VCL, and its VB replica was narrowed so that the geometric-mean feeders saturate. XNP stays uncascoded, because a cascode there gave a dead start. Core and bias together hold the 1.0 uA/V floor. Met at every corner
     - ``supply`` (``supply_floor``, ``supply_rejection``), ``startup``
   * - W2
     - No room under SG and GG for the cascodes. At ss_cold, 1.66 V and (10, 10, 5), SG sits at 0.15 to 0.25 V and GG near 0.20 V, while a 2/4 um leg at 2.5 uA needs 0.19 V of VDSAT and its cascode another 0.11 V. Wider squarer/divider feeders leave SG only 0.1 V
     - serious
     - Loop devices 20/8 um lift VB, GG and SG. The legs are 8/4 um units (4/2 um in the output family) and the cascodes 8/0.5 um, on VCL from a 0.6/1 um diode, so every leg drain sits at least 40 mV above its VDSAT. Met at every corner. The VDSAT targets themselves (0.12 and 0.08 V) are printed as stretch rows and are exceeded at ff_hot
     - ``headroom`` (``loop_headroom``, ``stack_headroom``, stretch rows ``stack_leg_vdsat`` and ``stack_cascode_vdsat``), ``static_error``
   * - W3
     - Larger loop devices alone do not stop the railing, and they cost settling. The model splits the spread before trim evenly between the loop devices and the rest, and at 20/16 um each gate node carries about 3.5 pF, which takes the calibration time constant to about 0.24 us against 0.2 us
     - serious
     - The loop devices grew in W to 20/8 um. Loop devices of 30/12 um cost the phase margins and the rising step (attempt 3 of the note Mismatch sizing of the headroom core), so they stay at 20/8 um, and the spread of the rest was cut instead (L4). After that sizing the calibration time, the grid drift, the rising step and every phase-margin point are met on the extraction, the falling step is not (L2), and ``mismatch_after_trim`` is missed. Open
     - ``mismatch_after_trim``, ``model_mismatch_before_trim``, ``settle``, ``fall_settle``, ``cal_time``, ``grid_drift``, ``gm_phase_margin``, ``sd_phase_margin``
   * - W4
     - The after-trim target left groups unsized and no margin for the mean. At tt, 30 samples at (10, 2, 5), the W diode, the X copy and the X and Y diodes already make 0.58 % RSS, so with every named group on target σ is about 0.87 %, and 0.45 + 3 × 0.87 is more than 3. Sizing the calibration-only legs up tenfold would put about 45 pF on WIN and 53 pF on FX and FY
     - serious
     - The model prints its first-order shares by device group, with each group's sizes, before and after trim at every corner (the datasheet's Mismatch budget). The calibration-only W units grew to 16/8 um at high overdrive, and the comparator reference leg is steered into VDD outside calibration so that its units stay saturated and do not kick WIN when CAL rises. The PMOS folds stay at 32/8 um, since 32/16 um moved the late-IW calibration at ff_hot, and the Y units at 8/4 um, since 12/6 um moved the grid drift past its limit at ff_hot. The model's σ after trim stays above 0.75 % at every corner and ``mismatch_after_trim`` is missed (the note Mismatch sizing of the headroom core). Open
     - ``mismatch_after_trim``, ``model_mismatch_after_trim``, ``recal`` (``recalibration``), ``cal_time``, ``grid_drift``
   * - W5
     - The recovery test could not fail, or could not pass. At (1, 1, 5) the output is cut off at every corner, so a band of 1 % of its value lies below the simulator's tolerance
     - minor
     - The recovery testbench runs at (2, 10, 5) and (10, 10, 5), where the output is well above the simulator's tolerance. Met
     - ``recovery_hysteresis``, ``recovery_time``
   * - D1
     - The output is cut off below about 0.5 uA. After calibration at tt, (1, 1, 5) reads 0.018 uA for an ideal 0.200, (1, 2, 5) 0.008 for 0.400, (2, 1, 5) 0.042 for 0.400 and (2, 2, 5) 0.552 for 0.800, and the grid's worst error, −1.96 % FS, is at (1, 2, 5)
     - serious
     - No fix adopted. The squarer/divider's standing currents hold its top end and cut off its bottom (Y1). The datasheet states the dead zone and shows the transfer curve on log axes from 0.1 to 20 uA at every corner. Open
     - ``chain`` (stretch rows ``low_end_error`` and ``static_error_stretch``), ``transfer`` (stretch row ``transfer_dead_zone``)
   * - D2
     - The falling step's tail is the same low current. At ss_cold, Ix from 10 to 1 uA at Iy = Iw = 5 uA settles to 1 % in 2.42 us against 1.5
     - serious
     - Open after five recorded attempts (the note Headroom revision: cascodes under the floating nodes, section Falling step), and listed in ``signoff/pending``
     - ``fall`` (``fall_settle``)
   * - D3
     - Both steps start the wrong way. At ss_cold the rising step first lowers the output by about a fifth and the falling step first raises it, because the Iz generator subtracts (Ix + Iy)/4 at once while the loop's sum node lags
     - minor
     - None needed for the settling rows. The largest wrong-way excursion of each step, in % of the reading before it, is printed and stated in the datasheet
     - ``step`` and ``fall`` (stretch rows ``step_wrong_way``, ``fall_wrong_way``)
   * - Y1
     - A class-A shift with exact algebra fails the static row. At k = 0.25, (10, 10, 5) reads +9.9 to +12.7 % FS, because the inexact algebra of the standing currents was cancelling the device law's departure
     - serious
     - The shift is not built. The standing currents stay, and the low end stays stated as a dead zone (D1)
     - ``static_error``, stretch row ``low_end_error``
   * - Y2
     - The shift would widen the trim step by (1 + k)², so the Iw/190 rounding offset would no longer be half a step
     - serious
     - Not built (Y1). The trim law and the rounding offset are unchanged
     - ``mismatch_after_trim``, ``trim_steps``
   * - Y3
     - The shift would amplify the supply floor by 1.3 to 1.9, taking the worst \|ΔIout/ΔVDD\| to at least 1.70 uA/V at tt
     - serious
     - Not built (Y1)
     - ``supply_rejection``, ``supply_ripple``
   * - Y4
     - The GG stack at ff_hot has 3.7 mV left, and Iw = 10 uA, which the headroom testbench never visited, could take more
     - serious
     - The shift is not built, and the headroom testbench now runs (1, 10), (10, 1) and (10, 10) uA at Iw = 5 and 10 uA. The GG stack's margin is the same at both Iw, and ``stack_headroom`` is met at every corner
     - ``headroom`` (``loop_headroom``, ``stack_headroom``)
   * - Y5
     - A subtraction at IOUT would leave the comparator 1.3 to 2.6 times the reference, so every search would end at code 0
     - serious
     - Not built (Y1). The output is not corrected after the steering switches
     - ``chain`` (the calibrated code), ``recal``
   * - X1
     - The reference splitter's folds leave no room for the copies. At ss_cold, 1.66 V and Iw = 10 uA a PMOS fold diode at W/L = 1 needs about 1.61 V
     - serious
     - ``ref_split`` runs its Iw fold and copies at W/L = 6.4 (four 32/20 um units each, VSG 1.30 V at ss_cold) with 32/0.5 um cascodes whose gates are at VSS, and the copies match from area (the note Reference splitter for four channels). The headroom is met. The copies' gate area makes the splitter slow to start, so the four-channel calibration time and its grid error at ss_cold and ff_hot are missed (the note Four-channel chain: slow start of the splitter). Open
     - ``putratio4``: ``split`` (``split_headroom``, ``split_bias_headroom``, ``split_copy_spread``), ``split_mismatch`` (``split_copy_mismatch``), ``chain4`` (``static_error_0`` to ``_3``)
   * - X3
     - One CAL line cannot calibrate a late-enabled channel without taking the others off line
     - serious
     - ``cal_sar`` takes a channel count. Each channel has its own CAL line, code register, comparator input, rail flag and calibrated flag, a search asserts CAL only on channels whose flag is clear, and DONE rises once every channel is calibrated. The four searches run in parallel on the transistors and end on each channel's own code in the mismatch samples. The enable input itself comes with power-down. Partly built
     - ``putratio4``: ``logic4`` (``logic_bench``, ``logic_reset``), ``chain4`` (``cal_time``)
   * - X4
     - The gain-spread row fails at the single channel's own target. At σ = 0.75 % per channel, σ of the difference is 1.07 % and 3σ is 3.21 %
     - serious
     - The row is taken from disjoint pairs (channels 0 and 1, 2 and 3) and judged on the model's 300 draws as 150 pairs, with transistor samples as confirmation. The single channel's σ after trim (``model_mismatch_after_trim``) stays well above the 0.6 % that the row needs, so the row is missed (``mismatch_after_trim``, L4, W4). Open
     - ``putratio4``: ``model`` (``model_gain_spread``), ``mismatch4`` (``gain_spread_01``, ``gain_spread_23``)
   * - G1
     - Iz return into GG, opened at XGZG and My, reads 16 deg at (1, 10, 5)
     - serious
     - VB decoupled to VDD; GP's resonance under M4 remains (the note The Iz return into GG rings). Open
     - ``stability`` (``iz_return_phase_margin``, ``my_gate_phase_margin``, ``gm_phase_margin``)
