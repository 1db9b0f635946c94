* unit RF current against its bias at the -270 degree code
XDUT rf_in rf_out inv c7 c6 c5 c4 c3 c2 c1 c0 strobe comp zero vdd 0 shifter_core
vdd vdd 0 {vdd}
vinv inv 0 0
vstrobe strobe 0 0
vzero zero 0 0
vrf src 0 dc 0 sin(0 35.57m 2.4G)
rsrc src rf_in 50
cblock rf_out load 100p
rload load 0 50
* code 17, the -270 degree code at ff_cold in the corner table
v7 c7 0 0
v6 c6 0 0
v5 c5 0 0
v4 c4 0 {vdd}
v3 c3 0 0
v2 c2 0 0
v1 c1 0 0
v0 c0 0 {vdd}
* rshunt lets the operating point converge without the transient fallback
.options method=trap reltol=1e-4 rshunt=1e12
.save @n.xdut.xap.xcore.xu1.xm1.nsg13_lv_nmos[ids] @n.xdut.xap.xcore.xu1.xm4.nsg13_lv_nmos[ids]
+ @n.xdut.xap.xcore.xu3.xm1.nsg13_lv_nmos[ids] @n.xdut.xap.xcore.xu3.xm4.nsg13_lv_nmos[ids]
* Trap at 5 ps holds unit_current_ratio within 0.1 % of trap at 2.5 ps, where gear at 10 ps read 1.8 % low.
.tran 5p 20n 0 5p
.control
run
let worst = 0
* xu1 xm1
meas tran top0 max @n.xdut.xap.xcore.xu1.xm1.nsg13_lv_nmos[ids] from=10n to=20n
meas tran bottom0 min @n.xdut.xap.xcore.xu1.xm1.nsg13_lv_nmos[ids] from=10n to=20n
meas tran bias0 avg @n.xdut.xap.xcore.xu1.xm1.nsg13_lv_nmos[ids] from=10n to=20n
let ratio = (top0 - bottom0) / 2 / bias0
echo "unit: xu1 xm1 peak RF current over bias $&ratio"
if ratio > worst
  let worst = ratio
end
* xu1 xm4
meas tran top1 max @n.xdut.xap.xcore.xu1.xm4.nsg13_lv_nmos[ids] from=10n to=20n
meas tran bottom1 min @n.xdut.xap.xcore.xu1.xm4.nsg13_lv_nmos[ids] from=10n to=20n
meas tran bias1 avg @n.xdut.xap.xcore.xu1.xm4.nsg13_lv_nmos[ids] from=10n to=20n
let ratio = (top1 - bottom1) / 2 / bias1
echo "unit: xu1 xm4 peak RF current over bias $&ratio"
if ratio > worst
  let worst = ratio
end
* xu3 xm1
meas tran top2 max @n.xdut.xap.xcore.xu3.xm1.nsg13_lv_nmos[ids] from=10n to=20n
meas tran bottom2 min @n.xdut.xap.xcore.xu3.xm1.nsg13_lv_nmos[ids] from=10n to=20n
meas tran bias2 avg @n.xdut.xap.xcore.xu3.xm1.nsg13_lv_nmos[ids] from=10n to=20n
let ratio = (top2 - bottom2) / 2 / bias2
echo "unit: xu3 xm1 peak RF current over bias $&ratio"
if ratio > worst
  let worst = ratio
end
* xu3 xm4
meas tran top3 max @n.xdut.xap.xcore.xu3.xm4.nsg13_lv_nmos[ids] from=10n to=20n
meas tran bottom3 min @n.xdut.xap.xcore.xu3.xm4.nsg13_lv_nmos[ids] from=10n to=20n
meas tran bias3 avg @n.xdut.xap.xcore.xu3.xm4.nsg13_lv_nmos[ids] from=10n to=20n
let ratio = (top3 - bottom3) / 2 / bias3
echo "unit: xu3 xm4 peak RF current over bias $&ratio"
if ratio > worst
  let worst = ratio
end
echo "unit_current_ratio_max = $&worst"
.endc
.end
