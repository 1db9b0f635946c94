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

Review of the first circuit and of its revision
-----------------------------------------------

The first circuit calibrated itself at typical but missed phase_rms, the slow corners and the
mismatch rows. Cases F1 to F9 came from reading its netlists and benches and from sweeps of the
analog core; cases N1, P1, D1, Q1 and S1 came from a reading of the revised plan, and O1 from the
detector's mismatch deck. The figures below
are from the extracted inductor core unless a line says schematic. "Corner table" is
``scripts/corner_table.py --extracted`` (``make tables`` after ``signoff extract``), and "sign-off
run" is the run of ``.ci/run`` whose table is in the README.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - ID
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Shown by
   * - F1
     - State weights were taken from the network's own phase, which the balun output's phase
       moves with the code.
     - blocks phase_rms
     - The corner table takes the weights from the analog core's S21 phase at 2.4 GHz relative
       to the -90 degree code; the weight pins carry the mean of tt and ff_cold. It also prints
       each corner's own weights and the network's.
     - Corner table (S21 weights 80.4 to 235.0 at tt against 79.1 to 230.9 from the network
       phase); function 1.35 degrees at tt and 1.32 at ff_cold in the sign-off run.
   * - F2
     - Node capacitance near 1.1 C1 and unit self-resonance at 4.8 GHz.
     - blocks phase_rms
     - R0 lowered to 120 ohm and C1 raised to 0.375 pF, buffer input cut from 101.5 to 22 fF per
       side, detector tap 11 fF. The node budget is met at out only, and the self-resonance is
       5.8 GHz against 8 GHz, so phase_rms stays open.
     - Corner table node budget at tt: in 0.27 C1, out 0.19 C1, mid 0.25 C1 at the -90 degree
       code; network alone 5.9 degrees at 2.3 GHz.
   * - F3
     - The detector crossing missed by 3.0 and 6.6 degrees in the whole circuit.
     - blocks cal_m270
     - Linear limiters, swapped Gilbert cells, a DC preamplifier ahead of the comparator and a
       filter reset. The whole-circuit error is 3.4 and 3.5 degrees at tt and 3.1 at ff_cold, still
       above the 1 degree of the plan though within the row's 6 degrees.
     - Shifter cal_m90 and cal_m270; ``benches/blocks/detector.sp``: crossing 0.10 degree at tt and
       0.64 at ss_cold, latch-input slope 8.6 and 3.0 mV per degree with 6 mV of signal.
   * - F4
     - code_90 beyond 255 at both slow corners.
     - blocks function at ss_cold and ss_hot
     - Replica constant-gm reference for the DAC, gyrator shares 6 and 10 units, full scale set
       for code_90 near 180 at tt. The reference falls to 0.63 and 0.82 of its typical current at
       ss_cold and ss_hot while the units need 1.24 and 1.39 times theirs, so the slow corners
       still never reach -90 degrees. Open, with its attempts in the design notes.
     - Corner table (code_180 174 and 147 at ss_cold and ss_hot, no code_90); function 16.0 and
       15.2 degrees there in the sign-off run.
   * - F5
     - Four of eight mismatch samples ended the -90 degree search on code 255.
     - blocks the mismatch rows
     - code_90 moved from 216 to 173 at tt (181 found by the detector in the shifter), where the
       phase moves about 1 degree per code. The detector's own offset remains (O1).
     - Mismatch rows of the sign-off run: two of eight samples still end the -90 degree search on
       code 255, and cal_m90 reaches 19.2 degrees, now from the detector's offset.
   * - F6
     - mu of the unit fell to 0.999 at 0.1 to 0.3 GHz at low tuning current.
     - blocks inductor_stability
     - The port conductance is negative in common mode where the port loop's amplifier mirror
       pole sat near its crossover. Short-channel mirror devices moved that pole up. At high
       current at ss_hot the same common-mode loops lacked phase near 0.8 GHz; a series resistor
       with each loop capacitor and an amplifier tail of one unit fixed that.
     - Stability bench at every corner (schematic unit); core bench at every corner (extracted).
   * - F7
     - States were measured while their phase still moved.
     - degrades function
     - The shifter bench prints the switching time and the drift between the halves of the
       measuring window.
     - Shifter bench of the sign-off run: switching time 31.8 ns worst at tt (32.8 at ff_cold), drift
       1.25 degrees at tt (1.75 at ff_cold).
   * - F8
     - Peak RF current of a unit device 0.67 of its bias at ff_cold.
     - degrades phase at real drive
     - Return pair takes 10 of the 16 tail units, R0 lowered to 120 ohm. 0.39 remains against one
       third.
     - ``make unit-bench`` at ff_cold, code 17.
   * - F9
     - 22.7 mW at code 255 left no room for a larger full scale.
     - blocks F4 within power
     - Buffer and balun currents cut. A unit draws 2.4 mA at the -90 degree code at tt, against
       1.5 mA in the plan, because the extracted wiring raises the internal node capacitance.
     - Power 23.4 mW in the sign-off run; 23.4 mW at code 255 in the development split at tt
       (``benches/blocks/power_split.sp``).
   * - N1
     - The node budget named no neighbour but the unit ports.
     - blocks phase_rms, s21_min
     - Node totals per neighbour in the corner table, buffer input 22 fF with its gain in later
       stages, R0 searched from 100 to 150 ohm.
     - Corner table node budget; shifter s21_min -1.5 dB at tt.
   * - P1
     - The block currents of the plan summed to 10.55 mA, not 7 mA.
     - blocks power
     - Power recorded block by block in the design notes.
     - ``benches/blocks/power_split.sp`` at tt, code 255.
   * - D1
     - A lower R0 leaves the return device at 0.45 of its bias at ff_cold.
     - blocks cal_m270 at ff_cold
     - Return pair takes the larger share (10 of 16 units).
     - ``make unit-bench``: 0.39 at the shunt unit's return device.
   * - Q1
     - code_270 near 15 at the fastest corner, and no window bound fits at code_90 = 220.
     - blocks phase_rms at ff_cold, cal_m90
     - Full scale for code_90 near 180 at tt, window bound 86, state law centred half a code
       back. code_90 is 95.4 and code_270 17.5 at ff_cold, below the 125 and 25 of the plan, so
       that case stays open.
     - Corner table; logic testbench (0 failures).
   * - S1
     - The filter kept 5 percent of the previous trial at ss_cold.
     - degrades cal_m90, cal_m270
     - The filter outputs and the mixer outputs are shorted for about 3.6 ns after each strobe
       edge, so each trial starts from zero.
     - ``benches/blocks/detector_step.sp`` at ss_cold: a -180 degree trial at 21 mV ahead of a
       -88 degree trial at 6 mV leaves the decision unchanged, with 0.09 degree of residue.
   * - O1
     - The untrimmed detector offset is 15.5 degrees one sigma over 16 mismatch draws, against the
       0.7 degree of the plan. The mixer quads are never switched hard, so their pair offsets
       (about 7.6 mV) pass at nearly full gain, and mixer B's quad is driven by the 6 mV signal
       path (97 mV peak to peak at its gates).
     - blocks the cal mismatch rows
     - None yet. Quads four times larger halve it but move the nominal crossing by 1.9 degrees.
       Chopping the reference and IF polarity over two searches, hard limiting or a trim step are
       changes of the detector principle and go to a review of their own before they are built.
     - ``make detector-offset`` (``benches/blocks/detector_offset.py`` at tt, seeds 1 to 16).
