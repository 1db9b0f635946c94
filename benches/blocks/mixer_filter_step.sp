* Filter settling after a step, and the reset pulse
vsup vdd 0 {vdd}

* step of 10 mV at the mixer common mode, through the mixer output resistance
vsp sp 0 pwl(0 {vdd-0.3} 1n {vdd-0.3} 1.01n {vdd-0.29})
vsn sn 0 {vdd-0.3}
rsp sp if_p 10k
rsn sn if_n 10k
vstb strobe 0 pulse(0 {vdd} 40n 100p 100p 12.4n 25n)
xflt if_p if_n dc_p dc_n strobe vdd 0 rc_filter

.options method=gear reltol=1e-4
.control
tran 10p 75n 0
let vd = v(dc_p) - v(dc_n)

* settle with the reset still off
meas tran t98 when vd=9.8m rise=1
let settle_ns = (t98 - 1.01n) * 1e9
echo "filter_settle_2pct_ns = $&settle_ns"

* reset on the first strobe at 40 ns
let vh = 0.5 * v(vdd)
meas tran tfall when v(xflt.rst_b)=vh fall=1
meas tran trise when v(xflt.rst_b)=vh rise=1
meas tran vbefore find vd at=40n
meas tran vlow min vd from=40n to=50n
meas tran t98 when vd=9.8m rise=1 td=45n
let start_ns = (tfall - 40.05n) * 1e9
let width_ns = (trise - tfall) * 1e9
let depth = vlow / vbefore
let resettle_ns = (t98 - 40.05n) * 1e9
echo "reset_start_ns = $&start_ns"
echo "reset_width_ns = $&width_ns"
echo "reset_residue_fraction = $&depth"
echo "resettle_2pct_after_strobe_ns = $&resettle_ns"
.endc
.end
