* noise figure of the reference state, a .noise estimate
.include netlists/allpass.spice
.include netlists/detector.spice
.include netlists/shifter_core.spice
* rshunt lets the operating point converge without the transient fallback
.options sparse method=gear reltol=1e-4 rshunt=1e12

vdd vdd 0 {vdd}
vrf src 0 dc 0 ac 1
rsrc src rin 50
cin rin rf_in 100p
cblock rf_out load 100p
rload load 0 50
vstrobe strobe 0 0
vzero zero 0 0
vinv invert 0 0
* reference code 202 at typical
vc7 code7 0 {vdd}
vc6 code6 0 {vdd}
vc5 code5 0 0
vc4 code4 0 0
vc3 code3 0 {vdd}
vc2 code2 0 0
vc1 code1 0 {vdd}
vc0 code0 0 0
XDUT rf_in rf_out invert code7 code6 code5 code4 code3 code2 code1 code0 strobe comp zero vdd 0 shifter_core

.control
noise v(load) vrf lin 1 2.4G 2.4G
setplot noise1
* the row runs at tt alone, so the source noise is taken at 27 C
let nf = 10 * log10(inoise_spectrum^2 / (4 * 1.380649e-23 * 300.15 * 50))
echo "nf_db = $&nf"
echo "noise: a .noise estimate at 2.4 GHz; the comparator is held and not clocked"
.endc
.end
