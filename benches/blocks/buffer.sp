* Buffer gain, output match, input capacitance and stability
.options method=gear reltol=1e-4

Vdd vdd 0 {vdd}
Vdd0 vdd0 0 {vdd}

* real bias reference, spare outputs into diodes
Xref vdd 0 nb0 ib0 nb2 nb3 nb4 nb5 bias
XD0 nb0 nb0 0 0 sg13_lv_nmos w=2u l=0.5u
XD2 nb2 nb2 0 0 sg13_lv_nmos w=2u l=0.5u
XD3 nb3 nb3 0 0 sg13_lv_nmos w=2u l=0.5u
XD4 nb4 nb4 0 0 sg13_lv_nmos w=2u l=0.5u
XD5 nb5 nb5 0 0 sg13_lv_nmos w=2u l=0.5u

* gain from R0 sources, own supply for the current
Vp0 sp0 0 dc 0.75 ac 0.5
Vn0 sn0 0 dc 0.75 ac -0.5
Rp0 sp0 inp0 100
Rn0 sn0 inn0 100
X0 inp0 inn0 out0 vdd0 0 ib0 buffer
Rl0 out0 0 50

* output match, inputs terminated in R0
Vp1 sp1 0 dc 0.75
Vn1 sn1 0 dc 0.75
Rp1 sp1 inp1 100
Rn1 sn1 inn1 100
X1 inp1 inn1 out1 vdd 0 ib1 buffer
Ib1 vdd ib1 50u
Vo1 so1 0 dc 0 ac 1
Ro1 so1 out1 50

* input admittance of in_p with in_n held
Vn2 inn2 0 dc 0.75
Rp2 inp2 inn2 1meg
Ip2 0 inp2 dc 0 ac 1
X2 inp2 inn2 out2 vdd 0 ib2 buffer
Ib2 vdd ib2 50u
Rl2 out2 0 50

.control
set units=degrees

* supply current from a transient
tran 0.1n 20n
let ibuf_ma = -i(Vdd0)[length(time) - 1] * 1e3
echo "buffer_ma = $&ibuf_ma"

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
let yin = 1 / v(inp2)[k]
let cin_ff = imag(yin) / (2 * pi * frequency[k]) * 1e15
echo "cin_ff = $&cin_ff"
.endc
.end
