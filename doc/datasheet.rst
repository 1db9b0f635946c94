Phase shifter datasheet
=======================

The phase shifter is a 4-bit active phase shifter for 2.3 to 2.5 GHz on IHP SG13G2, one per element
of a phased-array beamformer. It takes a signal from a 50 ohm source and gives it back into a 50 ohm
load, shifted by one of sixteen steps of 22.5 degrees. There are no coils. A switched active balun
gives the 180 degree step, and a differential all-pass network whose inductors are active gyrators
gives the rest. An 8-bit current DAC tunes the gyrators. At start-up the calibration logic finds the
DAC codes at which the network gives -90 and -270 degrees at 2.4 GHz, and it derives the code of
every state from those two codes and seven weights that you tie to the weight pins.

.. code-block:: text

    rf_in ──> balun (CG/CS, 0/180) ──> in_p/in_n ──> all-pass network ──> out_p/out_n ──> buffer ──> rf_out
                    ^ invert               |          4 inductor units          |
                    |                      |          ^ tuning current          |
      bias ────> dac (8 bit) ─> tuning mirror                                    |
        |                    ^ code[7:0]    └── detector: limiter x2, mixer, RC, StrongARM ──> comp
    clk, rst_n, state[3:0], weight_1..7[7:0] ──> calibration logic ──> code, invert, strobe, cal_done, cal_error

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
   * - Supply (vdd)
     - 1.08 to 1.32 V, 1.2 V typical
   * - Temperature
     - -40 to 105 C
   * - Frequency
     - 2.3 to 2.5 GHz
   * - Input drive
     - -25 dBm available from 50 ohm (the drive of every transient bench and of the calibration tone)
   * - Logic clock
     - 40 MHz on clk

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - rf_in
     - input
     - RF input, 50 ohm, AC-coupled inside
   * - rf_out
     - output
     - RF output into 50 ohm, AC-coupled inside
   * - clk
     - input
     - 40 MHz clock of the calibration logic and the comparator strobe
   * - rst_n
     - input
     - Active-low reset; calibration starts when it is released
   * - state3 to state0
     - input
     - Phase state, 0 to 15; the state is -22.5 degrees times its number
   * - w1_7 to w7_0
     - input
     - Weights w_1 to w_7, eight bits each, most significant bit first; tie them as in the table below
   * - code7 to code0
     - output
     - DAC code in use, for observation
   * - invert
     - output
     - Balun state in use (1 for states 8 to 15)
   * - strobe
     - output
     - Comparator strobe (the clock gated while a search runs), for observation
   * - cal_done
     - output
     - Asserted when both searches have ended; the state pins act from then on
   * - cal_error
     - output
     - Asserted with cal_done when a search ended on a bound of its window
   * - vdd, vss
     - supply
     - Supply and ground

Weight pins
-----------

State k (k = 1 to 7, and k + 8 with the balun inverted) takes the code

    code_k = code_90 + floor(w_k (code_270 - code_90) / 256)

where code_90 and code_270 are the codes that the searches found. The floor takes both found codes
half a code back, because each search stops on the first code past its crossing. The weights come
from the whole circuit's S21 phase at 2.4 GHz against the code, relative to the -90 degree code,
with the extracted inductor core (the corner table of the design notes, mean of tt and ff_cold).
Tie the pins to these values:

.. list-table::
   :header-rows: 1

   * - Weight
     - w_1
     - w_2
     - w_3
     - w_4
     - w_5
     - w_6
     - w_7
   * - Value
     - 80
     - 128
     - 160
     - 183
     - 201
     - 217
     - 233

Calibration
-----------

Calibration runs once after each release of rst_n, with the 2.4 GHz tone applied at rf_in. The logic
synchronises the release and first runs one muted trial, in which the detector's limiters are
shorted at their outputs and the comparator stores the detector's offset. It then runs two binary
searches in the 0 degree balun state:

1. The -90 degree search covers codes 86 to 255 in eight decisions. Code 86 lies above the highest
   -180 degree code and below the lowest -90 degree code of the corners that reach -90 degrees.
2. The -270 degree search covers 26/256 to 90/256 of the found -90 degree code, at most 64 codes, in
   six decisions.

Each decision is one clock. The comparator decides on the rising edge of clk, and the detector's
filter is shorted for a moment after each code change, so every decision starts from zero. The code
that each search found is the first code past its crossing. If either search ends on a bound of its
window (no tone, or the network never reaches the crossing), cal_error is asserted with cal_done and
the codes are those of the bound. cal_done rises with the last decision of the -270 degree search,
on the 19th edge of the logic's clock after the release, and the code pins then hold the code of
the selected state. Calibration therefore ends at most 19 clock periods after the release, whatever
its phase against clk, plus the logic's output delay: 475 ns at 40 MHz. The shifter bench releases
rst_n 0.1 ns after an edge of the logic's clock, the slowest phase, and cal_done rises 475.19 to
475.23 ns later at the four corners and in the 8 mismatch samples (the sign-off run named in the
README). From then on the state pins select the code at each clock edge.

Because the detector runs only during calibration, recalibrate (pulse rst_n with the tone applied)
after a large change of temperature or supply. The model records below show how far the error moves
when the codes are held, and what a new calibration gives.

State switching
---------------

A change of the state pins is taken at the next clk edge (3 ns later through the logic's clock delay)
and the DAC, the units and the balun then settle. The shifter bench measures the switching time from
the state pins' step until the output phase stays within 1 degree of its final value.

Power
-----

The supply current is largest at code 255 with the detector running. ``benches/blocks/power_split.sp``
gives each block its own supply branch there at tt:

.. list-table::
   :header-rows: 1

   * - Block
     - Power at tt, code 255 (mW)
   * - Inductor core, with the DAC current through its mirror
     - 13.44
   * - Output buffer
     - 5.02
   * - Balun
     - 2.30
   * - Detector (limiters, mixers, filter, comparator)
     - 2.24
   * - Bias
     - 0.39
   * - Total
     - 23.4

The core's share falls with the code, because every unit draws 19.75 times the DAC current.

In the shifter bench of the sign-off run named in the README, the output phase came within 1 degree
of its final value at most 32.1, 32.8, 32.7 and 31.6 ns after the state pins changed at tt, ss_cold,
ss_hot and ff_cold (29.5 ns median at tt), with the state pins changed a quarter clock period after
a rising clk edge; a change just after the logic's clock edge waits a whole clock period for the
next one. About 22.2 ns of that is the logic's latency to the next clock edge and through its clock
delay, and the rest is the core's settling after the code pins move. Over the last 12 ns of a 25 ns
state transient the phase then moved by at most 0.23, 0.45, 0.15 and 0.35 degree at the four
corners.

Results
-------

The table comes from the sign-off run of ``.ci/run`` named in the README, made by
``scripts/results_table.py --rst`` from its ``spec/values.csv``. The inductor core is drawn and
taken extracted with its wiring capacitance in every bench that holds it; the other blocks are
schematics with estimated wire loads. The mismatch column is the worst of 8 fixed-seed samples at
tt. Every missed row is listed with its cause in the design notes. gain_rms is the RMS of the
sixteen states' S21 in dB about their mean; phase errors are taken against state 0.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - 8 mismatch samples (worst)
     - Netlist
   * - function_tt
     - at most 6 deg
     - 1.37
     -
     -
     -
     -
     - extracted core, other blocks schematic
   * - function
     - at most 6 deg
     - 1.37
     - 15.3
     - 13.9
     - 3.07
     -
     - extracted core, other blocks schematic
   * - phase_rms
     - at most 6 deg
     - 6.42
     - 16.3
     - 15.8
     - 6.05
     -
     - extracted core, other blocks schematic
   * - gain_rms
     - at most 1.5 dB
     - 0.502
     - 0.36
     - 0.791
     - 1.23
     -
     - extracted core, other blocks schematic
   * - s21_min
     - at least -3 dB
     - -1.77
     - -8.53
     - -7.41
     - -0.72
     -
     - extracted core, other blocks schematic
   * - s11_max
     - at most -8 dB
     - -12
     - -11.3
     - -11.6
     - -12
     -
     - extracted core, other blocks schematic
   * - mu_min
     - at least 1
     - 1.15
     - 1.19
     - 1.19
     - 1.11
     -
     - extracted core, other blocks schematic
   * - cal_time
     - at most 500 ns
     - 475
     - 475
     - 475
     - 475
     -
     - extracted core, other blocks schematic
   * - cal_m90
     - at most 6 deg
     - 0.172
     - 41.2
     - 29.5
     - 0.412
     -
     - extracted core, other blocks schematic
   * - cal_m270
     - at most 6 deg
     - 0.753
     - 0.104
     - 2.32
     - 1.03
     -
     - extracted core, other blocks schematic
   * - cal_time_mismatch
     - at most 500 ns
     -
     -
     -
     -
     - 475
     - extracted core, other blocks schematic
   * - cal_m90_mismatch
     - at most 6 deg
     -
     -
     -
     -
     - 20.2
     - extracted core, other blocks schematic
   * - cal_m270_mismatch
     - at most 6 deg
     -
     -
     -
     -
     - 12.4
     - extracted core, other blocks schematic
   * - power
     - at most 24 mW
     - 23.4
     -
     -
     -
     -
     - extracted core, other blocks schematic
   * - p1db (stretch, reference state)
     - at least -16 dBm
     - -13.1
     -
     -
     -
     -
     - extracted core, other blocks schematic
   * - noise_figure (stretch)
     - at most 16 dB
     - 25.7
     -
     -
     -
     -
     - extracted core, other blocks schematic
   * - model_agreement
     - at most 1.5 deg
     - 0.174
     - 0.0996
     - 1.1
     - 0.142
     -
     - model against the extracted core
   * - inductor_stability
     - at least 1
     - 1.01
     - 1.01
     - 1.01
     - 1.02
     -
     - schematic
   * - buffer_stability
     - at least 1
     - 1.15
     - 1.19
     - 1.19
     - 1.11
     -
     - schematic
   * - bias_startup
     - at most 1000 ns
     - 54.5
     - 250
     - 60.5
     - 44.5
     -
     - schematic
   * - logic_bench
     - at most 0
     - 0
     -
     -
     -
     -
     - RTL
   * - logic_reset
     - at most 0
     - 0
     -
     -
     -
     -
     - RTL
   * - flow_violations
     - at most 0
     - 0
     -
     -
     -
     -
     - routed logic
   * - flow_setup_slack
     - at least 0 ns
     - 0.199
     -
     -
     -
     -
     - routed logic
   * - flow_hold_slack
     - at least 0 ns
     - 0.122
     -
     -
     -
     -
     - routed logic

The slow corners do not calibrate. At ss_cold and ss_hot the network never reaches -90 degrees
within the DAC's range, so the -90 degree search ends on code 255 with cal_error asserted, and
function, phase_rms, s21_min and cal_m90 miss there. At tt and ff_cold both calibration points lie
within the DAC's code step of their targets (0.17 and 0.75 degree at tt, 0.41 and 1.03 at ff_cold),
and phase_rms misses (6.42 and 6.05 degrees) because the network alone with ideal codes is near 6
degrees. Under mismatch the detector's untrimmed offset moves both calibration codes.

Model
-----

``fenbeam/model.py`` is fitted in every shifter run from block simulations at the same corner and
predicts the calibrated RMS phase error within 0.18 degree of the transistors at tt, ss_cold and
ff_cold and within 1.10 degrees at ss_hot (rows model_agreement above). Under mismatch it does not
follow the comparator's own offset, so the shifter bench fits it at the corners only. ``make model-records`` gives the records below. Each corner is calibrated at its
own temperature and supply with the detector law of its shifter run, and the codes are then held.

.. figure:: rms_error_model.png

   RMS phase and gain error against frequency after calibration at each corner (model, from
   ``make model-records`` and ``make plots``). The band is shaded.

.. list-table:: phase_rms in degrees over 2.3 to 2.5 GHz with the codes held (model)
   :header-rows: 1

   * - Calibrated at
     - -40 C, 1.08 / 1.2 / 1.32 V
     - 27 C, 1.08 / 1.2 / 1.32 V
     - 105 C, 1.08 / 1.2 / 1.32 V
   * - tt
     - 21.5 / 10.5 / 17.1
     - 16.2 / 6.2 / 23.9
     - 9.6 / 14.3 / 29.3
   * - ss_cold
     - 16.2 / 31.4 / 47.5
     - 22.5 / 38.0 / 52.1
     - 31.0 / 44.2 / 55.9
   * - ss_hot
     - 12.7 / 12.1 / 31.2
     - 9.9 / 20.0 / 37.1
     - 14.7 / 27.9 / 42.0
   * - ff_cold
     - 24.8 / 18.4 / 5.9
     - 21.2 / 12.6 / 11.0
     - 15.8 / 6.6 / 17.2

The codes do not hold over supply. A change of 0.12 V moves the error by 10 to 18 degrees, and a
change of temperature alone by up to 11 degrees, so calibrate again after the supply or the
temperature has moved. Calibrated again at each condition with an ideal detector (the detector law
of a shifter run holds only at its own condition), the error stays close to its value at the
corner's own condition:

.. list-table:: phase_rms in degrees over 2.3 to 2.5 GHz, calibrated at each condition with an ideal detector (model)
   :header-rows: 1

   * - Process
     - -40 C, 1.08 / 1.2 / 1.32 V
     - 27 C, 1.08 / 1.2 / 1.32 V
     - 105 C, 1.08 / 1.2 / 1.32 V
   * - tt
     - 7.3 / 6.8 / 5.2
     - 7.2 / 6.2 / 6.7
     - 8.2 / 6.1 / 6.1
   * - ff, best-case passives
     - 7.0 / 6.7 / 5.9
     - 7.0 / 7.2 / 5.7
     - 6.0 / 7.6 / 5.2

At ss with worst-case passives the -90 degree search ends on code 255 at 1.08 and 1.2 V, so those
rows are not given.

The network compresses with the signal. The p1db row holds in the reference state only; states 4
and 7 fail it, compressing by 1 dB below -16 dBm. With the codes of a calibration at -25 dBm held,
the model with its large-signal unit law (``make model-drive``, at tt) gives:

.. list-table:: Phase against drive at tt, calibrated at -25 dBm (model)
   :header-rows: 1

   * - Drive (dBm)
     - phase_rms, worst of 2.3, 2.4 and 2.5 GHz (degree)
     - Largest move of a state's phase from -25 dBm (degree)
   * - -35
     - 6.14
     - 1.54
   * - -30
     - 5.92
     - 1.16
   * - -25
     - 5.26
     - 0
   * - -20
     - 5.97
     - 3.40
   * - -16
     - 9.08
     - 9.46

Whole-core transients at -35, -25 and -16 dBm agreed with an earlier fit of the model within 0.13
degree at -35 dBm and moved up to 0.9 degree less at -16 dBm. A state's phase stays within 0.6 degree of its calibrated
value only from -26 to -24 dBm, so the signal should be held near the calibration tone's level.

Curves
------

.. figure:: states_tt.png

   Phase relative to state 0 and S21 of the sixteen states at tt against frequency, from the
   S-parameter files of the shifter bench in the same sign-off run (extracted core), drawn by
   ``scripts/plots.py``.

.. figure:: inductor_core_layout.png

   The drawn inductor core (``scripts/layout_png.py`` from the GDS of ``scripts/layout_core.py``).
