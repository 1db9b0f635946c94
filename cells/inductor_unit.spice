* Active inductor unit
.subckt inductor_unit a b itail vdd vss

* tail reference
XMD itail itail vss vss sg13_lv_nmos w=16u l=0.26u ng=2 as=5.44p ad=2.08p ps=17.4u pd=0.52u ; mirror unit, short L for the tails' headroom

* forward transconductor, ports to internal nodes
XM1 x a s1 vss sg13_lv_nmos w=12u l=0.13u ng=4 as=2.04p ad=1.56p ps=15u pd=14u ; gm1, sets L with gm2
XM2 y b s1 vss sg13_lv_nmos w=12u l=0.13u ng=4 as=2.04p ad=1.56p ps=15u pd=14u
XMT1 s1 itail vss vss sg13_lv_nmos w=96u l=0.26u ng=12 as=15.8p ad=12.5p ps=20u pd=3.12u ; 6 units, the smaller share

* return transconductor, crossed so the loop is negative
XM3 b x s2 vss sg13_lv_nmos w=12u l=0.13u ng=4 as=2.04p ad=1.56p ps=15u pd=14u ; gm2
XM4 a y s2 vss sg13_lv_nmos w=12u l=0.13u ng=4 as=2.04p ad=1.56p ps=15u pd=14u
XMT2 s2 itail vss vss sg13_lv_nmos w=160u l=0.26u ng=20 as=24.2p ad=20.8p ps=22u pd=5.2u ; 10 units, it carries the port's RF current

* negative conductance on the internal nodes
XM5 x y s3 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; cancels the sense resistors
XM6 y x s3 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMT3 s3 itail vss vss sg13_lv_nmos w=28u l=0.26u ng=4 as=6.58p ad=3.64p ps=15.9u pd=1.04u ; 1.75 units, just short of the internal nodes' loss at ff_cold

* loads, gates from the common-mode loops
XMLX x pgx vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4 as=3.76p ad=2.08p ps=9.88u pd=1.04u ; short L keeps the internal nodes' capacitance low
XMLY y pgx vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4 as=3.76p ad=2.08p ps=9.88u pd=1.04u
XMLA a pga vdd vdd sg13_lv_pmos w=32u l=0.2u ng=8 as=5.84p ad=4.16p ps=10.9u pd=2.08u ; 0.2 V headroom at ss_hot and the largest code
XMLB b pga vdd vdd sg13_lv_pmos w=32u l=0.2u ng=8 as=5.84p ad=4.16p ps=10.9u pd=2.08u

* common-mode sense
XRX x cmx vss rppd w=0.5u l=40u b=0
XRY y cmx vss rppd w=0.5u l=40u b=0
XRA a cma vss rppd w=0.5u l=40u b=0
XRB b cma vss rppd w=0.5u l=40u b=0

* common-mode loop, internal nodes
XMQX1 ox cmx tqx vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMQX2 pgx vcm tqx vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMQX3 ox ox vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; short L keeps the mirror pole far above the loop
XMQX4 pgx ox vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMQX5 tqx itail vss vss sg13_lv_nmos w=16u l=0.26u ng=4 as=3.04p ad=2.56p ps=12.7u pd=10.3u ; one unit, loop fast enough for code 255 at ss_hot
XCQX pgxz vdd cap_cmim w=8u l=8u ; dominant pole of the loop
XRZX pgx pgxz vss rppd w=0.5u l=16u b=0 ; 10 kOhm, zero near 0.17 GHz gives the loop the phase it lacked at high current

* common-mode loop, ports
XMQA1 oa cma tqa vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMQA2 pga vcm tqa vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMQA3 oa oa vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; short L keeps the mirror pole far above the loop
XMQA4 pga oa vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMQA5 tqa itail vss vss sg13_lv_nmos w=16u l=0.26u ng=4 as=3.04p ad=2.56p ps=12.7u pd=10.3u ; one unit, loop fast enough for code 255 at ss_hot
XCQA pgaz vdd cap_cmim w=8u l=8u ; dominant pole of the loop
XRZA pga pgaz vss rppd w=0.5u l=16u b=0 ; 10 kOhm, zero near 0.17 GHz, port loop as above

* common-mode reference near 0.76 vdd
XRT vdd vcm vss rppd w=0.5u l=11u b=0
XRL vcm vss vss rppd w=0.5u l=35u b=0

.ends inductor_unit
