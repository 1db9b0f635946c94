Design notes
============

These notes keep the reasons behind the sizes that the cell files do not carry, the tables that set
the DAC and the calibration windows, and each design failure met on the way with its cause and fix.
Every figure names the run that made it.

Network impedance
-----------------

The all-pass network runs at R0 = 120 ohm per side with C1 = 0.375 pF. The first circuit used
150 ohm and 0.3 pF, where the network's image impedance (about 200 ohm) and node capacitance near
1.1 C1 spread the states over the band. A larger R0 C1 lowers the band phase error of the network
and raises its gain error toward the band edges. R0 = 120 ohm was chosen from the range of 100 to
150 ohm together with the buffer, which keeps S21 at least -3 dB at every corner where the network
calibrates (-1.5 dB at tt, shifter bench with the extracted core). At 100 ohm the balun's fixed gm
gave about 1.5 dB less.

The balun loads are realised as 300 ohm differential plus 600 ohm drain loads, and the buffer
terminates the network with 240 ohm differential. The -90 degree point needs 8 to 9 nH per side at
every node loading, so the node capacitance sets the unit current more than the device sizes do.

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
gates, one for the ports and one for the internal nodes, to a reference of 0.76 vdd. Each loop
capacitor has a 10 kohm resistor in series, and each amplifier tail is one mirror unit.

The tail of each unit is a mirror of its diode ``XMD`` (one unit of 16 um at L = 0.26 um). The
shares are:

.. list-table::
   :header-rows: 1

   * - Device
     - Units
     - Reason
   * - Forward pair tail ``XMT1``
     - 6
     - gm1 of L = C/(gm1 gm2)
   * - Return pair tail ``XMT2``
     - 10
     - The return pair carries the port's RF current, so it takes the larger share.
   * - Negative-conductance tail ``XMT3``
     - 1.75
     - Just short of the internal nodes' loss at ff_cold
   * - Loop amplifier tails ``XMQX5``, ``XMQA5``
     - 1 each
     - Loop bandwidth at code 255 at ss_hot

A unit therefore draws 19.75 times the DAC current. The inductance of one unit at 60 uA of tuning
current is about 16 nH with a Q near 7 at tt and near 5 at ss_hot (schematic unit, small-signal deck
in development). The tail mirror's ratio falls by 16 to 20 percent at ss_cold, where the tails have
little Vds left; this is included in every corner figure below.

The unit's stacks do not keep the plan's 50 mV above saturation at the currents that the slow
corners ask for. An operating-point deck of the lone unit (``vds - vdss`` of every device, development
run) gives the least margin as:

.. list-table:: Least saturation margin of the unit (mV) and the device that sets it
   :header-rows: 1

   * - Tuning current
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - 30 uA
     - 68 (loop input, 28 uA)
     - 30 (negative-conductance tail)
     - -7 (port loop input)
     - 133 (loop input, 28 uA)
   * - 60 uA
     - 32 (port loop input)
     - -33 (negative-conductance tail)
     - -54 (negative-conductance tail)
     - 97 (port loop input)
   * - 117 uA, the -90 degree code at tt
     - -28 (negative-conductance tail)
     - \-
     - \-
     - 52 (port loop input)

The negative-conductance pair (1 um devices) carries 1.75 units at a high current density, so its
common source sits low and squeezes its tail. The loop amplifiers' inputs sit between the 0.76 vdd
reference and PMOS diode mirrors that the faster loop (one unit of tail, 2 um mirror devices) pushes
down. Widening the negative-conductance pair to 4 um and the loop inputs to 6 um (one attempt, same
deck) moved the negative-conductance tail into saturation but took the loop inputs further into
triode (-67 mV at tt and 117 uA). Keeping every stack in saturation at ss needs a loop amplifier that
does not stack on the reference (PMOS inputs or a folded stage) or a lower common-mode reference,
which also moves the gyrator's own headroom. The case stays open as ``unit_headroom``.

The common-mode loops set the unit's stability (see Unit stability). In common mode the gyrator's
loop is positive, because the crossing of the return pair does not act on a common-mode signal:
a rising port lowers x and y through the forward pair's tail capacitance, which lowers the return
current and lets the port rise further. Only the port loop opposes this, so a loop with too little
phase at its crossover shows a negative port conductance.

Inductor unit at 1.08 V
-----------------------

``make unit-corners`` (``benches/blocks/unit_corners.py``) sweeps the schematic all-pass network in
AC at 2.4 GHz over the tuning current, with a 120 ohm differential source and a 240 ohm load, finds
the -90 and -270 degree currents at each corner, and measures a lone unit there: the common-mode
loop gain, the least mu from 0.1 to 10 GHz, the least vds - vdsat and its device, L and R at 2.4 GHz,
the port capacitance and the self-resonance. For the present unit it gave:

.. list-table:: Present unit at the network's calibration currents (``make unit-corners``, schematic)
   :header-rows: 1

   * - Corner
     - Tuning current at -90 / -270 (uA)
     - Least margin at -90 (mV, device)
     - Loop gain at -90
     - Least mu
     - L (nH) and R (ohm) at -90
     - Port (fF) at -90 / -270
     - Resonance at -270 (GHz)
   * - tt
     - 93.4 / 19.6
     - -41 (XMQX2)
     - 0.0007
     - 1.024
     - 9.1, 33
     - 33 / 36
     - 4.74
   * - ss_cold
     - 115.5 / 26.9
     - -86 (XMT3)
     - 0.005
     - 1.018
     - 8.3, 39
     - 36 / 34
     - 5.09
   * - ss_hot
     - 134.6 / 26.3
     - -138 (XMQX2)
     - 0.025
     - 1.025
     - 8.5, 80
     - 43 / 35
     - 4.93
   * - ff_cold
     - 71.9 / 14.6
     - 50 (XMQX2)
     - 0.0001
     - 1.022
     - 9.9, 13
     - 31 / 37
     - 4.42

With an ideal tuning current the network reaches -90 degrees at every corner, but the -90 degree
current is 1.24 and 1.44 times tt's at ss_cold and ss_hot, the stacks are in triode there, and R at
ss_hot is 2.4 times tt's. Loop gain and mu pass.

A unit of the plan's tail-less topology was tried on scratch copies and not kept. With a resistive
common-mode hold, the loop gain equals the product of the two nodes' Q, so a loop gain below 0.5
leaves a unit of Q near 0.35 whose loss no fixed resistor or Rf lag can cancel over the 6.9 range of
L. A hold of device pairs at the gyrator's density met the headroom, the loop gain and mu, but took
7.5 to 11.6 mA per unit at the -90 degree code over the corners, with ports of 150 to 210 fF and a
self-resonance of 2.2 to 2.6 GHz at the -270 degree code, and the network lost 10 to 20 dB. Lone
tail-less bridging units also stalled the network's phase near -86 degrees, because the network
drives their common mode. A tailed unit leaves only 36 mV (ss_cold) and 90 mV (ss_hot) of window
for the node level with 100 mV on every device. The design review (Review of the unit at 1.08 V,
U1 to U6) works these cases and finds that the plan's 8 GHz resonance and 25 fF port cannot both
hold. The unit stays as it is until the plan's headroom rule and resonance figure are revised.

Bias reference at 1.08 V (taken back)
-------------------------------------

The bias cell keeps its constant-gm core. A first attempt at review case G3 was built on a
development copy of the cell, with a deck of its own (``bias.sp``, currents, the consumers' gm R
and margins, a supply step) and a slow supply ramp, and then taken back after its review (design
review, Review of the bias at 1.08 V). The figures below come from those development decks, which
were not kept.

In the attempt, each of the five main outputs of the bias cell (balun, buffer, detector LO and RF paths, spare) is
the sum of one unit of a constant-gm core and four units of a gate-source voltage over a resistor:

    I_out = I_P + 2 V_GS6(I_P) / R2,   with   I_P = 1 / (2 mu_n Cox (W/L)_1 R1^2)

The core (XM1 to XM4, a device ratio K of 4, R1) holds gm1 R1 = 2 (1 - 1/sqrt(K)) = 1. Its current
I_P therefore follows 1/mu and falls with R1 squared, so it rises with temperature. XM6 carries a
copy of I_P at low density, and a loop (XM5 to XM9) holds R2 at its gate-source voltage. That
current falls with temperature and rises with the slow corner's threshold. At tt an output is
10.7 uA of I_P and 39 uA of the R2 current.

A constant-gm core alone cannot hold the consumers. The first core kept its own gm1 R1 within 10
percent at every corner (development deck), so its 40 percent drop at ss_cold was the
relation itself: mobility at -40 C and worst-case rppd both lower the current. The balun, the
buffer and the limiters use 0.13 um devices, whose gm per current moves little with temperature.
Fed from an ideal source, the balun needs 40 uA at ss_cold and 57 uA at ss_hot for its tt gain,
and the buffer 50 uA at ss_cold, while at ss_hot it tops out at 1.07 near 70 uA (development sweep
of both decks against the current).

.. list-table:: Balun output current (uA) and its ratio to tt (development deck, consumers as loads)
   :header-rows: 1

   * - Core
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
     - ss_cold_bcs
   * - Constant gm alone
     - 48.8
     - 29.4 (0.60)
     - 51.8 (1.06)
     - 47.8 (0.98)
     - 73.4 (1.50)
     - 39.0 (0.80)
   * - Constant gm and V_GS over R2
     - 49.1
     - 45.7 (0.93)
     - 47.2 (0.96)
     - 51.9 (1.06)
     - 53.6 (1.09)
     - 58.1 (1.19)

The other outputs follow within 2 percent of these ratios, except the buffer's, which is 0.91 at
ss_cold because its input sits at 0.86 V there. No current referenced to rppd can stay within 10
percent of tt at both ss_cold and ss_cold_bcs. The two corners differ only in rppd (286 and 234 ohm
per square, a ratio of 1.22), which is exactly the width of a window from 0.9 to 1.1.

.. list-table:: Balun and buffer with each core (``balun.sp`` and ``buffer.sp``)
   :header-rows: 1

   * - Figure, constant gm alone / with R2
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - Balun differential gain
     - 1.19 / 1.19
     - 0.98 / 1.27
     - 1.15 / 1.10
     - 1.20 / 1.25
   * - Balun S11 (dB)
     - -12.2 / -12.3
     - -11.5 / -12.0
     - -11.9 / -11.8
     - -12.2 / -12.2
   * - Buffer voltage gain
     - 1.23 / 1.22
     - 0.58 / 1.05
     - 0.84 / 0.77
     - 1.53 / 1.68

The R2 loop has 34 to 43 dB of gain and at least 54 degrees of phase margin at every corner and
crossing (loop broken at the gate of XM7 in a development copy of the cell). Its second pole is
the gate node of every output, so Rz in series with Cc puts a zero near it. After a 10 percent supply
step the outputs settle within 20 ns, with one overshoot and no ringing. The outputs move by 2.5 to 2.9 percent for 10 percent
more supply at tt and the slow corners, and by 6.8 percent at ff_cold (1.32 to 1.45 V).

The start-up device XMs conducts while pb - nb exceeds its threshold. Its gate-source voltage is
0.51 V near zero current at ss_cold and 1.08 V, and 0.39 V once the core runs at ff_cold and 1.32
V, a smaller step than the threshold moves between those corners. It is therefore kept at minimum
size, because a longer device has a lower threshold in this kit. Once the core runs it still
carries 29 nA at ff_cold (0.3 percent of I_P) and below 0.03 nA elsewhere. A start-up that carries
nothing at every corner needs a sense that does not depend on the supply, such as a latch set at
power-up and cleared by the core's current. On the start-up bench's 1 us ramp the cell settles
401.5 ns after the ramp at ss_cold (250.5 ns with the first core) and within 61 ns at tt, ss_hot
and ff_cold. A development deck ramped the supply over 100 us, and the outputs reached
90 percent of their final current at 0.80 to 0.89 V at every corner and crossing.

What the cell leaves to its consumers:

* The buffer's gm at ss_hot and ff_hot is 11 percent below tt, and its gain at ss_hot falls to
  0.77. More current there would not help much, because the buffer's own XM3 and XM4 have 89 mV
  of saturation margin at ss_hot, and its ibias input at 0.81 to 0.86 V leaves the bias output
  devices 107 mV at ss_hot.
* The balun's gm is 11 percent above tt at ss_cold. Its XMcs then has 98 mV of saturation margin
  there (193 mV with the first core), and 92 mV at ss_hot (66 mV before). At ff_hot its
  common-gate device is now 48 mV in saturation, where it was 38 mV in triode.
* The detector's slope at 6 mV of signal rises from 0.49 to 1.98 mV per degree at ss_cold and
  falls from 0.93 to 0.75 at ss_hot, with no wrong decision at either corner (``detector.sp``).
  Its latch-gate slope moves from 2.2 to 11.2 mV per degree at ss_cold and from 3.7 to 2.9 at
  ss_hot, so the LO and RF outputs would rather follow a constant gm at the hot corners.

The attempt held the output current near its tt value, but the consumers' gains are gm times an
rppd load, so they want a current that follows 1/R and rises with temperature. The balun needs 1.43
times more current at ss_hot than at ss_cold, while the attempt gave nearly the same, and so it lost
about 1.1 dB of S21 at ss_hot (est.) and flattened the detector's slope there. Its R2 loop had no deck
in the project that shows its stability, and its minimum-size start-up device spreads 28 mV one
sigma near threshold at ss_cold. The next attempt is a constant-gm core built in the consumers'
device (L = 0.13 um at the balun's current density), judged by gm R of each consumer within 10
percent of tt, with a kept loop-gain deck for any loop it adds and a start-up that senses the core's
current.

Steering DAC and replica reference (not landed)
-----------------------------------------------

A first cut of review cases G2 and G5 was built on a development copy of ``cells/dac.spice`` and
``cells/bias.spice``, with a bench that runs the bias cell and the DAC into the core's mirror and
units at every corner, nominal and over mismatch seeds 1 to 8, and a step response of the
reference's loop. It was not landed, and its files were not kept; the figures below come from one
run of that development bench on the schematic.

* The DAC steered: each of the eight binary-weighted sinks conducted at every code and a switch pair
  sent it to ``iout`` or to ``vdd``, with an offset of four units always at the output. The sinks
  were 2 um by 4 um fingers at L = 4 um in weak inversion, one instance per bit, every ratioed device
  at the same finger width (at L = 2 um a 1 um finger carried 44 percent less current per width
  than a 10 um one in this kit). Their current still rose 2 to 4 percent per 50 mV of drain voltage.
* The reference was a constant-gm core whose 1x side was four 3 um fingers of the gyrator device at
  25.8 uA/um, its density at the -90 degree code, with its drain at its gate voltage as in the unit,
  and an amplifier that held the 8x side's drain and both PMOS drains at one level. The DAC's unit
  current was 1/40 of the reference output.

.. list-table:: Steering DAC into the present mirror (development bench, schematic, one run)
   :header-rows: 1

   * - Corner
     - Reference (uA)
     - Full scale (uA, ratio to tt)
     - Mirror diode at code 255 (V)
     - Level the DAC needs (V)
     - Full-scale spread, 8 seeds (percent)
   * - tt
     - 26.2
     - 169.6 (1.000)
     - 0.337
     - 0.588
     - 3.13
   * - ss_cold
     - 21.1
     - 128.8 (0.759)
     - 0.259
     - 0.559
     - 3.33
   * - ss_hot
     - 25.5
     - 154.9 (0.913)
     - 0.172
     - 0.563
     - 2.53
   * - ff_cold
     - 27.7
     - 182.6 (1.076)
     - 0.518
     - 0.600
     - 3.44

What it showed:

* The spread fell from 12.6 percent one sigma (G2) to 3.1 percent at tt, still above the 3 percent
  budget; six fingers in place of four gave 2.78 percent for 0.30 mA more (seeds 1 to 8, one run).
* The tuning mirror's diode in the core sits 0.25 to 0.39 V below the level that leaves 100 mV on
  every sink and switch at code 255, so compliance missed at tt (-120 mV), ss_cold (-157 mV) and
  ss_hot (-212 mV), and the full scale at the slow corners fell below the reference's own ratio.
  Closing it needs the mirror's diode drain held near 0.56 to 0.60 V by an amplifier, with gate and
  drain separated, which is a change of the drawn core.
* The reference drew 0.65 mA at tt, and the analog core 1.1 mW more than with the present reference
  and DAC at code 255, which would take the power row over 24 mW.
* The operating point at ss_cold converged by source stepping only (gmin stepping failed).
* The L = 1 um mirror's ratio under drain mismatch stayed within 0.991 to 1.009, well inside the 20
  to 50 percent that review case V5 estimated for L = 0.13 um.

It waits for the unit's revision (Inductor unit at 1.08 V), because the mirror's drain levels and
the -90 degree density it must replicate are the unit's.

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

The DAC sinks eight binary-weighted copies of a unit current plus an offset of four units that keeps
the common-mode loops of every unit alive at code 0. Its reference is a replica constant-gm core in
the bias cell whose 1x device is a 2 um slice of the gyrator device at the same current density, so
that the units' gm would follow 1/Rr and not the threshold or mobility. The unit current is the
replica current over 44 (``XMR``), set so that code_90 is near 180 at tt with the extracted core.
The core's PMOS mirror hands each of the four units the whole DAC current.

``scripts/corner_table.py`` sweeps the DAC code in the analog core (bias, balun, network, buffer and
detector, no logic) and reads at 2.4 GHz the S21 phase of the whole core relative to the -90 degree
code, the network's own in-to-out phase and the gain. The state weights come from the S21 phase:
w_k = 256 (c_k - c_90) / (c_270 - c_90), where c_k is the code at -90 - 22.5 k degrees. The network
phase gives the weights that the first circuit used; they differ from the S21 weights by up to 12
at ff_cold, because the balun output's phase moves with the code.

.. list-table:: Calibration codes at 2.4 GHz (``scripts/corner_table.py --extracted``; a dash: not reached within 0 to 255)
   :header-rows: 1

   * - Corner
     - code_90
     - code_180
     - code_270
     - Tuning current at -90 (uA)
     - S21 weights w_1 to w_7
     - Network-phase weights
   * - tt
     - 172.6
     - 74.6
     - 34.4
     - 116.9
     - 80.4 127.9 160.1 183.6 202.3 218.7 235.0
     - 79.1 129.5 160.8 181.6 197.9 213.2 230.9
   * - ss_cold
     - \-
     - 174.0
     - 87.8
     - \-
     - \-
     - \-
   * - ss_hot
     - \-
     - 147.1
     - 65.2
     - \-
     - \-
     - \-
   * - ff_cold
     - 95.4
     - 39.5
     - 17.5
     - 90.0
     - 79.6 128.6 160.6 182.9 200.0 215.2 231.0
     - 89.6 141.0 167.3 183.7 197.0 210.5 227.8

The weight pins carry 80, 128, 160, 183, 201, 217 and 233, the mean of the S21 weights at tt and
ff_cold with the extracted core. The schematic core gives weights 1 to 2 lower (same script without
``--extracted``), with code_90 at 138.4 and 77.9 at tt and ff_cold, because the drawn core's wiring
adds about 9 fF to each internal node and raises the current that every code needs.

The weights come from AC S-parameters, so the converged calibration transient left them as they
were: the whole circuit's codes moved to the corner table's (173 and 35 at tt against 172.6 and 34.4,
96 and 18 at ff_cold against 95.4 and 17.5), and the pins stay. Each corner's own S21 weights are
in the table above, the best set for that corner alone. Pins that minimise the worst corner over all
four corners cannot be chosen while ss_cold and ss_hot never reach -90 degrees; with tt and ff_cold
alone the pins cost 5.91 and 5.98 degrees in the network alone (see Network alone).

The -90 window's lower bound is code 86. It sits 11 codes above the highest code_180 (74.6 at tt)
and 9 below the lowest code_90 (95.4 at ff_cold), so both margins exceed 5 codes at the corners that
reach -90 degrees. The -270 window is 26/256 to 90/256 of code_90 (code_270/code_90 is 0.20 at tt and
0.18 at ff_cold), held to 64 codes, so at code_90 of 254 and 255 its upper bound is one code below
90/256 of code_90. The state law takes each found code half a code back, because the search stops on
the first code past each crossing. The logic testbench checks the window edges and the centring.

The slow corners are the main open fault. At ss_cold and ss_hot the network never reaches -90
degrees, so the search ends on its upper bound with cal_error asserted, and function, cal_m90 and
the rows after them miss there. Relative to tt the units need 1.24 and 1.39 times the tuning
current at ss_cold and ss_hot, while the replica reference gives 0.63 and 0.82 times its typical
current (0.60 and 1.06 for the main bias core). The code_90 spread over the corners is then about
3.3 against the 2.0 that a fixed window allows. Three attempts:

1. DAC fed from the main constant-gm core (first circuit): code_90 beyond 255 at both slow corners.
2. Replica core of the gyrator device (this design): tracks worse at ss_cold (0.63) than the main
   core, better at ss_hot (0.82).
3. Full scale raised from 55 to 44 units of the replica: code_90 moves to 173 at tt and 95 at
   ff_cold, but the slow corners still need more than 255 codes, and ff_cold falls below the 125 of
   the plan. code_270 at ff_cold is 17.5, below the 25 of the plan.

A fourth run checked whether range alone would close the slow corners. With the replica's share
doubled in a scratch copy of the DAC (``scripts/corner_table.py`` sweep, extracted core), the
network reaches -90 degrees at code 210 (148 uA) at ss_cold and 224 (186 uA) at ss_hot, but S21 in
that state is -8.7 and -7.0 dB, and at ss_hot the tuning current flattens near 190 uA, where the
phase moves 0.1 degree per code. A two-range DAC would therefore meet cal_m90 there and still miss
s21_min, while the units' headroom (``unit_headroom``) limits the current.

A replica cannot follow the units while their node capacitance (worst-case MIM and wiring at ss)
and inversion level differ from its own. Closing the slow corners needs either a reference that
measures an inductor unit (a replica unit in a loop) or a two-range DAC chosen by the first
search, and both change the architecture.

Network node budget
-------------------

The corner table also measures the capacitance at each network node per side and names each
neighbour's share: the balun output and the buffer input from their own AC decks, the detector tap
from the limiter's input, the unit ports from the core driven in common mode at the calibration
codes, and C1's plates from three measurements of the capacitor cell.

.. list-table:: Node capacitance per side at tt, fF (``scripts/corner_table.py --extracted``)
   :header-rows: 1

   * - Node
     - Neighbours
     - At the -90 code
     - At the -270 code
     - Plan
   * - in
     - balun 50.1, detector 11.1, one unit port, top plate 2.0
     - 100.6 (0.27 C1)
     - 107.2 (0.29 C1)
     - 0.2 C1
   * - out
     - buffer 21.6, detector 11.1, one unit port, top plate 2.0
     - 72.1 (0.19 C1)
     - 78.7 (0.21 C1)
     - 0.2 C1
   * - mid
     - two unit ports, bottom plates 20.0
     - 94.8 (0.25 C1)
     - 107.9 (0.29 C1)
     - 0.25 C1

A unit port is 37.4 fF at the -90 degree code and 44.0 fF at the -270 degree code. C1 is 375 fF at
tt and 338 fF at ff_cold, where the node ratios are 0.30, 0.21 and 0.27 at the -90 degree code. The
unit's self-resonance at the -270 degree code is 5.8 GHz at tt and 5.4 GHz at ff_cold (4.97 and 4.64
with the schematic core), against 8 GHz in the plan. Only out meets its total. The balun's output
(50 fF, with its 600 ohm drain loads and cascode drains) is the largest neighbour at in, and the unit
port, set by the return pair's drains and the port loop's sense resistors, is the largest elsewhere.

Network alone
-------------

With ideal calibration codes (the corner table's code_90 and code_270) and the pin weights, the
analog core's band RMS phase error is:

.. list-table:: Network alone (``scripts/corner_table.py --extracted``)
   :header-rows: 1

   * - Corner
     - Phase RMS (degree)
     - Worst frequency (GHz)
     - Gain RMS (dB)
     - Least S21 (dB)
   * - tt
     - 5.91
     - 2.3
     - 0.51
     - -1.77
   * - ss_cold
     - not reached
     -
     -
     -
   * - ss_hot
     - not reached
     -
     -
     -
   * - ff_cold
     - 5.98
     - 2.5
     - 1.31
     - -1.02

This is the floor under phase_rms: the shifter bench adds the calibration error and the code
rounding.

phase_rms budget
----------------

The plan's budget, rebuilt after the corner closure from measured levers (design review G6), allots
4.2 degrees to the ideal network over its corner spread with one set of pins, 0.9 to node
capacitance and self-resonance, 0.2 to the interpolation shape, 0.6 to the calibration points and
0.5 to the state codes, the drift and the drive: 6.1 degrees as a linear sum. Against that, at the
converged transient step:

.. list-table::
   :header-rows: 1

   * - Contributor
     - Reached at tt
     - Reached at ff_cold
     - Run
   * - Network alone with ideal codes (ideal network, node capacitance, self-resonance and shape)
     - 5.91
     - 5.98
     - corner table, extracted
   * - Calibration points (network phase at the found codes less -90 and -270 degrees)
     - 0.17 and 0.75
     - 0.41 and 1.03
     - shifter cal_m90 and cal_m270, clean-clone CI run of dfa1c14
   * - Crossing error beyond the code step
     - 0 and 0
     - 0 and 0
     - shifter log, same run
   * - Drift within a state's last 12 ns
     - 0.23
     - 0.35
     - shifter state transients, same run
   * - Whole circuit, phase_rms
     - 6.42
     - 6.05
     - same run

The network alone is already near 6 degrees, so it sets phase_rms. The calibration points are now
held by the code step: at tt the -90 degree point lands within 0.4 degree per code and the -270
degree point within 1.3 degrees per code (design review G8). Before the step was converged, a 3.4
degree shift of both points stood here as the detector's crossing error and added about 3 degrees to
the network's floor (design review G10). The three attempts on phase_rms:

1. R0 lowered from 150 to 120 ohm and C1 raised from 0.3 to 0.375 pF, with the buffer input cut from
   101.5 to 22 fF per side: the network alone fell from 6.5 degrees in the first circuit to 5.9
   degrees at tt with the extracted core.
2. Weights from the whole circuit's S21 rather than the network's phase, taken again from the
   extracted core: function fell to 1.35 degrees at tt.
3. Detector crossing: a preamplifier ahead of the comparator and output resets brought the block
   deck's crossing to 0.1 degree at tt. With the transient converged, the whole circuit's crossing
   lies within the code step at tt and at ff_cold.

The row stays open with 6.42 degrees at tt and 6.05 at ff_cold (16.3 and 15.8 at ss_cold and ss_hot,
where calibration ends on the window bound). What is left needs the network's node capacitance and
R0 C1 moved as the revised plan sets out (design review G7).

Power
-----

``benches/blocks/power_split.sp`` gives each block its own supply branch at code 255 with the
detector clocked, at tt (total 23.4 mW against 24 mW, plan 18.6 mW):

.. list-table::
   :header-rows: 1

   * - Block
     - Power (mW)
   * - Inductor core, including the DAC current through its mirror
     - 13.44
   * - Buffer
     - 5.02
   * - Balun
     - 2.30
   * - Detector
     - 2.24
   * - Bias
     - 0.39
   * - DAC (its own supply pin)
     - 0.00

The core takes 2.5 mW more than the plan, because a unit draws 2.3 mA at the -90 degree code at tt
(116.9 uA times 19.75) against the plan's 1.5 mA. The extracted wiring raised the current that each
code needs by about a quarter, and the full scale had to follow to keep code_90 near 180.

Phase model
-----------

``fenbeam/model.py`` predicts the calibrated phase and gain error of the shifter from the equations
of its parts, and the shifter bench fits it at every corner and sample from block simulations on the
same netlist (``fenbeam/blocks.py``, the extracted core included):

- The DAC's tuning current at every code, from the DAC driving the core's mirror.
- The Z-parameters of a bridging unit and of the shunt pair at 22 codes from 2.2 to 2.6 GHz. Each is
  reduced to a floating branch 1/(R + jwL) + jwC_across and a shunt G + jwC at each port. The
  inductance follows 1/L = gm_f gm_r / C_L, where gm of the forward and return devices (3 and 5 times
  the tuning current) comes from the EKV interpolation with n = 1.3 and a fitted specific current,
  and C_L, the internal loss (R = g_i L / C_L) and the shunt are tables against the current.
- The balun's Norton current and 2x2 output admittance in both states, the buffer's input
  admittance and gain into 50 ohm, the input admittance of each detector tap and the three
  admittances of the series capacitor cell, each fitted as G + jwC or as a gain with a group delay.
- The detector's law of each search, D = |v_in| |v_out| (a cos phi + b sin phi) + d, fitted to the
  filter output just ahead of each of the 14 strobes of the calibration transient over the model's
  own network phase and node amplitudes. The whole circuit's crossing differs from the detector's
  block deck (design review F3), so the law is taken where the comparator really decides.

The model solves the six network nodes by nodal analysis, runs both searches decision by decision
like the logic (windows, bounds and the 64-code hold), applies the state law with the pin weights
and takes the RMS phase error over the 21 frequencies of the S-parameter deck. At tt its network
phase agrees with the transistor core within 0.06 degree at nine codes (``make model-check``, schematic
core), and at the found codes of a tt shifter run its state phases agreed within 0.24 degree at 2.3
GHz. With an ideal detector (the crossing exactly at -90 and -270 degrees) the model gives 6.24
degrees at tt, with codes 173 and 35. The law fitted from the converged calibration transient puts
the crossings 0.00 and 0.10 degree from -90 and -270 degrees and gives the same codes as the logic.
The law fitted from the 20 ps gear transient before put them 3.3 and 2.8 degrees above, with codes
181 and 37 and 9.4 degrees; that was the transient's integration error, which the law had absorbed
(design review G10).

In the clean-clone CI run of dfa1c14 (the converged step) the model found the logic's codes at
every corner but one. At ss_hot it stopped the -270 degree search one code lower, where the crossing
lies 1.5 degrees beyond the code step in the transistors and the detector's law is taken 1.06 degrees
from -270 degrees, and its phase_rms is 1.10 degrees below the transistors'. That is within the
specification's 1.5 degrees but leaves little margin:

.. list-table:: Model against the transistors (shifter bench, extracted core)
   :header-rows: 1

   * - Corner
     - Codes found by the logic
     - Codes found by the model
     - phase_rms (degree)
     - Model (degree)
     - Agreement (degree)
   * - tt
     - 173 / 35
     - 173 / 35
     - 6.42
     - 6.24
     - 0.17
   * - ss_cold
     - 255 (cal_error) / 88
     - 255 (cal_error) / 88
     - 16.29
     - 16.19
     - 0.10
   * - ss_hot
     - 255 (cal_error) / 68
     - 255 (cal_error) / 67
     - 15.77
     - 14.67
     - 1.10
   * - ff_cold
     - 96 / 18
     - 96 / 18
     - 6.05
     - 5.91
     - 0.14

Under mismatch the agreement was poor. Over the eight samples of the corner closure's run (20 ps gear
transient, model fitted in every sample) it ranged from 0.19 to 8.4 degrees, and the model's codes
differed from the logic's in six samples (by up to 26 codes at -90 degrees in sample 5). The bench
now fits the model at the corners only. The law is read at the filter, ahead of the comparator, so the comparator's
own offset (1.7 degrees one sigma, see Detector) and its decisions near zero are not in it, and with
the detector's offset of 15 degrees a small error in the law moves the found code far along the flat
part of the phase curve. The specification holds the model to the transistors at the corners only.

Model records
-------------

``make model-records`` (``scripts/model_records.py``) simulates the blocks at each process for
every pair of -40, 27 and 105 C with 1.08, 1.2 and 1.32 V (27 sets with the extracted core),
calibrates each corner at its own condition with the detector law of its shifter run, and holds
the codes. The record below was made with the laws of the clean-clone CI run of dfa1c14 (converged
step); the script takes a law only from a run whose cells, netlists and layout script match the
present ones. At each corner's own condition it gives back the bench's model figure (6.24 degrees at
tt, 16.19 at ss_cold, 5.91 at ff_cold), which checks the records against the bench.

Against frequency (``doc/rms_error_model.png``) the phase error at tt is smallest near 2.43 GHz (1.4
degrees) and largest at 2.3 GHz (6.24), and at ff_cold smallest near 2.38 GHz (2.0) and largest at
2.5 GHz (5.91). From 2.2 to 2.6 GHz it stays below 12 degrees at tt. The gain error rises toward 2.6
GHz, to 1.3 dB at ff_cold.

With the codes held, the error does not survive a change of supply or temperature: from tt's own
6.2 degrees it goes to 16.2 and 23.9 degrees at 1.08 and 1.32 V, and to 10.5 and 14.3 degrees at
-40 and 105 C at 1.2 V. The datasheet gives the whole table and asks for a new calibration after
such a change. The units' inductance follows the supply through the DAC's output compliance and the
units' common-mode levels.

The records also calibrate again at each temperature and supply with an ideal detector, because the
detector law fitted at a corner's own condition does not carry to another one. At tt the error
then stays between 5.2 and 8.2 degrees (6.24 at 27 C and 1.2 V with the ideal detector), worst at
105 C and 1.08 V, and at ff_cold between 5.2 and 7.6 degrees. After a new calibration the error
therefore moves by up to 1.9 degrees over temperature and supply, against the plan's 0.6 degree.
That figure is the first attempt at ``model_supply_drift``; the slow corners cannot be judged while
their -90 degree search fails.

Phase against drive at tt comes from ``make model-drive`` (``scripts/model_drive.py``). The script
fits a large-signal law of the units from transient block simulations of a bridging unit and of the
shunt pair, driven in antiphase at 2.4 GHz through 50 ohm at codes 17 to 255 with 1 to 140 mV peak
across the unit. The fundamental of the port current gives each unit's admittance against
amplitude, and the model carries it as ratios of 1/L and of the loss to their small-signal values.
At 100 mV across a unit, 1/L falls by 9 to 25 percent and the loss rises 1.4 to 2.5 times. The drive
decks run with trapezoidal integration at 10 ps (see Transient step convergence); the record below
was made with them. The model is calibrated at -25 dBm with an ideal detector (code_90 173, code_270
35), the codes are held, and the network is solved again at each drive from -35 to -16 dBm, with the
units' amplitudes iterated 20 times (last change at most 2.0e-12).

.. list-table:: Model at tt, calibrated at -25 dBm, codes held (``make model-drive``)
   :header-rows: 1

   * - Drive (dBm)
     - phase_rms at 2.3, 2.4 and 2.5 GHz (degree)
     - gain_rms, worst (dB)
     - Largest move of a state's phase from -25 dBm (degree)
   * - -35
     - 6.14, 1.72, 3.52
     - 0.50
     - 1.54
   * - -30
     - 5.92, 1.58, 3.70
     - 0.50
     - 1.16
   * - -25
     - 5.26, 1.28, 4.26
     - 0.52
     - 0
   * - -20
     - 3.38, 2.04, 5.97
     - 0.60
     - 3.40
   * - -16
     - 1.19, 5.15, 9.08
     - 0.82
     - 9.46

The move stays within the plan's 0.6 degree for drift only from -26 to -24 dBm. The units' 1/L falls
with their swing, as the unit's peak RF current of 0.40 of its bias (``unit_current_ratio``) leads
one to expect. A new calibration at -16 dBm moves the codes by one or two and leaves phase_rms at
7.87 degrees, so most of the drift is the network's own compression and not a calibration error. The
calibration tone and the signal should therefore be at the same level, and the datasheet says so.

``python3 scripts/model_drive.py --transistors`` compares the law with whole-core transients at -35,
-25 and -16 dBm for states 0, 2, 4 and 7 (states 8 and 12 repeat the codes of 0 and 4). Relative to
state 0 the transistors move by 0.44 to 1.05 degrees at -35 dBm and by 2.4 to 6.5 degrees at
-16 dBm. The model agrees within 0.13 degree at -35 dBm and overstates the move at -16 dBm by 0.1 to
0.9 degree. The law puts the whole change of the differential admittance on the unit's branch, holds
the port shunt and the common mode linear, and leaves out the balun and the buffer, which lose a
further 0.24 dB of gain at -16 dBm in the transistors. These figures were made with the replica of
20 slices in the DAC reference, which was later taken back (see Calibration under mismatch). With
the present replica the model's codes were 173 and 35 and the largest move 9.16 degrees.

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
   * - A development deck of the unit read half the inductance.
     - It drove the unit's ports with plus and minus 0.5 A, so the port voltage was half the
       differential voltage per ampere.
     - One ampere between the ports; the unit figures in these notes come from the corrected deck.
   * - The unit's mu fell to 0.978 at ss_hot at code 255 once the full scale was raised.
     - The port common-mode loop lacked phase near 0.8 GHz at high tuning current, where the
       gyrator's common-mode loop is positive.
     - Series resistors with the loop capacitors and faster loop amplifiers (see Unit stability).
   * - The drawn core failed DRC: Metal2 minimum area (32 places) and Metal3 spacing (4 places).
     - The RF stubs from the upper row were lifted from Metal2 to Metal4 through via pads of
       0.2 by 0.29 um, and their square Metal3 pads reached the track below.
     - Wide, low Metal2 and Metal3 pads (0.5 by 0.29 um) on those stacks.
   * - The drawn core's wiring added 22 to 25 fF to the internal nodes and ports, which raised the
       unit's inductance by 60 percent.
     - The first routing ran the RF nets over long shared channels.
     - RF nets kept in one channel between the cluster and the loads, fewer fingers: about 9 fF.
   * - With the drawn core, code_90 moved from 138 to 173 at tt.
     - The remaining 9 fF of wiring on each internal node, and part of it between x and y, which
       counts twice for a differential signal.
     - Full scale raised from 55 to 44 units of the replica, weights taken again from the extracted
       core.
   * - The core bench failed with the bias and DAC cells in it.
     - Sign-off judges a row of the drawn core only when every cell in its deck is drawn.
     - The deck feeds the core from a current source at the DAC's own code-0 and code-255 currents of
       each corner.
   * - The detector's block deck reported 0 wrong decisions without checking any.
     - ``>`` inside ``let`` is output redirection in ngspice, and ``!=`` is no operator, so the
       comparison was never made.
     - ``gt``, ``lt``, ``eq`` and ``ne``; both corners then gave 0 wrong decisions.
   * - Mismatch draws of the development runner changed from run to run with the same seed.
     - ngspice 45 ignores ``rndseed`` for the kit's mismatch draws.
     - ``scripts/devsim`` writes ``.options seed`` into the deck.
   * - A large trial left 0.50 degree of residue in the next one at ss_cold.
     - The mixer outputs held part of the previous trial and fed it back once the filter's reset
       switch opened.
     - A second reset switch across the mixer outputs: 0.09 degree.
   * - The shifter bench took 22 minutes at tt with the extracted core (11 minutes 40 seconds with the
       schematic core).
     - The extracted core has 406 MOS instances where the schematic has 137, because each finger
       pair of the drawn devices is extracted as a device of its own.
     - Bench given 30 minutes, then 40 once it also runs the phase model's block simulations.
   * - The logic missed setup by 2.6 ns at the slow corner in the OpenROAD flow.
     - The comparator settles about 1 ns after the raw clock edge and the logic's clock comes about
       3 ns after it, so comp reaches the logic only 2 ns before the edge that takes it. In the RTL
       comp drove the next interval, the window multipliers and the midpoint adder in series.
     - The next interval, window, midpoint and bound flags are computed for both decisions, and comp
       selects between them last. The flow then gives 0.34 ns of setup slack and 0.12 ns of hold slack
       (``make flow``).
   * - At a found -90 degree code of 254 the -270 degree search returned code 25 with cal_error for a
       crossing between 25 and 26.
     - 90/256 of 254 or 255 opens a window of 65 codes, one more than six decisions resolve.
     - The window is held to 64 codes, so its upper bound is one code lower at those two codes. The
       logic testbench sweeps the window bounds at every -90 degree code.
   * - The phase model's network phase was up to 7.6 degrees off the transistors' between the
       calibration codes at tt, while both calibration points agreed within 0.6 degree.
     - The model took the DAC as affine in the code. The DAC's current per code falls from 0.73 uA
       at code 4 to 0.55 uA near code 255 at tt, because its output moves with the mirror's gate
       voltage, so an affine fit was 4 percent low at mid codes.
     - The model takes the DAC's current at every code from its block simulation. The network phase
       then agrees within 0.06 degree at nine codes (``make model-check``).
   * - A gyrator law with one value of C_L missed the unit's inductance by up to 16 percent at low
       tuning current.
     - The measured 1/L rises as the current to the power 1.0 at low current and 1.2 near 50 uA,
       which no single C_L with the EKV gm law follows; the internal nodes' capacitance and the
       negative conductance move with the inversion level.
     - C_L, the internal loss and the port shunt are tabulated against the tuning current from the
       block simulation and interpolated in log current.
   * - With one muted trial at code 170 the shifter bench at ss_hot missed cal_m270 by 6.76 degrees
       (4.05 before the storage).
     - At ss_hot code 170 lies near -160 degrees, and the mute's residual product was stored as
       offset (1.30 mV at the filter against 0.18 mV at ss_cold).
     - A second muted trial at the found -90 degree code before the -270 degree search.
   * - The offset deck's second comparator reported a flip point that did not depend on its input
       once the latch gates were coupled through the storage capacitors.
     - The gates float in the operating point, so a DC input never reached them.
     - The second comparator stores with the detector in the muted trial, and its input then steps
       before the decision.
   * - Over the 8 mismatch samples the found -90 degree code spread from 146 to 255 at tt, and one
       sample ended its -90 degree search on code 255.
     - The DAC's reference comes from a replica core whose sides are one 2 um slice and one 8 um
       device at L = 0.13 um. The kit draws the length and width mismatch of a device once per
       instance, whatever its fingers or multiplier, and a beta multiplier's current follows the
       threshold difference of its two sides directly. The DAC current at code 181 spreads by 12.6
       percent one sigma (``make dac-reference``, seeds 1 to 8).
     - Not fixed. Both sides built of separate 2 um slices, 4 and 16 of them, gave 4.3 percent one
       sigma and no search on a bound, but the whole circuit's operating point then failed at
       ss_cold, so the change was taken back (see Calibration under mismatch).
   * - With rst_n released 0.1 ns after an edge of the logic's clock, cal_done rose 500.2 ns later
       at tt against at most 500 ns (``signoff sim`` of the shifter bench on commit f3b0ce5).
     - The release waits up to a period for the synchroniser's first edge, and the logic took 19
       more edges, one of them to show code_270. The bench had released rst_n on a clk edge, 3 ns
       ahead of the logic's edge, which gave 478 ns.
     - cal_done rises with the last -270 degree decision, 475.2 ns after the same release at tt
       (clean-clone CI run of 35477b8), and the bench reads code_270 back through the state law. The
       bench keeps the slowest release phase.

Transient step convergence
--------------------------

A transient's integration error shifts the phase of a 2.4 GHz tone, and it falls as the square of
the maximum step. ``make step-convergence`` (``scripts/step_convergence.py``) runs the analog core
with the extracted inductor core, without the logic, at a fixed code with the -25 dBm calibration
tone, and takes the network's phase out against in by Fourier analysis over 10 to 20 ns. It finds
the code nearest -90 and -270 degrees at each corner in AC, runs each at six maximum steps with gear
and trapezoidal integration (reltol 1e-3, as in the shifter bench), and compares each with the AC
phase at the same code. The phase moved by at most 0.002 degree between the two halves of the
window, so every run was settled.

.. list-table:: Network phase in a transient less its AC phase, degree (make step-convergence)
   :header-rows: 1

   * - Corner, code (AC phase)
     - Method
     - 20 ps
     - 10 ps
     - 7 ps
     - 6 ps
     - 5 ps
     - 2.5 ps
   * - tt, 173 (-89.83)
     - gear
     - -4.14
     - -1.07
     - -0.53
     - -0.39
     - -0.27
     - -0.07
   * -
     - trapezoidal
     - -1.10
     - -0.27
     - -0.13
     - -0.10
     - -0.07
     - -0.02
   * - tt, 34 (-270.55)
     - gear
     - -2.69
     - -0.77
     - -0.42
     - -0.33
     - -0.26
     - -0.12
   * -
     - trapezoidal
     - -0.78
     - -0.26
     - -0.17
     - -0.14
     - -0.12
     - -0.09
   * - ff_cold, 95 (-90.27)
     - gear
     - -3.60
     - -0.90
     - -0.43
     - -0.31
     - -0.21
     - -0.03
   * -
     - trapezoidal
     - -0.93
     - -0.21
     - -0.09
     - -0.06
     - -0.03
     - +0.02
   * - ff_cold, 17 (-270.92)
     - gear
     - -2.26
     - -0.63
     - -0.33
     - -0.26
     - -0.19
     - -0.08
   * -
     - trapezoidal
     - -0.64
     - -0.19
     - -0.12
     - -0.10
     - -0.08
     - -0.05

Trapezoidal integration at a step gives what gear gives at half of it. At the -270 degree codes the
trapezoidal column settles near -0.08 and -0.04 degree rather than zero: the units carry their
largest swing there, and that remainder is the phase at -25 dBm against the small-signal phase, not
integration error. Trapezoidal integration at 7 ps is the coarsest setting within 0.2 degree of AC at
both codes and both corners (worst -0.17 degree at the tt -270 degree code, of which about 0.08 is
the drive), so every transient of the shifter bench runs at it. 5 ps would halve the integration
error but cost 40 percent more time in a bench that sets the length of CI (see Whole-circuit bench).
Gear at 20 ps, the shifter bench's step before, was 2.3 to 4.1 degrees off.

The other transients that measure a 2.4 GHz phase or amplitude were checked the same way at two
steps:

.. list-table::
   :header-rows: 1

   * - Transient
     - Before
     - Record
     - Now
   * - Drive law of the phase model (``make model-drive``, bridging unit and shunt pair at codes 37
       and 181, 1 mV and the largest drive)
     - gear, 10 ps
     - Against trapezoidal at 2.5 ps: gear at 10 ps was 0.7 percent and 0.22 degree off on the
       large-to-small admittance ratio and 2.7 percent on the fitted loss ratio; trapezoidal at
       10 ps was within 0.17 percent and 0.05 degree on the ratio and 0.55 percent on the loss ratio,
       in the same run time.
     - trapezoidal, 10 ps
   * - Peak RF current of the unit devices against their bias (``make unit-bench``,
       ``benches/blocks/unit.sp``), ff_cold and tt
     - gear, 10 ps
     - The ratio read 1.8 percent low at ff_cold (0.390 against 0.397) and 1.4 percent at tt
       against trapezoidal at 2.5 ps; trapezoidal at 5 ps is within 0.1 percent at both.
     - trapezoidal, 5 ps
   * - Detector crossing and slopes (``benches/blocks/detector.sp``), tt and ff_cold
     - gear, 2 ps
     - Trapezoidal at 2 ps moves the crossings by 0.001 degree and the slopes by 0.1 percent.
     - unchanged
   * - Large step before a small one (``benches/blocks/detector_step.sp``), tt
     - gear, 2 ps
     - Trapezoidal at 2 ps moves the shift by 0.0006 degree.
     - unchanged
   * - Offset storage (``benches/blocks/detector_offset.sp``), tt, seed 1
     - gear, 2 ps and 10 ps
     - Trapezoidal moves the stored crossing by 0.004 degree and the latch offset by 0.012 degree.
       The 10 ps part drives its comparator with DC and carries no tone.
     - unchanged
   * - Input 1 dB compression (sign-off bench ``p1db``), tt
     - gear, 10 ps
     - Gear at 5 ps moves p1db by 0.018 dB, because every gain is taken against -35 dBm in the same
       run; the printed small-signal gain reads 0.12 dB low at 10 ps and feeds no row.
     - unchanged

The limiter and filter-step decks need none: the limiter's recorded figure is its input capacitance
from AC, and the filter-step deck carries no tone. The detector decks at ff_cold other than
``detector.sp`` were not run at a second step.

Baseline at the converged step
------------------------------

The clean-clone CI run of dfa1c14 is the first whole sign-off with the calibration transient at
trapezoidal 7 ps. Its calibration points at the corners, and how far each crossing lies beyond the
code step (the network phase one code below the found code, taken against the target with the code
step removed; 0 where the crossing lies between the two codes):

.. list-table:: Calibration points at the corners (shifter bench, extracted core)
   :header-rows: 1

   * - Corner
     - code_90 / code_270
     - cal_m90 / cal_m270 (degree)
     - Beyond the code step at -90 / -270 (degree)
     - Degrees per code at -90 / -270
   * - tt
     - 173 / 35
     - 0.17 / 0.75
     - 0 / 0
     - 0.42 / 1.30
   * - ss_cold
     - 255 (cal_error) / 88
     - 41.2 / 0.10
     - on the window bound / 0
     - 0.40 / 0.66
   * - ss_hot
     - 255 (cal_error) / 68
     - 29.5 / 2.32
     - on the window bound / 1.48
     - 0.32 / 0.84
   * - ff_cold
     - 96 / 18
     - 0.41 / 1.03
     - 0 / 0
     - 0.68 / 1.95

At tt and ff_cold both points are set by the code step, and at ff_cold one code at -270 degrees is
1.95 degrees (design review G8). At ss_hot the -270 degree crossing lies 1.48 degrees past its
target beyond the code step, the one whole-circuit crossing error left at the corners.

The 8 fixed-seed samples at tt in the same run gave:

.. list-table:: Shifter bench over the 8 fixed-seed samples at tt, converged step
   :header-rows: 1

   * - Sample
     - code_90
     - code_270
     - cal_m90 (degree)
     - cal_m270 (degree)
     - Beyond the code step at -90 (degree)
     - Beyond the code step at -270 (degree)
   * - 1
     - 160
     - 31
     - 2.24
     - 3.50
     - +1.69
     - +1.99
   * - 2
     - 172
     - 46
     - 7.88
     - 12.40
     - -7.88
     - +11.20
   * - 3
     - 242
     - 35
     - 5.15
     - 7.66
     - +4.81
     - -7.66
   * - 4
     - 177
     - 34
     - 3.81
     - 0.04
     - +3.36
     - -0.04
   * - 5
     - 255 (cal_error)
     - 25
     - 20.17
     - 10.84
     - (bound)
     - -10.84
   * - 6
     - 219
     - 33
     - 3.18
     - 7.75
     - +2.78
     - -7.75
   * - 7
     - 141
     - 31
     - 5.33
     - 4.33
     - -5.33
     - +2.78
   * - 8
     - 166
     - 37
     - 3.04
     - 1.82
     - -3.04
     - +0.78

cal_m90 misses in samples 2 and 5 and cal_m270 in samples 2, 3, 5 and 6. Sample 5 still ends the -90
degree search on code 255. The errors beyond the code step reach 7.9 degrees at -90 and 11.2 at -270,
more than the detector block deck's 4.0 degrees one sigma, so the detector's offset under mismatch
is still the cause, and the 3.4 degrees of systematic error that the earlier runs carried are gone.

Whole-circuit bench
-------------------

The ``shifter`` bench runs a transient of the whole circuit with a 40 MHz clock (100 ps edges) and
a 2.4 GHz tone of -25 dBm available from 50 ohm. It releases reset 0.1 ns after the edge of the
logic's clock that follows the clk edge at 50 ns, so the release waits almost a whole period for
the synchroniser's first edge, the slowest phase. A short run of the logic alone first measures
that clock's delay behind clk at each corner (3.09 ns at tt). The logic runs in ngspice through
d_cosim and raises cal_done on the 19th edge of its clock after the release, 475.19 to 475.23 ns
after it at the four corners and in the 8 mismatch samples (clean-clone CI run of 35477b8), where
the logic's clock delay ran from 2.12 ns at ff_cold to 4.73 ns at ss_hot. This calibration
transient runs with trapezoidal integration at a 7 ps maximum step (see Transient step
convergence) and ends 12 ns after the edge that raises cal_done, where the code pins hold the
state-0 setting. It gives cal_time, code_90 and the filtered detector output at each of the 17
strobes for the phase model.

The state codes then come from the logic alone. A second deck runs the same compiled logic with its
bridges, clock delay and output buffers, and feeds its comp pin a source that crosses mid-rail at
the instants where the calibration's comparator output did. The bench fails unless the replayed
logic tries the same code at every strobe and raises cal_done at the same clock. The state pins
then step through all sixteen states, one clock each, and the bench reads each state's code and
invert setting and the logic's latency from the state pins' step to the last pin that moves. In
one more clock the deck selects state 1 with weight_1 at 255, which shows code_270. The state law
then adds floor(255 (code_270 - code_90) / 256) to code_90, and that is code_270 - code_90 exactly
while code_270 lies below code_90, as its window keeps it. Only digital levels are read there, so
that deck runs at a 50 ps step.

Each state is then measured at real drive in a transient of the analog core alone, 25 ns long at
the calibration's step: the code and invert pins, driven through the logic's own output buffers,
step at 1 ns from the previous state's setting to this one (for state 0, from the last trial code
of the calibration, which the pins held until cal_done rose), and the phase is taken by Fourier
analysis over the last 12 ns. The bench fails unless the pins hold the logic's setting at the end of
each run. The switching time is the logic's latency plus the time until the phase stays within 1
degree of its final value, and the drift is the phase move between the two halves of the last 12
ns. The small-signal deck then runs the analog core without the logic at the sixteen state codes and
both calibration codes (S-parameters over 2.3 to 2.5 GHz and the network's own phase at 2.4 GHz),
and also one code below each calibration code, so that the log shows how far each crossing lies
beyond the code step. A mismatch sample judges only cal_time, cal_m90 and cal_m270, so it leaves
out the state transients and the phase model, runs the small-signal deck at the four calibration
settings alone, and says so in its log.

Every deck places the analog core first under the same hierarchy, so a mismatch seed reaches the
same devices in all of them. The bench prints the DC level of the DAC's replica bias node from each
deck and fails when they differ by more than 1 mV; that node lies outside the drawn core, so its
name survives extraction. In the tt run of the clean-clone CI run of dfa1c14 it read 0.561501 V in the calibration transient
and 0.561502 V in the others.

.. list-table:: Run time of the shifter bench per corner (processor seconds, clean-clone CI run of 35477b8)
   :header-rows: 1

   * - Corner
     - Clock delay
     - Calibration transient
     - Replay
     - State transients
     - Small-signal deck
     - Phase model blocks
     - Total
   * - tt
     - 9
     - 1060
     - 122
     - 705
     - 33
     - 46
     - 1975
   * - ss_cold
     - 9
     - 1054
     - 122
     - 719
     - 36
     - 391
     - 2331
   * - ss_hot
     - 8
     - 1068
     - 113
     - 721
     - 30
     - 345
     - 2285
   * - ff_cold
     - 9
     - 1060
     - 120
     - 704
     - 40
     - 343
     - 2276

A mismatch sample took 1123 to 1263 processor seconds (clock delay, calibration transient, replay and
the small-signal deck at four settings). Each ngspice run used one core, and wall time was up to 7
percent above these figures. A shifter run outside CI shared the machine for the run's first 10
minutes. The whole ``.ci/run`` took 60.9 minutes on 8 cores in that run, of which the phase
shifter's sign-off took 59.4. The phase model's block simulations take about 340 to 390 seconds at
the corners other than tt, against 46 at tt; the cause was not looked into.

The ``sparam`` bench solves 512 operating points and two S-parameter sweeps; its ss_cold run took 28
minutes in a full sign-off run of the corner closure and did not finish within 30 minutes in a first
run of ``.ci/run``, so it is given 45. In the clean-clone CI run of dfa1c14 it took 1214 to 1617
processor seconds (ss_cold the longest).

Unit stability
--------------

mu of the unit as a two-port dipped to 0.999 between 0.1 and 0.3 GHz at low tuning current in the
first circuit. Splitting the two-port into its differential and common-mode parts showed that only
the common-mode reflection exceeded 1 there. The port loop's amplifier had PMOS mirror devices at
L = 0.5 um, whose pole sat close to the loop's crossover at low current, so the closed loop's port
conductance turned negative. Earlier attempts that changed the loop capacitors or the
negative-conductance tail had moved the crossover and the pole together and made it worse. Mirror
devices at L = 0.13 um moved the pole well above the crossover.

With the DAC range of the corner closure the same loops failed at high current: mu fell to 0.978 at
ss_hot with 104 uA of tuning current, at 0.8 GHz, again in common mode. A 10 kohm resistor in series
with each loop capacitor adds a zero near 0.17 GHz, and amplifier tails of one unit (a quarter
before) raise the loop's bandwidth with the tuning current. The drawn core then missed only at
ss_hot (0.997 at 125 uA) until the loop mirrors were narrowed from 3 to 2 um, which lowers the
capacitance of the mirror node where the extracted wiring had added about 4 fF.

.. list-table:: Least mu over 0.1 to 10 GHz at the DAC's code-0 and code-255 currents
   :header-rows: 1

   * - Step
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - Run
   * - Series resistor with the loop capacitors
     - 1.011
     - 1.006
     - 1.006
     - 1.015
     - ``signoff sim signoff/phase_shifter.toml stability`` per corner, full scale of 55 units
   * - Full scale of 44 units, amplifier tails a quarter unit
     - 1.012
     - 1.007
     - 0.969
     - 1.016
     - same, schematic unit
   * - Amplifier tails of one unit, extracted core
     - 1.007
     - 1.003
     - 0.997
     - 1.011
     - ``signoff sim signoff/inductor_core.toml core`` per corner
   * - Loop mirrors of 2 um, extracted core
     - 1.007
     - 1.003
     - 1.004
     - 1.011
     - same

The margin at ss_hot is small. Larger loop capacitors and slower amplifiers always lowered mu
(development sweeps of the lone unit at ss_hot), so further margin would come from a shorter
mirror-node wire in the layout.

Calibration under mismatch
--------------------------

In the fixed-seed mismatch run of the sign-off (8 samples at tt) cal_time holds at 428 ns, but the
calibration points move far: cal_m90 ranges from 6.2 to 19.2 degrees and cal_m270 from 1.0 to 20.7
degrees over the 8 samples, and four samples assert cal_error because a search ends on a window
bound (two of them on code 255 in the -90 search). In one sample the phase of one state never stayed within 1 degree of its final value
inside its window. code_90 now sits at 181 at tt, where the phase moves about 1 degree per code (0.3
in the first circuit), so the code range is no longer the cause. The detector's untrimmed offset
(15.5 degrees one sigma, see Detector) goes straight into both calibration codes. That run is the
first attempt at the mismatch rows.

The second attempt is the offset storage (see Detector), first built with one muted trial. The
same 8 samples in the shifter bench (``signoff sim ... shifter --corner tt``, 8 samples) gave:

.. list-table:: Shifter bench over the 8 fixed-seed samples at tt, one muted trial at code 170
   :header-rows: 1

   * - Sample
     - code_90
     - code_270
     - cal_m90 (degree)
     - cal_m270 (degree)
     - Stored offset at the filter (mV)
   * - 1
     - 166
     - 33
     - 5.01
     - 6.79
     - -3.80
   * - 2
     - 179
     - 48
     - 4.67
     - 16.01
     - -50.21
   * - 3
     - 253
     - 37
     - 8.56
     - 6.00
     - 8.58
   * - 4
     - 185
     - 36
     - 6.98
     - 2.57
     - 18.46
   * - 5
     - 255 (cal_error)
     - 25
     - 20.17
     - 10.84
     - 22.19
   * - 6
     - 229
     - 35
     - 6.47
     - 5.98
     - -0.28
   * - 7
     - 146
     - 36
     - 2.72
     - 12.79
     - -8.65
   * - 8
     - 172
     - 41
     - 0.26
     - 7.62
     - 19.02

With the second muted trial in place (``signoff sim ... shifter --corner tt,ss_hot,ff_cold --samples
5``), samples 1 to 5 gave the same codes and errors, because both trials store nearly the same value.
Four samples now meet cal_m90 (none did before) and one search ends on a bound (four before), but
cal_m270 is still missed in five samples, by up to 16.0 degrees. With the block deck's 4.0 degrees
one sigma on top of the 3.4 degrees of systematic error, misses of this size are expected in a few
samples, but the -270 degree errors are larger than the deck's spread. Those 3.4 degrees, and every
figure of this section, came from the 20 ps gear transient (design review G10); the figures at the
converged step are in Baseline at the converged step. The network amplitudes at the taps in the phase model
(about 9 mV per side at the input and 7 mV at the output at -90 degrees, 17 and 6 mV at -270
degrees, with under 0.3 mV of common mode) lie within the deck's range, so amplitude is not the
cause. The cause was not separated. The found -90 degree code also spreads from 146 to 255 over
the samples, so in sample 5 the network's -90 degree point lies beyond the DAC range. The replica
core's 2 um slice of the gyrator device is a likely source of that spread and was not simulated
alone.

The third attempt took that spread on. ``make dac-reference`` runs the bias cell and the DAC at code
181 at tt, nominal and over mismatch seeds 1 to 8. With one 2 um slice and one 8 um device in the
replica core, the code-181 current spreads by 12.6 percent one sigma (from -19 to +21 percent). The
kit draws a device's length and width mismatch once per instance, so a multiplier on the slices
does not average it, and the replica's short devices set the whole DAC's full scale. Built of
separate 2 um slices, 4 and 16 of them, with a quarter of the resistor, the same deck gave 4.3
percent one sigma (from -7 to +6 percent) for 0.19 mW more, and nominal code_90 moved from 181 to
183 at tt. The shifter bench over 8 samples with that replica
(``signoff sim ... shifter --corner tt --samples 8 -j 3``) gave:

.. list-table:: Shifter bench over the 8 fixed-seed samples at tt, replica of 20 slices (taken back)
   :header-rows: 1

   * - Sample
     - code_90
     - code_270
     - cal_m90 (degree)
     - cal_m270 (degree)
     - phase_rms (degree)
   * - 1
     - 187
     - 40
     - 2.41
     - 10.30
     - 5.91
   * - 2
     - 186
     - 37
     - 5.34
     - 7.53
     - 6.97
   * - 3
     - 209
     - 39
     - 7.39
     - 3.38
     - 10.16
   * - 4
     - 160
     - 36
     - 3.91
     - 6.77
     - 9.78
   * - 5
     - 180
     - 32
     - 4.86
     - 0.53
     - 5.30
   * - 6
     - 199
     - 40
     - 8.66
     - 6.78
     - 6.14
   * - 7
     - 147
     - 48
     - 11.74
     - 21.49
     - 15.29
   * - 8
     - 169
     - 33
     - 4.80
     - 3.19
     - 7.17

That bias cell held 20 devices where the present one holds 2, and the kit's draws follow the order
of the instances, so these samples are other draws than those of the earlier table and compare
only as a spread. No search ended on a window bound, and the found -90 degree code stayed between
147 and 209. cal_m90 was met in 5 of 8 samples (worst 11.7 degrees) and cal_m270 in 3 of 8 (worst
21.5 degrees). The errors left were the detector's own, since a code step moves the network by about
1 degree there.

The change was taken back. In the first ``.ci/run`` with it, the whole-circuit transient's operating
point did not converge at ss_cold (dynamic and true gmin stepping and source stepping all failed),
and the shifter rows there were left without a value. The same deck converges with the
single-slice replica, and no bench option tried (more iterations, more gmin and source steps, a
smaller gmin), nor a wider start-up device or a single wide mirror device in the replica, made the
20-slice version converge there. The last iterate of the failed solve had both bias cores near
their zero-current state (pb at 0.94 V and the replica's rp at 0.88 V, against 0.49 and 0.47 V in the
converged single-slice solve), where the start-up devices conduct little at ss_cold, so the
start-up margin at ss_cold is the first thing to look at. A replica of separate slices remains the candidate fix for the code
spread once its operating point is made robust. The mismatch rows stay open after three attempts.

A detector that takes each decision as the difference of two half-clock samples with the signal
path's polarity swapped between them (Z1) was given to a reviewer before any build (cases H1 to H9
in the design review). In the reviewer's offset deck it left 3.28 degrees one sigma at tt against
3.98 now, and 2.1 degrees with faster storage, where the latch's own offset then dominates. It also
halves the latch-gate slope at ss_cold and depends on the clock's duty cycle, so it was not built.
The next step is a second gain stage with its own offset storage ahead of the latch (Z2).

Unit current at real drive
--------------------------

``make unit-bench`` runs the analog core at ff_cold with the -25 dBm tone and the DAC at code 17 (the
-270 degree code of the corner table there) and compares the peak RF drain current of the forward and
return devices of a bridging and a shunt unit with their bias. The worst ratio is 0.40 (0.397), in
the shunt unit's return device, against the one third that keeps the inductance independent of the
drive (0.15 and 0.24 in the bridging unit, 0.23 in the shunt unit's forward device). The deck ran at
a 10 ps gear step before, which read every ratio about 1.8 percent low (0.39). It was 0.67 in the
first circuit. Three steps were taken:

1. The return pair's tail raised from an equal share to 10 of 16 units: the return device's bias
   rises by a quarter for the same tuning current.
2. R0 lowered from 150 to 120 ohm: the port voltage for the same drive falls.
3. Full scale raised so that code_90 is 181 at tt: the -270 degree code at ff_cold moved from 24 to
   17 with about the same tuning current.

A larger share still for the return pair lowers gm1 gm2 at the same total current and raises every
code, and the power row (23.4 mW at code 255) leaves no room for a larger tail. The row
``unit_current_ratio`` stays open with 0.40.

Detector
--------

The detector's development decks give, with the network-like source of 60 ohm per side, a 21 mV
reference and 6 mV of signal per side:

.. list-table::
   :header-rows: 1

   * - Deck
     - tt
     - ss_cold
   * - ``detector.sp``: crossing error (degree)
     - 0.05
     - 0.53
   * - ``detector.sp``: slope at the latch gate (mV per degree)
     - 6.7
     - 2.2
   * - ``detector.sp``: current (mA)
     - 1.88
     - 1.03
   * - ``detector_step.sp``: decision changed by a large previous trial
     - no (3.1 degrees of shift at the latch gate)
     - no (2.25 degrees of shift at the latch gate)
   * - ``comparator.sp``: preamplifier gain
     - 5.2
     -

The decks run the muted trial of the offset storage first (see below). Before the storage the same
decks gave 0.10 and 0.64 degree of crossing error, 8.6 and 3.0 mV per degree at the latch input and
0.02 and 0.09 degree of residue after a large trial. The shift that a large trial now leaves at the
latch gates did not change the decision, and the whole circuit at tt finds the same codes as before
the storage, but its cause was not separated and it stays listed under ``detector_crossing``.

The filter and the mixer outputs are shorted for 3.6 ns, starting 1.4 ns after each strobe edge
(``mixer_filter_step.sp`` at tt). The mixer outputs needed their own switch because they held part
of the previous trial and fed it back once the filter switch opened (0.50 degree of residue at
ss_cold before, 0.09 after). The preamplifier pair runs near weak inversion (24 um, L = 1 um), and
its 31 kohm loads are the largest that leave its pair out of triode at ff_hot.

``make detector-offset`` draws 16 fixed mismatch seeds at tt and fits the crossing of the
preamplifier output at -88, -90 and -92 degrees, then adds the latch's own offset, found by
bisection on a second comparator in the same run. One sigma is 15.5 degrees (mean 7.6) against
the plan's 0.7 degree; the latch part is 1.7 degrees. Switching mismatch on for one device group at
a time (4 seeds, scratch copies of the cells) put 15.4 degrees in the two mixer quads, about 1 degree
in the PMOS loads and almost nothing in the RF pairs. The case is entered as O1 in the design review.

The detector now stores its own offset at every calibration (cases Z1 to Z4 of the design review).
The logic holds zero high from reset until one clock after the strobe starts. During that trial a
16 um PMOS across each limiter's output pair mutes the mixers, and the filter is shorted and charged
exactly as in a search trial. Two 150 fF capacitors sit between the preamplifier outputs and the
latch gates, and while zero is high and the strobe is low the gates are held on a 26 k/75 k divider.
The strobe edge that ends the muted trial opens them, so every later decision sees the preamplifier
output less the stored value. Its decision is ignored. The -270 degree search starts with a muted
trial of its own at the found -90 degree code, because the mute leaves about 0.12 of the tone per
limiter at tt and 0.25 at ss_hot, and the product of the two residues is stored with the offset in
proportion to the cosine of the network phase at the held code. Calibration grows by two clocks.

``make detector-offset`` now runs the muted trial first and fits the crossing at the latch gates at
6 mV and at 21 mV of signal, beside the crossing at the preamplifier output that the detector would
have without storage. The second comparator stores with the detector and its input then steps, so
the bisection finds the latch pair's own offset. Seeds 1 to 8 give:

.. list-table:: ``make detector-offset`` at tt (degree, the mute residue as a fraction of the live swing)
   :header-rows: 1

   * - Seed
     - Without storage
     - Stored, 6 mV
     - Stored, 21 mV
     - Latch
     - Total, 6 mV
     - Mute residue
   * - 1
     - -7.41
     - -0.62
     - 0.31
     - -0.79
     - -1.41
     - 0.126
   * - 2
     - 39.38
     - -4.14
     - -3.67
     - -0.31
     - -4.45
     - 0.123
   * - 3
     - -4.58
     - -2.21
     - -0.51
     - 1.10
     - -1.11
     - 0.118
   * - 4
     - 4.62
     - -3.91
     - -0.47
     - 1.20
     - -2.71
     - 0.127
   * - 5
     - -10.49
     - 0.00
     - 1.11
     - -3.27
     - -3.26
     - 0.118
   * - 6
     - 1.71
     - 0.26
     - 0.51
     - -1.75
     - -1.48
     - 0.123
   * - 7
     - -5.26
     - 2.80
     - 1.30
     - -1.01
     - 1.79
     - 0.127
   * - 8
     - -19.97
     - 6.33
     - 2.00
     - 1.86
     - 8.19
     - 0.118
   * - One sigma
     - 17.67
     - 3.49
     - 1.74
     - 1.71
     - 3.98
     -

Storage thus brings the detector's untrimmed error from 17.7 to 4.0 degrees one sigma at 6 mV of
signal. What is left is mostly the mixers' offset, which moves with the tone's amplitude (3.5
degrees one sigma at 6 mV and 1.7 at 21 mV, case Z1), and the latch pair (1.7 degrees, case Z2).
The reviewer's draws of a scratch copy gave 12.9 and 1.9 degrees. ``limiter_offset_budget`` stays
open against the plan's 0.7 degree. The whole circuit's misses of 3.43 and 3.49 degrees at tt
without mismatch, recorded here before, were the calibration transient's own integration error at a
20 ps gear step (design review G10). At the converged step the whole circuit misses by 0.17 and 0.75
degree at tt, within the code step (see Baseline at the converged step).

Block decks across the corners
------------------------------

The table gives the shortest deck of each block at the two slow corners and at three crossings
that no row covers (a blank cell was not run): ff at 105 C and 1.08 V (``ff_hot``), ss transistors with
best-case passives at -40 C and 1.08 V (``ss_cold_bcs``) and ff transistors with worst-case passives
at -40 C and 1.32 V (``ff_cold_wcs``). The crossings are corners of ``scripts/devsim``.

.. list-table::
   :header-rows: 1

   * - Deck, figure
     - ss_cold
     - ss_hot
     - ff_hot
     - ss_cold_bcs
     - ff_cold_wcs
   * - ``balun.sp``: least saturation margin (mV)
     - 193
     - 66
     - -38
     - 156
     - 184
   * - ``balun.sp``: S11 (dB)
     - -11.5
     - -11.9
     - -12.0
     - -12.0
     - -12.1
   * - ``buffer.sp``: least saturation margin (mV)
     - 184
     - 71
     - 87
     - 144
     - 308
   * - ``buffer.sp``: voltage gain
     - 0.58
     - 0.84
     - 1.27
     - 0.71
     - 1.30
   * - ``buffer_mu.sp``: mu
     -
     -
     - 1.11
     - 1.11
     - 1.19
   * - ``limiter.sp``: input capacitance (fF)
     -
     -
     - 11.0
     - 10.9
     - 11.4
   * - ``stability.sp``: unit mu
     - 1.007
     - 1.009
     - 1.017
     - 1.008
     - 1.014
   * - ``startup.sp``: start-up time (ns)
     -
     -
     - 51
     - 244
     - 45

Every block keeps working at the crossings. The balun's common-gate device falls 38 mV into triode
at ff_hot, where the high bias current meets the low supply; its S11 holds and the path phase error
grows to 2.2 degrees. The stack rule of the plan applies at ss_cold and ss_hot, where the balun
keeps 66 mV, so the ff_hot case stays listed as ``balun_headroom_ff_hot``. The balun's output
capacitance is 43 to 49 fF per side against the 20 fF aimed at. The buffer's gain falls to 0.58 at
ss_cold, which is where S21 is lowest.
