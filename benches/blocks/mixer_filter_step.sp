* Filter settling after a step
vsup vdd 0 {vdd}
vsp sp 0 pwl(0 0 1n 0 1.01n 10m)
vsn sn 0 0
rsp sp if_p 3.3k
rsn sn if_n 3.3k
xflt if_p if_n dc_p dc_n 0 rc_filter

.options method=gear reltol=1e-4
.control
tran 10p 40n 0
let vd = v(dc_p) - v(dc_n)
meas tran t98 when vd=9.8m rise=1
let settle_ns = (t98 - 1.01n) * 1e9
echo "filter_settle_2pct_ns = $&settle_ns"
.endc
.end
