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
     - ``shifter`` s21_min at tt. The current ratio is 0.40 at ff_cold (``make unit-bench``), still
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
       filter reset. The whole-circuit error of 3.4 and 3.5 degrees that stood here afterwards was
       the transient's own integration error at a 20 ps gear step, not the detector's (G10). At the
       converged step the whole circuit misses by 0.17 and 0.75 degrees at tt, which
       the code step explains.
     - Shifter cal_m90 and cal_m270 of the sign-off run; ``benches/blocks/detector.sp``: crossing
       0.10 degree at tt and 0.64 at ss_cold, latch-input slope 8.6 and 3.0 mV per degree with 6 mV
       of signal.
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
     - Shifter bench of the sign-off run, state transients at the converged step: switching time
       32.1 ns worst at tt (31.6 at ff_cold), drift 0.23 degree at tt
       (0.35 at ff_cold).
   * - F8
     - Peak RF current of a unit device 0.67 of its bias at ff_cold.
     - degrades phase at real drive
     - Return pair takes 10 of the 16 tail units, R0 lowered to 120 ohm. 0.40 remains against one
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
     - ``make unit-bench``: 0.40 at the shunt unit's return device.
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
     - The detector stores its own offset at each calibration, a change reviewed in its own right
       (cases Z1 to Z4 below). Quads four times larger would halve the offset but move the nominal
       crossing by 1.9 degrees.
     - ``make detector-offset`` (``benches/blocks/detector_offset.py`` at tt, seeds 1 to 16), and
       the shifter's mismatch run. The mismatch rows are still missed (see the design notes).

Review of the detector offset storage
-------------------------------------

The fix for O1 changes the detector. At reset release the logic holds the new internal signal zero
high for one trial with the strobe running. A PMOS switch across each limiter's output pair (16 um)
mutes both mixer inputs, and the filter is shorted and charged exactly as in a search trial. While
zero is high and the strobe is low, the latch gates sit on a reference behind 150 fF capacitors
from the preamplifier outputs. The strobe edge that ends the muted trial opens them, so every later
decision sees the preamplifier output less the stored offset. Calibration grows by one clock. After
the review the -270 degree search got a muted trial of its own (Z4), so calibration grows by two
clocks in all.

The change was given, with the requirements and the plan, to a reviewer who had no part in it. The
reviewer built the storage on scratch copies of the cells and ran 8 fixed mismatch seeds at tt, with
and without storage on the same draw, and single runs at ss_cold, ss_hot and ff_cold. The untrimmed
crossing error at 6 mV of signal fell from 12.9 degrees one sigma to 1.9 degrees. The reviewer
found the timing, kickback (0.03 degree), droop over the calibration (at most 0.04 degree at
ss_hot), the latch input level at every corner and the network's load unchanged or within limits.
Storage at start-up does not conflict with untrimmed offsets, because no trim code, pin or outside
value is involved. The cases below were shown. Built in the project, the same deck over seeds 1 to 8
(``make detector-offset``) gives 17.7 degrees one sigma without storage and 4.0 degrees with it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Z1
     - The offset left after storage moves with the signal amplitude, so one stored value cannot
       fit both searches. The quads' offset compresses with their LO swing, which is 12 percent of
       its working value while muted. Latch excluded, the residue is 1.47 degrees one sigma at 6 mV
       and 1.16 degrees at 21 mV.
     - blocks the plan's 0.7 degree, degrades the cal mismatch rows
     - None within this change. Taking each decision as the difference of two half-clock samples
       with the signal path's polarity swapped would cancel it at the working amplitude; that is a
       further change of the detector and was not built.
     - ``make detector-offset`` (``crossing_stored_deg`` and ``crossing_stored_21mv_deg``).
       ``limiter_offset_budget`` stays open.
   * - Z2
     - The latch pair's own offset is not stored. Divided by the preamplifier gain of 5.2 it is 1.79
       degrees one sigma over the 8 seeds.
     - blocks the plan's 0.7 degree
     - Not built. A single preamplifier cannot take more gain, because the stored offset already
       reaches -176 mV of its 620 mV swing. A second gain stage with its own storage would divide
       the latch offset by about 25.
     - ``make detector-offset`` (``latch_offset_deg``).
   * - Z3
     - The storage capacitors (0.95 of the swing reaches the gate) and the mutes' load on the
       limiter outputs lower the slope at the latch gate at ss_cold from 2.97 to 2.22 mV per
       degree with 16 um mutes (2.68 with 4 um), against the plan's 3.
     - degrades the latch's share in degrees
     - Accepted with 16 um mutes, because Z4 grows faster with a smaller switch. The latch's share
       in degrees is what counts, and Z2 gives it.
     - ``make detector-offset`` (``latch_slope_mv_per_deg``), listed in ``detector_crossing``.
   * - Z4
     - The mute leaves part of the tone, 0.12 of the swing per limiter at tt and 0.25 at ss_hot,
       and the residual product is stored as offset. It scales with the cosine of the network phase
       at the code held in the muted trial (code 170, the first -90 degree trial). At a cosine of 1
       it gives 0.83 degree at tt, 0.70 at ss_cold and 3.0 at ss_hot.
     - degrades cal_m90 and cal_m270 where code 170 lies far from -90 degrees
     - The first build held code 170 for the one muted trial, and the shifter bench at ss_hot then
       missed cal_m270 by 6.76 degrees (4.05 before the change). The -270 degree search now has its
       own muted trial at the found -90 degree code, where the cosine is near zero at every corner.
       The -90 degree search keeps the trial at code 170, which lies about 10 degrees from -90 degrees
       at tt.
     - ``make detector-offset`` (``mute_residue``); shifter cal_m270 at ss_hot and the cal rows at
       every corner.

Review of the corner closure
----------------------------

The drawn and extracted core, the model, the logic through OpenROAD and the datasheet were read as
netlists and benches, the shifter bench was run again at tt and ss_cold, and three measurements were
made beside it: the whole circuit's crossing split into its contributors with fixed-code decks at
several transient steps, the slow corners' tuning current split into factors with lone-core decks,
and phase_rms split into levers with the phase model. G9 to G11 are closed. The others stay open
until the unit, the DAC reference and the bias are rebuilt to fit 1.08 V (G1 to G4, G8) and the
detector, the buffer and the network's margin follow (G5 to G7), and their parts stand in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Shown by
   * - G1
     - The unit's stacks (PMOS load, gyrator device, tail and loop amplifiers on a 0.76 vdd
       reference) need 1.17 to 1.23 V at ss_cold and 1.29 to 1.42 V at ss_hot. At 1.08 V the tails
       fall into triode, their mirror ratio drops to 0.76 to 0.89, and the units need 1.28 and 1.59
       times the current of tt for -90 degrees, so code_90 leaves the DAC's range.
     - blocks function and cal_m90 at both slow corners
     - Open. Tail-less transconductors between PMOS current sources and vss, common mode held by
       conductance at the nodes rather than by loop amplifiers.
     - Corner table: no code_90 at ss_cold and ss_hot (code_180 174 and 147); ``unit_headroom`` in
       the pending list.
   * - G2
     - The DAC reference runs at 13.6 uA/um against 26 to 41 uA/um in the units and gives 0.63 and
       0.82 times its tt current at ss_cold and ss_hot, where the units need more. Its single slice
       spreads the full scale 12.6 percent one sigma.
     - blocks the slow corners and cal_m90_mismatch
     - Open. A reference at the units' current density and drain voltage, built of several slices,
       with a start-up that the whole circuit's operating point reaches at ss_cold. A replica of
       four gyrator-device fingers at the -90 degree density, built on development copies and not
       landed, gave 0.76 and 0.91 of tt's full scale at ss_cold and ss_hot and 3.13 percent one
       sigma at tt (design notes, Steering DAC and replica reference).
     - ``make dac-reference`` (12.6 percent one sigma over seeds 1 to 8).
   * - G3
     - The main bias core gives 28.8 uA instead of 48 uA at ss_cold. With an ideal bias the buffer
       gains 6.5 dB and the balun 2.7 dB there.
     - blocks s21_min at ss_cold
     - Open. The core kept its constant-gm relation (gm R within 10 percent at every corner), and
       that relation itself falls 40 percent at ss_cold. A first attempt that held the output
       current near tt was taken back after review (B1 to B6 below).
     - s21_min at ss_cold in the sign-off run (-8.53 dB); design notes, Bias reference at 1.08 V.
   * - G4
     - At ss_hot the unit's branch resistance is 78 ohm against 30 ohm at tt, which costs the
       network 5 dB.
     - blocks s21_min at ss_hot
     - Open. Loss cancellation that tracks temperature, from the same current as the
       transconductors, and the feedback resistors' phase lag.
     - s21_min at ss_hot in the sign-off run (-7.41 dB).
   * - G5
     - Four blocks depart from the topologies that the specification names: the unit has no
       feedback resistors Rf, the DAC switches its sinks off rather than steering them, the buffer
       is a three-stage amplifier with a resistive pull-up, and the mixer is a pair of Gilbert cells.
       No rsil resistor is used.
     - blocks conformance, and the Gilbert cells carry the offset that moves with amplitude (Z1)
     - Open. Each block as the specification names it. A steering DAC was built on development
       copies and not landed, because it needs the mirror's drain held at the units' level (design
       notes, Steering DAC and replica reference).
     - The cells.
   * - G6
     - The phase_rms budget of the plan summed to 7.7 degrees against 6, so the row had no margin on
       paper.
     - blocks phase_rms
     - Open. Budget rebuilt from measured levers (about 5.8 degrees at any one corner).
     - phase_rms at every corner in the sign-off run (6.42 degrees at tt); network alone
       5.91 degrees at tt in the corner table.
   * - G7
     - The model gives 4.5 degrees at tt and 5.2 at ff_cold with ideal calibration and each corner's
       own weights. Node capacitance removed would save 1.3 degrees, and the ideal lattice has its
       minimum near R0 C1 = 55 ps against 45 ps here.
     - blocks the margin of phase_rms
     - Open. R0 C1 near 55 ps, node budget weighted to mid and out, pins chosen over all four
       corners.
     - Node table and network-alone figure in the design notes.
   * - G8
     - One code at -270 degrees is 1.37 degrees at tt and 2.0 at ff_cold, and a one-code miss there
       moves phase_rms by up to 3 degrees through the state law.
     - blocks phase_rms at ff_cold
     - Open. At most 1 degree per code at both calibration points at every corner, with finer DAC
       steps at low codes.
     - The -270 degree code step in the shifter log (network -270.55 and -269.25
       degrees one code apart at tt).
   * - G9
     - The node-budget deck of ``scripts/corner_table.py`` stopped with "Too few parameters"
       because the detector's zero pin was missing, so ``make tables`` did not run.
     - blocks the records
     - Closed. The pin is connected, and a unit test builds and runs the sweep (two codes at tt),
       network-alone, node-budget and resonance decks.
     - ``make tables`` runs through; ``tests/python/test_corner_table.py`` under ``make test``.
   * - G10
     - The shifter bench's calibration transient (gear, 20 ps maximum step) moved the network's
       phase at 2.4 GHz by 3 to 4 degrees. The 3.4 degree crossing error recorded in F3 was this
       integration error and not the detector's, and function, the drift, the switching time and
       the model's detector law came from the same transient.
     - blocks every transient row
     - Closed. Every transient that measures a 2.4 GHz phase shows its step converged.
       The shifter bench calibrates with trapezoidal integration at 7 ps (within 0.17 degree of AC
       at both calibration codes at tt and ff_cold) and measures each state in a short transient at
       the same step, at the code and balun state that the logic gives for it.
     - ``make step-convergence`` (table in the design notes). Clean-clone CI run of dfa1c14:
       cal_m90 and cal_m270 0.17 and 0.75 degrees at tt and 0.41 and 1.03 at ff_cold, with no
       crossing error beyond the code step at either corner.
   * - G11
     - A release just after the logic's clock edge gave cal_done 20 periods later (500.2 ns at tt,
       f3b0ce5). The bench released on a clk edge.
     - misses cal_time
     - Closed. cal_done rises with the last decision.
     - ``shifter`` cal_time, logic testbench release sweep.

Review of per-decision chopping (not built)
-------------------------------------------

Z1 suggests taking each decision as the difference of two half-clock samples with the signal path's
polarity swapped between them. The proposal was a second stage-3 pair with crossed drains in the
signal limiter, steered by a new signal chop through the stage-3 tail, the comparator storing its
preamplifier output at mid-period, a second filter reset, and the muted trials dropped. Before any
build it was given, with the requirements and the plan, to a reviewer who had no part in it. The
reviewer built it on scratch copies of the cells in a copy of the offset deck (``detector_offset.sp``,
seeds 1 to 8 at tt, the same draws as the present deck, seed 1 reproduced exactly), with chop and
the storage timing made from the clock through kit delay cells, and without the logic. The
reviewer also ran code steps in the analog core at tt and ss_cold, headroom operating points at
tt, ss_cold and ss_hot, and a clock of 55 percent duty.

One sigma at tt over seeds 1 to 8 (degree, read as a 1.25 ns average before the strobe and at the
strobe edge):

.. list-table::
   :header-rows: 1

   * - Scheme
     - 6 mV of signal
     - 21 mV of signal
     - Latch
     - Total
   * - Present offset storage (``make detector-offset``)
     - 3.49
     - 1.74
     - 1.71
     - 3.98
   * - Chopped as proposed, with a matching pair on the reference limiter (H1)
     - 2.84 / 3.39
     - 1.29 / 1.45
     - 1.67
     - 3.28 / 3.75
   * - The same with 40 fF storage capacitors (H2)
     - 0.61 / 0.89
     - 0.63 / 0.75
     - 1.87
     - 2.08 / 2.13

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H1
     - The second pair loads only the signal limiter, so the signal path lags by a delay that
       chopping does not cancel: +7.1 degrees at 6 mV and +7.0 at 21 mV on the nominal draw.
     - blocks cal_m90 and cal_m270
     - The same pair, held, on the reference limiter: 0.11 and -0.01 degree.
     - Reviewer's nominal offset deck at tt, with and without the pair.
   * - H2
     - The 150 fF storage capacitors charge through the preamplifier's 31 kohm loads (about 5 ns),
       so the first half is stored 26 percent short, and the halves are unequal (8.2 ns against 7.3
       to 7.5 ns). About 16 percent of the offset is left.
     - blocks the plan's 0.7 degree
     - 40 fF storage capacitors, or a buffer, and equal halves.
     - Reviewer's chopped offset deck, seeds 1 to 8, 150 and 40 fF.
   * - H3
     - The latch offset (Z2) is not stored: 1.67 degrees one sigma with 150 fF and 1.87 with 40 fF,
       which take more kick and charge injection.
     - blocks the plan's 0.7 degree
     - None within this change. A second gain stage with its own storage (Z2) is still needed.
     - The same runs.
   * - H4
     - The latch-gate slope at ss_cold with 6 mV of signal falls to 1.13 mV per degree (150 fF) or
       1.35 (40 fF), against 2.24 now and the plan's 3, because the filter ramps nearly linearly
       within a half and the second reset takes 4 to 5 ns of it.
     - degrades detector_crossing and the latch's share
     - None cheap. The second reset can only be shortened with the dead time at the start of the
       first half.
     - Reviewer's nominal decks and a core code step at ss_cold.
   * - H5
     - The first half starts 1.7 ns after the code change at tt, with about 55 percent of the
       network's step still to come. A decision then carries 4.8 to 8.2 percent of the previous
       trial near -90 degrees at tt and 16 to 21 percent near -270 degrees at ss_cold (0.3 to 0.7
       and 0.1 to 6.6 percent now), up to about 1.4 and 2.4 degrees.
     - degrades cal_m90 and cal_m270
     - Start the first half at least 4.5 ns after the code change, which deepens H4.
     - Reviewer's code steps in the analog core, present and chopped, at tt and ss_cold.
   * - H6
     - The steering switch in series with the stage-3 tail leaves the tail 5.3 mV in triode at
       ss_hot, against 50 mV above saturation (55.8 mV now).
     - degrades the limiter's gain at ss_hot
     - Switches of 24 um or more, a lower stage-3 gate bias, or steering by the pairs' gate bias.
     - Reviewer's operating points at tt, ss_cold and ss_hot.
   * - H7
     - The halves come from the clock's duty cycle. At 55 percent duty seed 2 moved by +5.0 degrees
       and seed 8 by -2.8, about 2.2 degrees one sigma for a 45 to 55 percent clock. The present
       detector does not depend on the duty cycle.
     - degrades cal_m90 and cal_m270 with a real clock
     - No fix fits 500 ns. Both halves on rising edges take two clocks per decision (about 31 clocks,
       775 ns). A duty requirement or a duty corrector would be needed.
     - Reviewer's 55 percent duty deck, seeds 2 and 8, 40 fF.
   * - H8
     - At ss_cold the halves are 6.3 to 6.4 ns against 5.1 to 5.3 ns, and the filter's time constant
       is longer than either. Seeds 2 and 8 at 6 mV give -4.4 and +3.6 degrees at the edge, and the
       sign depends on the decision instant.
     - blocks the plan's 0.7 degree at ss_cold
     - Equal effective integration of both halves at every corner to about 0.1 ns, not shown to be
       reachable.
     - Reviewer's decks, seeds 2 and 8 at ss_cold, present and 40 fF.
   * - H9
     - The decision's sign inverts, and chop keeps toggling after cal_done unless it is gated.
     - minor
     - Swap the chop phase, and gate chop with the strobe enable.
     - Every chopped run.

Kickback into the network (at most 37 uV, 0.06 degree inside the reset), the detector's current
(1.87 to 1.89 mA against 1.88 mA) and the reference's droop did not fail. Calibration would take
about 17 clocks without the muted trials, reasoned from the logic and not simulated. The chopped
detector was not run at ss_hot (other than its operating point) or ff_cold, nor in the whole
circuit.

The change was not built. With H1 and H2 fixed the mixers' residue reaches the plan's level at tt,
but the latch (H3, Z2) keeps the total at 2.1 degrees, and H7 and H8 add degrees with a real clock
and at ss_cold. The latch offset comes first: a second gain stage with its own storage ahead of the
latch. Chopping is worth taking up again only with both halves timed independently of the clock's
duty cycle and of the filter's corner.

Review of the unit at 1.08 V (not built)
----------------------------------------

The revised plan asks for a differential gyrator of cross-coupled transconductors with feedback
resistors Rf and a cross-coupled negative-resistance pair, with 100 mV of vds - vdsat on every
device at ss_cold and ss_hot at the -90 degree current, a common-mode loop gain below 0.5, a port
near 25 fF and a self-resonance of at least 8 GHz at the -270 degree code. A first attempt on
scratch copies of the unit (not kept) built tail-less units with a resistive hold and with device
pairs, and worked out the tailed stack; it built no cell. ``make unit-corners`` was written at the
same time and gives the present unit's figures at the calibration currents of every corner (see the
design notes, Inductor unit at 1.08 V). The attempt's claims were then given, with the requirements
and the plan, to a reviewer who had no part in it. The reviewer worked them by hand and ran two
development decks of its own: device sweeps at ss_cold and ss_hot (Vgs and vdsat at gm/ID 10 to 20,
L = 0.13 um), and an unoptimised tailed unit with its gyrator gates coupled through cap_cmim and
biased from replicas, at tt and ss_cold, with ideal stand-ins for the tuning current and the
references. Figures marked (est.) are the reviewer's estimates.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U1
     - With the same conductance in common and differential mode, the internal node's Q is w Cx / Gx
       and the port's gm1 gm2 / (Ga w Cx), so their product is the common-mode loop gain T at every
       frequency. T < 0.5 with a resistive hold leaves the unit's own Q at 0.35 or less before any
       cancellation, and fixed resistors sized at the -90 degree code leave Q near 0.5 at the -270
       degree code (est.), where the cancelling pair has shrunk with the current.
     - blocks the plan's rppd hold (V1)
     - Drop the rppd hold to a gate-source replica. A hold must scale with the tuning current.
     - Calculation
   * - U2
     - No cheap hold separates common from differential conductance. A hold that fades below some
       frequency leaves a real right-half-plane root unless it stays at full strength up to the
       unit's self-resonance. PMOS loads gated from a common-mode tap stack 0.600 + 0.615 = 1.215 V
       at ss_cold at gm/ID 15. A tail-less cross pair with rsil source degeneration needs about
       0.57 gm of hold per node, about 14 fF more per port and 57 percent more unit current (est.).
       The attempt's device-pair hold measured 150 to 210 fF per port, 7.5 to 11.6 mA per unit and a
       self-resonance of 2.2 to 2.6 GHz at the -270 degree code.
     - blocks a port near 25 fF
     - Give the node budget the hold's capacitance, or keep tails (U3).
     - Calculation; the reviewer's device sweep
   * - U3
     - With tails, the vdsat floor at gm/ID 20 is 0.108 V (NMOS) and 0.121 V (PMOS) at ss_cold and
       0.144 and 0.151 V at ss_hot. Gyrator devices at gm/ID 15 and tail and load at gm/ID 20 need
       1.044 V at ss_cold and 0.990 V at ss_hot with 100 mV on each, which leaves 36 and 90 mV of
       window for the node's level, and at gm/ID 10 they do not fit (1.144 and 1.095 V). PMOS
       transconductors, ports at the devices' sources and a folded stage give no more room. A tail on
       the negative-resistance pair alone is 53 and 74 mV in triode.
     - blocks the tailed unit at the plan's 100 mV rule
     - Hold the slow corners' rule at 50 mV, which leaves the tailed unit 60 to 130 mV of node window
       at ss_cold (est.), with common-mode loops referenced to a replica rather than to a fraction of
       vdd; or accept a tail-less unit's port (U2).
     - The reviewer's device sweep and hand sums
   * - U4
     - A tailed gyrator with its gates coupled through cap_cmim and biased from replicas holds the
       node level without a loop amplifier (every device at least 59 mV at ss_cold at 172 uA, mu at
       least 1.055 from 0.1 to 10 GHz), but its ports are 55 to 61 fF, its nodes sit up to 160 mV off
       the hold's reference at tt from mirror mismatch, and the gate high-pass turns the differential
       loop positive between 4 and 35 MHz (Re Zab down to -2.6 kohm), below the band that mu covers.
     - degrades; a counter-example to a loop amplifier being needed
     - Not taken without a low-frequency stability check of the whole network and smaller coupling
       parasitics.
     - The reviewer's coupled-gate deck at tt and ss_cold
   * - U5
     - A bridging unit spans in_p to out_p, so the network's differential signal drives its common
       mode with 0.71 of the input amplitude at the -90 and -270 degree codes. A tail-less unit's port
       conductance to ground is then about 0.72 gm, 2.7 mS per port against R0's 8.3 mS, about 1.5 to
       2 dB of loss that changes with the state (est.). The attempt's lone tail-less bridging units
       stalled the phase near -86 degrees with -27 dB of gain. A tailed unit shows only its port
       capacitance there.
     - blocks s21_min and gain_rms for a tail-less unit
     - Hold the two bridging units against each other (one cell spanning both sides, with the
       internal nodes cross-merged) and count its ports at in and out.
     - Calculation; the attempt's network sweep
   * - U6
     - At the -270 degree code L is about 63 nH, so a self-resonance of 8 GHz needs a port of about
       12.6 fF or less (est.). The present unit scales the same way (33 fF, 4.74 GHz in ``make
       unit-corners``), and a 25 fF port gives about 5.5 GHz (est.).
     - blocks the resonance figure for every unit, the present one included
     - The plan's 8 GHz and its 25 fF port cannot both hold. Restate the resonance figure (about 5.5
       GHz with its phase cost in the node budget) or let the node totals alone carry the port.
     - Calculation; ``make unit-corners``

The tail-less unit of the revised plan is therefore not built. Every hold that scales with the
tuning current and holds the common mode through the self-resonance costs port capacitance that the
node budget cannot take, and the bridging units turn it into a loss that moves with the state. The
least costly change is a 50 mV rule at the slow corners for a tailed unit with replica-referenced
common-mode loops (U3), and the resonance figure must be restated (U6). Both are changes to the
plan's numbers, so the unit stays as it is until the plan is revised.

Review of the bias at 1.08 V (taken back)
-----------------------------------------

The first attempt at G3 added four units of a gate-source voltage over a second resistor to one
unit of the constant-gm current in each bias output (design notes, Bias reference at 1.08 V). It
was given, with the requirements and the plan, to a reviewer who had no part in it, who worked from
the cell, its development decks and the kit's model files by hand and ran no simulation. Figures
marked (est.) are the reviewer's estimates.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - The output held near its tt current has the wrong temperature slope. The balun needs 40 uA at
       ss_cold and 57 uA at ss_hot for its tt gain, and the attempt gave 45.7 and 47.2 uA, less than
       the first core at ss_hot (51.8). The balun's gain fell from 1.15 to 1.10 and the buffer's from
       0.84 to 0.77 there, about 1.1 dB of S21 (est.). Every consumer's gain is gm times an rppd load,
       so each wants a current that follows 1/R and rises with temperature.
     - degrades s21_min at ss_hot
     - A constant-gm core built in the consumers' device (L = 0.13 um at the balun's current
       density), judged by gm R of each consumer within 10 percent of tt.
     - gm R of the balun and buffer devices at every corner; balun.sp and buffer.sp gain at ss_hot
   * - B2
     - The R2 loop's phase margin (54 degrees) came from a development copy that was not kept, and a
       10 percent supply step cannot tell 54 from about 35 degrees (est.). The specification asks
       that each feedback amplifier's stability is shown.
     - blocks conformance
     - A kept loop-gain deck with the real consumers as loads, its margin printed at every corner.
     - That deck
   * - B3
     - The start-up device at 0.15 by 0.13 um spreads 28 mV one sigma in threshold, near its 0.51 V
       of gate-source voltage at ss_cold, so a 2 sigma device gives about 8 times less start current
       (est.) where start-up already takes 401.5 ns.
     - risks bias_startup at ss_cold over mismatch
     - A start-up that senses the core's current and leaves no device near threshold.
     - startup.sp at ss_cold with the device's threshold moved by one and two sigma
   * - B4
     - The attempt's 1.19 times current at ss_cold_bcs left the balun 62 mV and the buffer 67 mV of
       saturation margin there, and the buffer 89 mV at ss_hot.
     - degrades the crossing
     - B1's relation brings ss_cold_bcs to about 44 uA (est.).
     - balun.sp and buffer.sp margins at the crossing
   * - B5
     - The detector's latch-gate slope at ss_hot fell from 3.7 to 2.9 mV per degree, below the
       comparator's design value of 3.
     - degrades cal_m270 at ss_hot
     - As B1, or feed the detector from the constant-gm unit alone.
     - detector.sp at ss_hot
   * - B6
     - ``stability.sp`` feeds the buffer from a diode on the bias output, not through its own ibias
       pin, so buffer_stability does not see the real bias current (0.91 to 1.19 of nominal with the
       attempt, and the buffer's gain reaches 1.68 at ff_cold).
     - low
     - Done. The deck had fed the buffer an ideal 50 uA while the bias cell's buffer output ended
       in a diode; it now connects that output to the buffer's ibias pin, as the core does. At tt
       buffer_stability read 1.147 both ways (``signoff sim`` of the stability bench at tt).
     - buffer_stability at every corner in the clean-clone CI run of 536a537: 1.147, 1.185, 1.185
       and 1.114 at tt, ss_cold, ss_hot and ff_cold.

The attempt was taken back, and the bias cell is the constant-gm core of the corner closure. The
reviewer found no second operating point while the core runs, an output spread near 1.5 percent one
sigma under mismatch (est.), and the balun's match within -11.8 to -12.3 dB with either core.
