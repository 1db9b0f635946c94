* Inductor core with tuning mirror
.subckt inductor_core itune p1 q1 p2 q2 p3 q3 p4 q4 vdd vss

* tuning mirror, one share per unit
XMP0 itune itune vdd vdd sg13_lv_pmos w=16u l=1u ng=4 as=3.4p ad=2.7p ps=20u pd=18u ; one share, each unit gets the DAC current
XMP1 t1 itune vdd vdd sg13_lv_pmos w=16u l=1u ng=4 as=3.4p ad=2.7p ps=20u pd=18u ; long L for matching
XMP2 t2 itune vdd vdd sg13_lv_pmos w=16u l=1u ng=4 as=3.4p ad=2.7p ps=20u pd=18u
XMP3 t3 itune vdd vdd sg13_lv_pmos w=16u l=1u ng=4 as=3.4p ad=2.7p ps=20u pd=18u
XMP4 t4 itune vdd vdd sg13_lv_pmos w=16u l=1u ng=4 as=3.4p ad=2.7p ps=20u pd=18u
XCF itune vdd cap_cmim w=8u l=8u ; keeps RF off the mirror

* units
XU1 p1 q1 t1 vdd vss inductor_unit
XU2 p2 q2 t2 vdd vss inductor_unit
XU3 p3 q3 t3 vdd vss inductor_unit
XU4 p4 q4 t4 vdd vss inductor_unit

.ends inductor_core
