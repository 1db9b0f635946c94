* Buffer gain, output match, input capacitance and headroom
.options method=gear reltol=1e-4

Vdd vdd 0 {vdd}
Vdd0 vdd0 0 {vdd}
Vcm vcm 0 {0.76 * vdd}

* real bias reference, one core output per buffer, the others into diodes
Xref vdd 0 ib0 ib1 nb2 ib2 ib3 nb5 bias
XD2 nb2 nb2 0 0 sg13_lv_nmos w=2u l=0.5u
XD5 nb5 nb5 0 0 sg13_lv_nmos w=2u l=0.5u

* gain from the network's R0 sources, own supply for the current
Vp0 sp0 vcm dc 0 ac 0.5
Vn0 sn0 vcm dc 0 ac 0.5 180
Rp0 sp0 inp0 120
Rn0 sn0 inn0 120
X0 inp0 inn0 out0 vdd0 0 ib0 buffer
Rl0 out0 0 50

* output match, inputs terminated in R0
Rp1 vcm inp1 120
Rn1 vcm inn1 120
X1 inp1 inn1 out1 vdd 0 ib1 buffer
Vo1 so1 0 dc 0 ac 1
Ro1 so1 out1 50

* input admittance per side, inputs driven in antiphase
Rp2 vcm inp2 100k
Rn2 vcm inn2 100k
Ip2 0 inp2 dc 0 ac 1
In2 0 inn2 dc 0 ac 1 180
X2 inp2 inn2 out2 vdd 0 ib2 buffer
Rl2 out2 0 50

* input admittance of in_p with in_n held
Vn3 inn3 vcm dc 0
Rp3 vcm inp3 100k
Ip3 0 inp3 dc 0 ac 1
X3 inp3 inn3 out3 vdd 0 ib3 buffer
Rl3 out3 0 50

.control
set units=degrees

* headroom of every biased device
op
let margin = 1
foreach dev xmr xmm xmr2 xmor xm1 xm2 xm3 xm4 xmon xmcn
  let m = @n.x0.{$dev}.nsg13_lv_nmos[vds] - @n.x0.{$dev}.nsg13_lv_nmos[vdss]
  echo "margin $dev $&m"
  if m < margin
    let margin = m
  end
end
foreach dev xmpb xmp2 xmpo2 xmpd xmpo
  let m = @n.x0.{$dev}.nsg13_lv_pmos[vds] - @n.x0.{$dev}.nsg13_lv_pmos[vdss]
  echo "margin $dev $&m"
  if m < margin
    let margin = m
  end
end
let sat_margin_mv = margin * 1e3
echo "sat_margin_mv = $&sat_margin_mv"

* supply current from a transient
tran 0.1n 20n
let ibuf_ma = -i(Vdd0)[length(time) - 1] * 1e3
echo "buffer_ma = $&ibuf_ma"

* gain into 50 ohm and output match over the band
ac lin 21 2.3g 2.5g
let k = 10
let av = v(out0)[k] / (v(inp0)[k] - v(inn0)[k])
let gain = abs(av)
let gain_db = db(av)
let gain_phase_deg = ph(av)
echo "gain = $&gain"
echo "gain_db = $&gain_db"
echo "gain_phase_deg = $&gain_phase_deg"
let s22 = 2 * v(out1) - 1
let s22_max_db = vecmax(db(s22))
echo "s22_max_db = $&s22_max_db"

* input admittance per side to the differential virtual ground, termination included
let omega = 2 * pi * frequency[k]
let yin = 2 / (v(inp2)[k] - v(inn2)[k])
let rin = 1 / real(yin)
let cin_ff = imag(yin) / omega * 1e15
echo "in_r_ohm = $&rin"
echo "cin_ff = $&cin_ff"
let yse = 1 / v(inp3)[k]
let cin_single_ff = imag(yse) / omega * 1e15
echo "cin_single_ff = $&cin_single_ff"
.endc
.end
