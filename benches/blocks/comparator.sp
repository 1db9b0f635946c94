* Comparator decisions at +/-2 mV and current
vsup vdd 0 {vdd}

* inputs near vdd - 0.25 V, where the filter outputs rest
vinp dc_p 0 pwl(0 {vdd-0.249} 30n {vdd-0.249} 31n {vdd-0.251} 55n {vdd-0.251} 56n {vdd-0.249})
vinn dc_n 0 pwl(0 {vdd-0.251} 30n {vdd-0.251} 31n {vdd-0.249} 55n {vdd-0.249} 56n {vdd-0.251})
vstb strobe 0 pulse(0 {vdd} 20n 50p 50p 12.45n 25n)
xcmp dc_p dc_n strobe comp vdd 0 comparator
ccomp comp 0 5f

.options method=gear reltol=1e-4
.control
tran 5p 80n 0
meas tran c1 find v(comp) at=29n
meas tran c2 find v(comp) at=54n
meas tran c3 find v(comp) at=79n
meas tran iavg avg i(vsup) from=20n to=70n
meas tran vs find v(vdd) at=29n
let ok = 0
if (c1 > 0.8*vs) & (c2 < 0.2*vs) & (c3 > 0.8*vs)
  let ok = 1
end
let iavg_ma = -iavg*1e3
echo "comp_plus_2mv_v = $&c1"
echo "comp_minus_2mv_v = $&c2"
echo "comp_plus_2mv_again_v = $&c3"
echo "comp_decisions_ok = $&ok"
echo "comp_current_ma = $&iavg_ma"
* Pelgrom estimate for the NMOS input pair, W = 4 um, L = 0.5 um, 2.2 mV um per device
let sigma_mv = sqrt(2) * 2.2 / sqrt(4 * 0.5)
echo "comp_offset_sigma_mv = $&sigma_mv"
.endc
.end
