Design notes
============

These notes keep the reasons behind the sizes that the cell files do not carry, the tables that set
the DAC and the calibration windows, and each design failure met on the way with its cause and fix.
Every figure names the run that made it.

Network impedance
-----------------

The all-pass network runs at a higher impedance than the 50 ohm of the plan. At R0 = 50 ohm the
-90 degree point needs 1.4 nH per side, which takes about 0.45 mA in each gyrator device of this kit
and about 12 mA for the four units at full scale. The units' internal node capacitance is near 35 fF
(gate of the return transconductor, drains of the forward one and of the loads), so L = C/gm^2 sets
the current, not the device size. The series capacitors are 0.3 pF, so the -90 degree point sits at
2L = 11 nH per unit and the -270 degree point at 2L = 77 nH. The network's image impedance is then
about 200 ohm. The balun loads and the buffer termination are R0 = 150 ohm per side. With 100 ohm the network's
own gain fell to -15 dB near the -270 degree code (``scripts/corner_table.py`` at tt); at 150 ohm it is
-3 to -12 dB and S21 of the whole circuit is +2 to +8 dB over the codes (development sweep of the
network in the analog core, no detector).

Inductor unit
-------------

The unit is a floating gyrator of two NMOS differential pairs. The forward pair takes the ports
``a`` and ``b`` on its gates and drives the internal nodes ``x`` and ``y``; the return pair takes
``x`` and ``y`` and drives the ports crosswise, so the loop is negative and the unit shows 2L =
2C/(gm1 gm2) between its ports. A small cross-coupled pair on the internal nodes cancels most of
the loss of the common-mode sense resistors. The dissertation's compact two-transistor cell
("Compact and Wideband MMIC Phase Shifters Using Tunable Active Inductor Loaded All-Pass Networks",
sections 4.3 and 5.3) was not used, because its ports must sit at device sources, which leaves no
headroom for a tail at 1.08 V and -40 C.

Each of the four high-impedance nodes needs its common mode defined. Two small common-mode loops
(a five-transistor amplifier each, with a MIM capacitor as the dominant pole) drive the PMOS load
gates, one for the ports and one for the internal nodes, to a reference of 0.76 vdd.

gm/ID tables
------------

``scripts/gmid_tables.py`` sweeps the kit's low-voltage devices (W = 10 um, L = 0.13, 0.26 and
0.5 um, Vds = 0.6 V) at the four corners and writes ``build/tables/gmid.csv`` (``make tables``). The
points used for sizing, at L = 0.13 um:

.. list-table::
   :header-rows: 1

   * - Corner
     - NMOS at gm/ID 10 (uA/um, fT GHz, Vgs)
     - NMOS at gm/ID 15
     - PMOS at gm/ID 10
     - PMOS at gm/ID 15
   * - tt
     - 23.3, 26, 0.59
     - 6.1, 11, 0.48
     - 9.9, 12, 0.57
     - 3.2, 6, 0.48
   * - ss_cold
     - 27.3, 31, 0.69
     - 9.1, 16, 0.60
     - 12.6, 16, 0.69
     - 4.7, 9, 0.61
   * - ss_hot
     - 17.8, 21, 0.58
     - 4.7, 9, 0.47
     - 8.1, 10, 0.58
     - 2.4, 5, 0.48
   * - ff_cold
     - 29.1, 31, 0.59
     - 7.6, 13, 0.48
     - 13.1, 16, 0.56
     - 4.9, 9, 0.48

The gate capacitance is 1.2 to 1.5 fF/um at every corner. The 0.6 to 0.7 V of Vgs at ss_cold is what
makes the inductor unit's stack (PMOS load, gyrator device, tail) tight at 1.08 V.

Tuning DAC and calibration windows
----------------------------------

The DAC sinks eight binary-weighted copies of a 0.59 uA unit (the 50 uA bias current over 85) plus
an offset of four units that keeps the common-mode loops of every unit alive at code 0. The core's
PMOS mirror hands each of the four units the whole DAC current, so the core draws four times the
DAC current into twenty-one times that in each unit.

``scripts/corner_table.py`` sweeps the DAC code in the analog core (bias, balun, network, buffer and
detector, no logic) and reads the network's own phase from its input to its output at 2.4 GHz. The
state weights come from the same sweep: w_k = 256 (c_k - c_90) / (c_270 - c_90), where c_k is the code
at -90 - 22.5 k degrees.

.. list-table:: Codes of the network phase at 2.4 GHz (``make tables``; a dash: not reached within 0 to 255)
   :header-rows: 1

   * - Corner
     - code_90
     - code_180
     - code_270
     - code_270 / code_90
     - Weights w_1 to w_7
     - Least network gain (dB)
   * - tt
     - 201.8
     - 72.5
     - 40.5
     - 0.20
     - 100 153 185 205 219 229 241
     - -12.7
   * - ss_cold
     - \-
     - 146.2
     - 89.4
     - \-
     - \-
     - -15.4
   * - ss_hot
     - \-
     - 126.2
     - 52.8
     - \-
     - \-
     - -26.7
   * - ff_cold
     - 139.0
     - 68.2
     - 23.9
     - 0.17
     - 94 134 148 158 170 227 240
     - -22.8

The table shows the present design's main open fault. At both slow corners the network never
reaches -90 degrees, so the -90 search ends on its upper bound and cal_error is asserted. The DAC
current follows the constant-gm bias, which falls to 60 percent at ss_cold, and at ss_hot the units'
internal common-mode loop runs out of headroom above 100 uA of tuning current. The spread of
code_90 is therefore far more than the 2.0 times that a fixed -90 window allows, and closing the
corners needs a larger DAC range together with more headroom in the unit.

The weights tied to the weight pins are 100, 153, 185, 205, 218, 229 and 240 (the tt sweep of
``scripts/corner_table.py`` before the last detector revision; the latest tt sweep gives 219 and 241
for w_5 and w_7). The -270 window of the logic is 41/256 to 95/256 of code_90, and code_270/code_90
is 0.20 at tt. The phase is far from affine in the code: the slope is near 3 degrees per code around
-180 and below 0.5 degree per code near -90, so the weights carry the shape and the rounding of the
state codes costs most in the middle states.

Design failures
---------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - What failed
     - Cause
     - Fix
   * - The inductor unit latched into a state with its ports low and its internal nodes high at
       power-up (transient at tt, 60 uA).
     - The port and internal-node common modes were set only by matched PMOS loads and resistors to a
       reference, so a small current mismatch through 5 to 20 kohm moved them by hundreds of mV.
     - Two common-mode loops drive the PMOS load gates.
   * - The unit's Q was 2 at low tuning current with 5 kohm common-mode resistors.
     - The internal node's loss sets Q = w C R, independent of gm.
     - Sense resistors of 20 kohm and a tracking cross-coupled pair on the internal nodes.
   * - The network did not reach -90 degrees at code 255.
     - Only a quarter of the DAC current reached each unit (the core mirror's diode had four shares),
       and the tails fell out of saturation at high current.
     - One share per unit, wider tails, common mode raised to 0.76 vdd, C1 lowered to 0.3 pF.
   * - The whole-circuit operating point did not converge with the logic bridges present.
     - Floating nodes between the bridges and the kit cells.
     - ``rshunt = 1e-12 S`` on every node in the command benches.
   * - One whole-circuit transient took 17 minutes.
     - 2,300 time points per 20 ns at a relative tolerance of 1e-4.
     - Relative tolerance 1e-3 in the transient only, which halves the time points.
   * - The 180 degree step was 5 degrees off in the transient.
     - The balun's select inverters took tens of ns to charge the 2 pF decoupling on the cascode
       gates, longer than the state window.
     - Inverters four times wider.
   * - The bias core current fell 40 percent at ss_cold.
     - The core ran in weak inversion, so its current followed temperature.
     - Core device W/L lowered to 2.5 and the resistor re-tuned.
   * - The bias took 720 ns to start at ss_cold.
     - A capacitor on pb slowed the start-up kick.
     - Capacitor removed, start-up device widened: 281 ns.
   * - The balun tail had 12 mV of headroom at ss_cold.
     - Replica bias too low for the cascodes.
     - Replica resistor raised, cascodes widened.
   * - The buffer gain collapsed at the ss corners.
     - A cascode under the PMOS mirror diode had no headroom.
     - Cascode removed.
   * - A three-stage limiter gave 5 times gain at 2.4 GHz and the passive mixer's switches never
       switched (0.07 mV per degree, both crossings 22 degrees late).
     - Output pole of each stage near 2 to 3 GHz, Cgd Miller, 80 mV of LO at the gates.
     - Five stages with cross-coupled gain boost, and two Gilbert cells with their ports swapped
       into one load.
   * - In the whole circuit the detector crossed 10 degrees early at -90 and 30 degrees early at
       -270, so calibration ended on the window bound.
     - AM-to-PM conversion: the two partly limiting five-stage limiters delayed differently when the
       network output was smaller than its input. The filtered output was exactly antisymmetric, so
       it was not a DC offset.
     - Linear three-stage limiters without cross-coupled pairs, higher mixer loads. Crossing offset
       0.62 degree at tt, 2.9 at ss_cold, for ref at 25 mV and sig from 5 to 25 mV per side.
   * - The comparator favoured its previous decision.
     - The set-reset latch loaded the StrongARM outputs unevenly.
     - Inverters between them and a NOR latch.
   * - The first -90 trial code was 47 instead of 175.
     - (96 + 255) >> 1 overflowed 8 bits in the logic.
     - Wider constant expression.

Whole-circuit bench
-------------------

The ``shifter`` bench releases reset 50 ns into a transient with a 40 MHz clock (100 ps edges) and a
2.4 GHz tone of -25 dBm available from 50 ohm. The logic runs in ngspice through d_cosim and reaches
cal_done 428 ns after reset release at tt. The bench then steps the state pins through all sixteen
states, two clocks each, and takes each state's phase by Fourier analysis of the last 12 ns of its
window. It reads code_90 as the state-0 code and code_270 from the code bus in the clock before
cal_done, where the logic shows it. The small-signal deck then runs the analog core without the
logic at the sixteen state codes and both calibration codes (S-parameters over 2.3 to 2.5 GHz and
the network's own phase at 2.4 GHz).

Both decks place the analog core first under the same hierarchy, so a mismatch seed reaches the same
devices in both. The bench prints the DC level of a unit's common-mode reference from each deck and
fails when they differ by more than 1 mV. In the tt run they agreed within 0.04 mV.

One typical run takes 11 minutes 40 seconds on one core (measured with ``make shifter``). The first
run took 17 minutes for the transient alone at a relative tolerance of 1e-4. The bench is given 25
minutes, and the whole sign-off run of ``.ci/run`` took 22 minutes on 8 cores.

Unit stability at low tuning current
------------------------------------

mu of the unit as a two-port dips below 1 between 0.1 and 0.3 GHz at low tuning current (0.999 at
tt with 2.4 uA, 0.998 at ss_cold), while it is 1.12 at 153 uA. Three attempts, each run with the
stability deck at tt:

1. The common-mode loops' dominant-pole capacitors doubled (216 fF): mu fell to 0.995.
2. The same capacitors reduced to 13.5 fF and 24 fF: mu fell to 0.994.
3. The cross-coupled pair's tail halved: mu at 10 uA fell from 0.994 to 0.991.

Since neither the loops' speed nor the negative conductance is the cause, the dip most likely comes
from the gyrator's non-reciprocal ports seen single-ended at low gm. The row stays open.

Calibration under mismatch
--------------------------

In the fixed-seed mismatch run (8 samples at tt, ``.ci/run``) cal_time holds at 428 ns, but in four
samples the -90 search ends on its upper bound (code 255) with cal_error asserted, and cal_m90 reaches
8.5 degrees. At tt code_90 is 216, where the network phase moves by only 0.3 degree per code, so the
detector's untrimmed offsets (slope 1.7 mV per degree) move the crossing by tens of codes. Moving
code_90 down to the steep middle of the range needs more DAC current per code, which the power row
cannot take at present (22.7 mW at code 255 against 24 mW). Both are for the corner closure.

Unit current at real drive
--------------------------

``make unit-bench`` runs the analog core at ff_cold with the -25 dBm tone and the DAC at code 24 (the
-270 degree code of the corner table there) and compares the peak RF drain current of the forward and
return devices of a bridging and a shunt unit with their bias. The worst ratio is 0.67, in the shunt
unit's return device, against the one third that keeps the inductance independent of the drive.
The bridging unit's forward device is at 0.24. Lowering the drive into the network, or raising the
unit currents at the -270 degree end, is left for the corner closure.

Open items from the block decks
-------------------------------

These were seen in the development decks of ``benches/blocks`` and are not yet rows of their own.

.. list-table::
   :header-rows: 1

   * - Block
     - Seen
     - Deck
   * - buffer
     - Voltage gain 0.79 at ss_cold and 0.97 at ss_hot (1.53 at tt), S22 -9.3 and -8.7 dB there,
       input capacitance 101.5 fF per side at ff_cold.
     - ``benches/blocks/buffer.sp``
   * - balun
     - The common-gate device is 28 mV above saturation at ss_hot.
     - ``benches/blocks/balun.sp``
   * - detector
     - Crossing offset 2.9 degrees at ss_cold with the network output at 5 mV per side, 4.0 with the
       amplitudes swapped; slope 1.73 mV per degree at tt against the planned 3.
     - ``benches/blocks/detector.sp``
   * - rc_filter
     - Settling after the last mixer load change not run again (about 4 ns time constant by hand).
     - ``benches/blocks/mixer_filter_step.sp``
   * - comparator
     - Offset estimated by Pelgrom's law (about 2 mV one sigma), not simulated with mismatch draws.
     - ``benches/blocks/comparator.sp``
