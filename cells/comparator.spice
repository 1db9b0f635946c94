* StrongARM comparator with set-reset latch
.subckt comparator dc_p dc_n strobe comp vdd vss ibias

* DC preamplifier
* A gain of about 5 ahead of the latch divides the latch offset and raises the slope the
* latch sees. The pair runs in weak inversion, so its gain follows the PTAT-like bias.
XMPT ptail ibias vss vss sg13_lv_nmos w=1.6u l=0.26u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u $ 20 uA from the 50 uA diode
XMP1 pa_n dc_p ptail vss sg13_lv_nmos w=24u l=1u ng=6 ad=4.56p as=5.76p pd=26.28u ps=34.88u $ wide for gm/ID near the weak inversion limit, 1.1 mV pair offset
XMP2 pa_p dc_n ptail vss sg13_lv_nmos w=24u l=1u ng=6 ad=4.56p as=5.76p pd=26.28u ps=34.88u
XRPP vdd pa_p vss rppd w=0.5u l=60u b=0 $ 31 kOhm, latch slope of 3 mV/deg at ss_cold, pa still 0.65 V at ff_hot
XRPN vdd pa_n vss rppd w=0.5u l=60u b=0
Cw_ptail ptail vss 2f
Cw_pa_p pa_p vss 2f
Cw_pa_n pa_n vss 2f

* NMOS input pair, inputs rest a few hundred mV below vdd
XMT tail strobe vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ tail switch, sets the current
XM1 p1 pa_p tail vss sg13_lv_nmos w=4u l=0.5u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u $ 2 um2 each, 4 mV pair offset divided by the preamplifier
XM2 p2 pa_n tail vss sg13_lv_nmos w=4u l=0.5u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
Cw_tail tail vss 1f
Cw_p1 p1 vss 1f
Cw_p2 p2 vss 1f

* regeneration
XM3 outn outp p1 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XM4 outp outn p2 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XM5 outn outp vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XM6 outp outn vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Cw_outp outp vss 1f
Cw_outn outn vss 1f

* precharge high while strobe is low
XMR1 p1 strobe vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMR2 p2 strobe vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMR3 outn strobe vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMR4 outp strobe vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* buffer the outputs
* The inverters keep the latch state off the regeneration nodes, which would
* otherwise favour the previous decision by a few mV.
XMSP set outn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMSN set outn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMRP rst outp vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMRN rst outp vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
Cw_set set vss 1f
Cw_rst rst vss 1f

* NOR set-reset latch, set rises when dc_p is higher
XMA1 na rst vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMA2 comp compb na vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMA3 comp rst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMA4 comp compb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMB1 nb set vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMB2 compb comp nb vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMB3 compb set vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMB4 compb comp vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
Cw_na na vss 1f
Cw_nb nb vss 1f
Cw_comp comp vss 1f
Cw_compb compb vss 1f
.ends comparator
