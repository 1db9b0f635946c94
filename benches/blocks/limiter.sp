* Limiter gain, current and input capacitance
vsup vdd 0 {vdd}
ibias vdd ib 50u

* drive at 5 mV peak differential through 50 ohm per side
vinp sp 0 dc 0 sin(0 2.5m 2.4g) ac 1
vinn sn 0 dc 0 sin(0 -2.5m 2.4g)
rsp sp in_p 50
rsn sn in_n 50
xlim in_p in_n out_p out_n vdd 0 ib 0 limiter
cloadp out_p 0 15f
cloadn out_n 0 15f

.options method=gear reltol=1e-4
.control
ac lin 1 2.4g 2.4g
let cin = imag(i(vinp))/(2*pi*2.4e9)
let cin_ff = -cin*1e15
echo "cin_ff = $&cin_ff"
tran 2p 20n 0
let vd = v(out_p)-v(out_n)
meas tran vmax max vd from=16n to=20n
meas tran vmin min vd from=16n to=20n
meas tran isup avg i(vsup) from=16n to=20n
let amp = (vmax-vmin)/2
let isup_ma = -isup*1e3
echo "out_amp_5mv = $&amp"
echo "isup_ma = $&isup_ma"
alter @vinp[sin] = [ 0 17m 2.4g ]
alter @vinn[sin] = [ 0 -17m 2.4g ]
tran 2p 20n 0
let vd = v(out_p)-v(out_n)
meas tran vmax max vd from=16n to=20n
meas tran vmin min vd from=16n to=20n
let amp = (vmax-vmin)/2
echo "out_amp_34mv = $&amp"
.endc
.end
