Design review
=============

The plan was reviewed before design work by working concrete cases through it. The table keeps each finding with its failing case, its severity, what was done, and the testbench, row or test that covers it. A second review of the plan added case S1. Status is as of the whole sign-off run named in the README.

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
     - α(code) = (240 + code)/256, giving -6.25 and +5.86 % in simulation
     - ``dac`` (``trim_down``, ``trim_up``, ``trim_steps``); planted fault ``dac_bit_swap``
   * - R13
     - Input mirror τ of 0.41 us at 1 uA with a 1 pF pin
     - minor
     - Step budget carries the input mirror; 1.26 us to 1 % at ss_cold
     - ``step`` (``settle``)
   * - S1
     - The drawn core (both loops, sinks, sum legs, Iw replica legs) matches no subcircuit, so LVS and extracted simulation cannot replace it and rows bound to the extracted core would pass on schematics
     - serious
     - Not built yet. The core will be one subcircuit holding exactly the drawn devices, signed off in a configuration of kind analog, and chain, ripple and step will include its extracted netlist; the runs go into the CPU budget. Until then every figure is marked schematic
     - ``signoff/pending`` (``core_partition``, ``core_layout``)
