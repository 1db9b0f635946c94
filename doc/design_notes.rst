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
about 200 ohm. The balun loads and the buffer termination are still 100 ohm per side, which gives
the network a mismatch of about -9.5 dB and is the first thing to revise when the corners are closed.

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
