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
