* power at the code that draws most
.include netlists/allpass.spice
.include netlists/detector.spice
.include netlists/shifter_core.spice
* rshunt lets the operating point converge without the transient fallback
.options method=gear reltol=1e-4 rshunt=1e12

vdd vdd 0 {vdd}
vrf src 0 dc 0 sin(0 35.57m 2.4G)
rsrc src rf_in 50
cblock rf_out load 100p
rload load 0 50
vstrobe strobe 0 pulse(0 {vdd} 0 100p 100p 12.4n 25n)
vzero zero 0 0
vinv invert 0 pwl(0 0 150n 0 150.1n {vdd})
vc7 code7 0 {vdd}
vc6 code6 0 {vdd}
vc5 code5 0 {vdd}
vc4 code4 0 {vdd}
vc3 code3 0 {vdd}
vc2 code2 0 {vdd}
vc1 code1 0 {vdd}
vc0 code0 0 {vdd}
XDUT rf_in rf_out invert code7 code6 code5 code4 code3 code2 code1 code0 strobe comp zero vdd 0 shifter_core

.tran 20p 300n 0 20p
.control
run
meas tran i0 avg i(vdd) from=100n to=150n
meas tran i1 avg i(vdd) from=250n to=300n
meas tran supply find v(vdd) at=100n
let p0 = -i0 * supply * 1000
let p1 = -i1 * supply * 1000
let pmax = p0
if p1 > p0
  let pmax = p1
end
echo "power_mw = $&pmax"
echo "power_invert0_mw = $&p0"
echo "power_invert1_mw = $&p1"
.endc
.end
