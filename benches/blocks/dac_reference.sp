* Tuning DAC reference and output current
vdd vdd 0 {vdd}

* bias outputs into fixed levels, the DAC reference through a meter
xbias vdd 0 nbalun nbuffer ndac_m nlo nrf nspare bias
vmeter ndac_m ndac 0
vbalun nbalun 0 0.7
vbuffer nbuffer 0 0.7
vlo nlo 0 0.7
vrf nrf 0 0.7
vspare nspare 0 0.7

* DAC at code 181 into the tuning mirror's level
vc7 c7 0 {vdd}
vc6 c6 0 0
vc5 c5 0 {vdd}
vc4 c4 0 {vdd}
vc3 c3 0 0
vc2 c2 0 {vdd}
vc1 c1 0 0
vc0 c0 0 {vdd}
xdac c7 c6 c5 c4 c3 c2 c1 c0 iout vdd 0 ndac dac
vout vout 0 0.7
vdac vout iout 0

.control
op
let reference_ua = i(vmeter)*1e6
let code181_ua = i(vdac)*1e6
let spare_ua = i(vspare)*1e6
let supply_ua = -i(vdd)*1e6
echo "reference_ua = $&reference_ua"
echo "code181_ua = $&code181_ua"
echo "spare_ua = $&spare_ua"
echo "supply_ua = $&supply_ua"
.endc
.end
