Design review
=============

The faults below were found in the plan before circuit work, by reading and hand calculation, and
a second set of cases was found later by reading the plan. Each fault is entered with the run or
test that covers it now. A case that no run covers yet says so, and its part stands in ``signoff/pending``.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At -20 dBm the inductor units carry 1.6 to 3.2 times the bias of their devices, so L follows
       the drive.
     - blocks
     - Drive lowered to -25 dBm. R0 raised so that the unit currents at the same drive fall.
     - ``make unit-bench`` (``benches/blocks/unit.sp``) at ff_cold and the -270 degree code: the
       peak RF current is 0.67 of the device bias, so the rule is still open.
   * - R2
     - The mixer switches had at most 0.28 V of gate drive at ss_cold.
     - blocks
     - The passive quad was replaced by two active (Gilbert) cells with AC-coupled ports, so no
       switch needs gate overdrive.
     - Detector development deck ``benches/blocks/detector.sp`` at tt, ss_cold and ff_cold.
   * - R3
     - The bridging units would carry DC between the balun load and the termination.
     - blocks
     - The balun output and the buffer input are AC-coupled, so every network node takes its DC from
       the units' own common-mode loops only.
     - ``sparam`` prints the largest DC voltage across a unit at every code.
   * - R4
     - Square law misplaces code_270, so a fixed -270 window misses it.
     - blocks
     - -270 window in proportion to code_90, law taken from the corner table.
     - Corner table in the design notes, ``shifter`` calibration rows, logic testbench.
   * - R5
     - code_90 could exceed the 8-bit range at ss_hot.
     - blocks
     - DAC full scale from the corner table.
     - Corner table in the design notes. The ss_hot case is still open.
   * - R6
     - R0 and C1 move by 21 percent, so fixed weights miss at the corners.
     - degrades
     - Weights chosen from the network's own phase curve.
     - ``shifter`` phase_rms at every corner.
   * - R7
     - Systematic errors add linearly.
     - degrades
     - Budget adds them linearly.
     - ``shifter`` phase_rms at both band edges (worst frequency of 21 points).
   * - R8
     - Unequal limiter loads give a common phase offset at both crossings.
     - degrades
     - Identical loads on both limiters.
     - Detector development deck ``benches/blocks/detector.sp``.
   * - R9
     - A two-stage limiter reaches only 0.14 V.
     - blocks
     - The limiters are linear three-stage amplifiers (gain about 5) and the active mixers supply
       the rest of the slope, because compression in the limiters moved the crossings with
       amplitude. Slope 1.7 mV per degree at tt with the network output at 10 mV per side.
     - Detector development deck ``benches/blocks/detector.sp``; the slope is below the planned
       3 mV per degree.
   * - R10
     - A single-sided buffer leaves S21 near -3.2 dB.
     - blocks
     - Both sides combined in the buffer.
     - ``shifter`` s21_min, ``power``.
   * - R11
     - Half-clock settling misdirects early decisions.
     - degrades
     - Logic clock delayed about 3 ns through kit cells.
     - ``shifter`` cal_time, ``benches/blocks/logic_cosim.sp``.
   * - R12
     - 255 DAC cells make the whole-circuit run too slow.
     - degrades CI time
     - DAC of eight binary-weighted kit devices.
     - Run time of one typical ``shifter`` run, in the design notes.
   * - R13
     - With no tone every decision goes one way and calibration ends on a bound without error.
     - degrades
     - cal_error on a window bound.
     - Logic testbench cases with comp stuck at 0 and at 1.

Second reading of the plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - An untrimmed limiter offset can exceed the small network signal at the -90 degree code, so the
       LO limiter never toggles and the search ends on a bound or a wrong code.
     - blocks calibration in some parts
     - Every limiter stage is AC-coupled, so the first stage's offset is not amplified. The remaining
       offset is not yet simulated with mismatch draws or added to the calibration budget.
     - Open: ``limiter_offset_budget`` in ``signoff/pending``. The ``shifter`` mismatch rows run the
       detector untrimmed.
   * - 2
     - With the budgeted core current the units' peak RF current exceeds a third of their bias, and
       steering signal away leaves S21 near -6 dB.
     - blocks
     - R0 raised from 50 to 150 ohm and C1 lowered to 0.3 pF, which raises the unit inductance and
       lowers the unit currents for the same drive. S21 is +4.6 dB at tt in the worst state.
     - ``shifter`` s21_min at tt. The current ratio is 0.67 at ff_cold (``make unit-bench``), still
       over one third: ``unit_current_ratio`` in ``signoff/pending``.
   * - 3
     - phase_rms and gain_rms can pass on the schematic core while the requirement is for the
       extracted core.
     - degrades
     - Once the inductor core is drawn, the shifter bench takes phase_rms and gain_rms from the
       extracted core and fails when that netlist is missing.
     - Not built yet: ``extracted_core_shifter`` in ``signoff/pending``.
