* StrongARM comparator with set-reset latch
.subckt comparator dc_p dc_n strobe comp vdd vss ibias zero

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
XM1 p1 gate_p tail vss sg13_lv_nmos w=4u l=0.5u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u $ 2 um2 each, 4 mV pair offset divided by the preamplifier
XM2 p2 gate_n tail vss sg13_lv_nmos w=4u l=0.5u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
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

* offset storage ahead of the latch
* While zero is high and strobe is low the latch gates sit on the reference, so the capacitors
* follow the preamplifier output of the muted trial. They open on the strobe edge that ends it,
* and every later decision sees the preamplifier output less the stored offset.
XCSP pa_p gate_p cap_cmim w=10u l=10u $ 150 fF, 0.95 of the swing reaches the gate
XCSN pa_n gate_n cap_cmim w=10u l=10u
Cw_gate_p gate_p vss 2f
Cw_gate_n gate_n vss 2f
XRV1 vdd vref vss rppd w=0.5u l=50u b=0 $ 26 kOhm
XRV2 vref vss vss rppd w=0.5u l=143u b=0 $ 75 kOhm, reference near the preamplifier output level
XCV vref vss cap_cmim w=25u l=25u $ 0.94 pF holds the reference while both gates are released
Cw_vref vref vss 2f

* store switch drive, low while zero is high and strobe is low
XPS1 strobe_b strobe vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNS1 strobe_b strobe vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XPS2 store_b zero vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPS3 store_b strobe_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNS2 store_b zero xs vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNS3 xs strobe_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Cw_strobe_b strobe_b vss 1f
Cw_store_b store_b vss 1f
Cw_xs xs vss 1f
XSWP gate_p store_b vref vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ small, little charge on release
XSWN gate_n store_b vref vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
.ends comparator
