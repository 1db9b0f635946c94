* Active inductor unit
.subckt inductor_unit a b itail vdd vss

* tail reference
XMD itail itail vss vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 1x mirror reference

* forward transconductor, ports to internal nodes
XM1 x a s1 vss sg13_lv_nmos w=12u l=0.13u ng=4 as=2.04p ad=1.56p ps=15u pd=14u ; gm1, sets L with gm2
XM2 y b s1 vss sg13_lv_nmos w=12u l=0.13u ng=4 as=2.04p ad=1.56p ps=15u pd=14u
XMT1 s1 itail vss vss sg13_lv_nmos w=16u l=0.5u ng=4 as=3.4p ad=2.7p ps=20u pd=18u m=2 ; 8x tail, wide for headroom

* return transconductor, crossed so the loop is negative
XM3 b x s2 vss sg13_lv_nmos w=12u l=0.13u ng=4 as=2.04p ad=1.56p ps=15u pd=14u ; gm2
XM4 a y s2 vss sg13_lv_nmos w=12u l=0.13u ng=4 as=2.04p ad=1.56p ps=15u pd=14u
XMT2 s2 itail vss vss sg13_lv_nmos w=16u l=0.5u ng=4 as=3.4p ad=2.7p ps=20u pd=18u m=2 ; 8x tail, wide for headroom

* negative conductance on the internal nodes
XM5 x y s3 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; cancels the sense resistors
XM6 y x s3 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMT3 s3 itail vss vss sg13_lv_nmos w=8u l=0.5u ng=2 as=1.7p ad=1.4p ps=11u pd=9u ; 2x tail

* loads, gates from the common-mode loops
XMLX x pgx vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4 as=4.25p ad=3.4p ps=25u pd=22u ; wide for 0.2 V headroom
XMLY y pgx vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4 as=4.25p ad=3.4p ps=25u pd=22u
XMLA a pga vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4 as=4.25p ad=3.4p ps=25u pd=22u
XMLB b pga vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4 as=4.25p ad=3.4p ps=25u pd=22u

* common-mode sense
XRX x cmx vss rppd w=0.5u l=40u b=0
XRY y cmx vss rppd w=0.5u l=40u b=0
XRA a cma vss rppd w=0.5u l=40u b=0
XRB b cma vss rppd w=0.5u l=40u b=0

* common-mode loop, internal nodes
XMQX1 ox cmx tqx vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMQX2 pgx vcm tqx vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMQX3 ox ox vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMQX4 pgx ox vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMQX5 tqx itail vss vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 1x
XCQX pgx vdd cap_cmim w=6u l=6u ; dominant pole of the loop

* common-mode loop, ports
XMQA1 oa cma tqa vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMQA2 pga vcm tqa vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMQA3 oa oa vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMQA4 pga oa vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMQA5 tqa itail vss vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 1x
XCQA pga vdd cap_cmim w=6u l=6u ; dominant pole of the loop

* common-mode reference near 0.76 vdd
XRT vdd vcm vss rppd w=0.5u l=11u b=0
XRL vcm vss vss rppd w=0.5u l=35u b=0

* wire estimates
Cw_x x vss 3f
Cw_y y vss 3f
Cw_a a vss 4f
Cw_b b vss 4f
.ends inductor_unit
