Design review
=============

The plan was reviewed before design work by working concrete cases through it. The table keeps each finding with its failing case, its severity, what was done, and the testbench, row or test that covers it. A second review of the plan added case S1. The review of the first landing gave cases V1 to V6, the review of the plan's revision P1 to P5, and the review of the core's revised topology (wide geometric-mean feeders, higher VB, the cascode under GG, the wider trim law) T1 to T6. Checking the model against the transistors gave case M1. Status is as of the whole sign-off run named in the README.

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
     - Loop devices are pfet_01v8_lvt 10/8 um in own wells, source tied to bulk; sinks on the gate nodes are single long nfets. Stated in the README. Longer feeders and 10/8 um loop devices keep at least 183 mV of saturation margin at every corner
     - ``headroom`` (project row ``loop_headroom``), ``static_error`` at ss_cold
   * - R2
     - Square-law departure at unequal inputs and a truncating SAR exceed 2.5 % FS at the grid corners
     - serious
     - Comparator reference carries Iw/256 more during the search. Simulation showed moderate inversion, not mobility degradation, to dominate (-20 % of Iz at (1, 10)), so every loop device carries a standing current that reverses the departure. 1.95 % FS at tt and 2.41 at ff_hot; ss_cold (3.26) is pending
     - ``chain`` (``function_typ``, ``static_error``); loop-size study in the notes
   * - R3
     - Squarer/divider copied from the geometric-mean loop latches up, since more My current raises the error node
     - serious
     - The squarer/divider's My drain feeds a diode whose copies raise both sums, a positive loop with gain sqrt(Iy')/(sqrt(Ix') + sqrt(Iy')) below one; the M3 follower, not My, sets Q. Both followers are compensated
     - ``stability`` (``sd_phase_margin``, pending at 46 to 52 deg), ``startup``
   * - R4
     - NMOS Iw copies on NMOS input diodes pull the X node to VSS in calibration and rail the code
     - serious
     - X and Y calibration copies are folded through a high-swing PMOS cascode and source into the input diodes; the pin current is parked in a matched dummy diode
     - ``chain`` prints the final code (13 at tt), ``mismatch``
   * - R5
     - A 10 MΩ source shunt loses 8 % of a 1 uA input
     - serious
     - Inputs are 1 GΩ in parallel with 1 pF; errors use the currents measured entering the pins
     - ``tests/test_measure.py`` (unequal pin currents), every testbench's input model
   * - R6
     - MSB decided after the largest step with too little settling, entering from (10, 10, 5)
     - serious
     - 8 cycles after the switch-over, 20 for the MSB, DONE at cycle 90. The chain enters calibration from (10, 10, 5); a second calibration from (1, 1, 5) gives the same code (13 at tt)
     - ``chain`` (``cal_time`` 9.05 us), ``recal`` (project row ``recalibration``), logic testbench
   * - R7
     - Calibration with IW absent holds a railed code
     - serious
     - Rail flag at code 0 or 31, recalibration on every PG rise, and the search waits for the Iw copy to exceed half of IBIAS (IWOK from the W mirror). With IW arriving 2 us after PG the calibration ends 11.2 us after PG on the same code
     - logic testbench (late and absent Iw, second PG, rail flag), ``recal``
   * - R8
     - Whole sign-off run over the 240 CPU-minute budget
     - serious
     - Mismatch at tt only, samples start from the operating point and stop about 1 us after DONE, no fault on chain or mismatch
     - ``.ci/run`` prints its wall time
   * - R9
     - Comparator kickback and VMID movement
     - minor
     - Matched dummy node released from VMID at the same instant drives the latch's other input
     - ``comparator`` (project row ``comparator_decision``)
   * - R10
     - Loop offsets against speed
     - minor
     - 10/8 um loop devices (80 um2). The spread before trim (3σ band -23 to +23 % of reading) still exceeds the trim span, and after trim the band is -6.0 to +7.3 %, pending
     - ``mismatch`` rows
   * - R11
     - Ripple budget had no margin
     - minor
     - Allocation kept at 1.5 uA/V. The trim DAC's outputs were made to follow VDD; the schematic gives 3.6 % p-p at tt against 2 %, listed as pending
     - ``ripple`` (``supply_ripple``)
   * - R12
     - trim_up had 0.5 % margin
     - minor
     - α(code) = (240 + code)/256 at first; since the revision α(code) = (176 + code)/192, giving -8.33 and +7.81 % in simulation (V3)
     - ``dac`` (``trim_down``, ``trim_up``, ``trim_steps``); planted fault ``dac_bit_swap``
   * - R13
     - Input mirror τ of 0.41 us at 1 uA with a 1 pF pin
     - minor
     - Step budget carries the input mirror; 1.26 us to 1 % at ss_cold
     - ``step`` (``settle``)
   * - S1
     - The drawn core (both loops, sinks, sum legs, Iw replica legs) matches no subcircuit, so LVS and extracted simulation cannot replace it and rows bound to the extracted core would pass on schematics
     - serious
     - ``cells/core.spice`` holds exactly the drawn devices; input steering, folded PMOS copies, trim DAC, output mirror, comparator and bias stay outside. ``layout/core.py`` draws it and ``signoff/core.toml`` (kind analog) checks DRC, LVS and extraction; every bench that instantiates the core simulates its extraction
     - ``signoff/core.toml``, every ``putratio`` bench
   * - V1
     - Ripple at (10, 5, 5): 1.8 uA/V floor at tt with a 3.5 uA/V peak near 1 MHz (6.1 at ss_cold); bias and geometric-mean loop alone 17 and 20 uA/V at 1 MHz
     - serious
     - Measured again after the partition by the ``supply`` testbench and ``make supply-split``. The geometric-mean side does carry ripple at 1 MHz, and the old note that called it quiet was corrected. Wider input steering switches removed the ss_cold resonance (12.1 to 3.7 % p-p). Cascodes under SG and SD3 bring the floor under 1 uA/V at tt but compress at ss_cold (``doc/notes/core_revision.md``). Not met
     - ``supply`` (project row ``supply_rejection``), ``supply_ripple``, ``make supply-split``; pending
   * - V2
     - Second harmonic of 42 % in the ss_cold ripple output: a device leaves saturation at the 1.66 V trough
     - serious
     - The headroom testbench now sweeps VDD down from VDD - 50 mV at (1, 10), (10, 1) and (10, 10) and reports how far it can fall before the output's supply sensitivity doubles, which covers every device in the signal path and reads the extracted core. 35 mV at ss_cold before the revision, 55 mV after it on the extracted core. The ss_cold harmonic came from the input steering switches (V1)
     - ``headroom`` (project row ``loop_headroom``)
   * - V3
     - 4 of 30 samples rail at code 0 and make the after-trim tail; the trim span (±6 % of Iz) is narrower than the spread
     - serious
     - α(code) = (176 + code)/192, ±8 % of Iz in 32 steps, rounding leg Iw/190; the calibrated codes are 12, 17 and 7, so ff_hot is outside 16 ± 4, and at tt the 30 samples end at codes 0 to 27 with three at code 0. After trim σ is 2.09 % with a mean of +2.99 %, and the railed samples and the nominal error at (10, 2, 5) miss the row. Cascodes under SG and SD3 centre the codes (16, 19, 14) but are not kept (V4)
     - ``mismatch`` rows (each sample's code in the log), ``dac`` rows; pending
   * - V4
     - (10, 10, 5) compresses at ss_cold (-3.26 % FS)
     - serious
     - Wide geometric-mean feeders with a higher VB and a cascode under GG: 1.94 / 2.14 / 2.05 % FS on the extracted core. The squarer/divider path keeps its feeders
     - ``static_error``, ``headroom``
   * - V5
     - Squarer/divider phase margin read at a cut whose opened circuit has a right-half-plane pole
     - serious
     - ``benches/stability.py`` reads each follower at an opened cut only where the opened circuit has no right-half-plane pole, and from the closed-loop poles otherwise; the two agree within about 5 deg where both are valid. The squarer/divider X follower at (10, 10, 5) read about 40 deg by the closed loop; a triode pfet of about 16 kΩ in series with a 48 um X capacitor now gives 60.3 / 62.7 / 61.6 deg on the extracted core (``doc/notes/sd_compensation.md``, ``doc/notes/core_revision.md``)
     - ``stability`` (``gm_phase_margin``, ``sd_phase_margin``), ``tests/test_stability.py``
   * - V6
     - ``benches/stability.sp`` carried its own copy of the top level
     - minor
     - The top level holds ``putratio_open`` with the follower drains and feeder gates as separate ports; ``putratio`` ties them and the stability testbench opens them, so one netlist serves both
     - ``stability``
   * - P1
     - Cascodes under G do not fit at the 1.66 V trough without room from the feeders
     - serious
     - Geometric-mean feeders 64/1 um in triode at 0.06 to 0.12 V; VB replica 3.25/8 um. The GG cascode on VCN still sits in triode at ss_cold (T1)
     - ``headroom``
   * - P2
     - Matched leg area on G brings the ripple back through its capacitance
     - serious
     - The legs on GG sit behind one cascode; the layout shields the floating and follower nets with VDD
     - ``supply`` and ``ripple`` on the extracted core
   * - P3
     - The loop devices set the spread before trim
     - serious
     - DAC span widened to ±8 % of Iz (V3); loop devices stay 10/8 um, since longer ones slow the step and the calibration
     - ``mismatch`` rows, ``dac`` rows
   * - P4
     - The squarer/divider output path cannot stay saturated at 20 uA, ss_cold, 1.66 V
     - serious
     - The static error at ss_cold is met without it (V4); wide squarer/divider feeders with VBS 5/8 to 6/8 um were tried with the SG and SD3 cascodes and left (10, 10, 5) at -3.3 to -3.9 % FS
     - ``static_error``, ``headroom``
   * - P5
     - Drawing the core breaks the headroom and model testbenches
     - serious
     - The headroom figure comes from a VDD sweep of the output, and the model's block runs drive ``core`` through its ports
     - ``headroom``, ``model`` on the extracted core
   * - T1
     - The GG cascode on VCN (about 1.2 V at ss, 0 C) puts GGK near 0.44 V, while GG falls to 0.25 V at (1, 10) at the trough, so the cascode sits in triode and its node's capacitance lands on GG
     - serious
     - Confirmed: without the cascode the floor is lower (1.74 against 2.70 uA/V at tt) but the ss_cold grid error rises to 2.77 % FS. Kept for the static error; a low cascode bias of its own is the fix, not built
     - ``supply``, ``static_error``; pending under ``supply_ripple``
   * - T2
     - The floor of 2.7 / 2.9 / 2.4 uA/V misses the ripple row at every corner
     - serious
     - Partly repaired by the steering switches (V1) and the squarer/divider zero, which removed the 1 MHz peak: 2.72 / 2.71 / 2.35 % p-p on the extracted core; the rest stays pending
     - ``supply_ripple``, ``supply_rejection``
   * - T3
     - Squarer/divider margin about 40 deg, geometric-mean margin not rescaled for the wider feeders
     - serious
     - Geometric-mean Y capacitor 80 um and the squarer/divider zero (V5): 66.9 / 69.2 / 65.6 and 60.3 / 62.7 / 61.6 deg on the extracted core, and the X capacitor 60 um for the ff, 85 C, 1.71 V crossing
     - ``stability``
   * - T4
     - Codes 12 / 17 / 7 leave ff_hot outside 16 ± 4, so 1 to 4 of 30 samples can rail there
     - serious
     - Not repaired (V3); the mismatch rows run at tt, where code 12 leaves 12 codes below
     - ``mismatch`` rows
   * - T5
     - One LSB is now 1.04 % of reading, so half an LSB (0.52 % FS at full scale) overruns the static allocation of 0.4
     - minor
     - Accepted: the measured grid error keeps 0.36 % FS of margin at the worst corner on the extracted core
     - ``static_error``
   * - T6
     - Follower drains cascoded on VCN sit at the knee at ss_cold with the wide feeders
     - minor
     - Same cure as T1; the headroom testbench shows 55 mV at ss_cold on the extracted core
     - ``headroom``
   * - M1
     - The mismatch testbench reads its after-trim window 0.75 to 1.15 us after calibration ends, while the output at (10, 2, 5) is still settling from the calibration copies to the pins; the 30 samples averaged +2.99 % of reading against +0.45 % settled
     - serious
     - The transient runs to 14 us, so the window starts 3.5 us after calibration; the band is now -5.90 to +6.95 % of reading, against -5.66 to +6.10 % from the model's 300 draws (``mismatch_settling.md``)
     - ``mismatch`` rows, ``model_mismatch_after_trim``
