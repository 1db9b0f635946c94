* Balun S11, path balance and 180 degree step
.options method=gear reltol=1e-4

Vdd vdd 0 {vdd}
Vdd0 vdd0 0 {vdd}
Vcm vcm 0 0.75

* real bias reference, spare outputs into diodes
Xref vdd 0 ib0 ib1 nb2 nb3 nb4 nb5 bias
XD2 nb2 nb2 0 0 sg13_lv_nmos w=2u l=0.5u
XD3 nb3 nb3 0 0 sg13_lv_nmos w=2u l=0.5u
XD4 nb4 nb4 0 0 sg13_lv_nmos w=2u l=0.5u
XD5 nb5 nb5 0 0 sg13_lv_nmos w=2u l=0.5u

* reference state, own supply for the current
Vs0 src0 0 dc 0 ac 1
Rs0 src0 rf0 50
X0 rf0 0 op0 on0 vdd0 0 ib0 balun
Rp0 op0 vcm 100
Rn0 on0 vcm 100

* inverted state
Vs1 src1 0 dc 0 ac 1
Rs1 src1 rf1 50
X1 rf1 vdd op1 on1 vdd 0 ib1 balun
Rp1 op1 vcm 100
Rn1 on1 vcm 100

* output impedance, rf_in terminated, out_p driven by a test current
Rs2 rf2 0 50
X2 rf2 0 op2 on2 vdd 0 ib1x balun
Iref2 vdd ib1x 50u
It2 0 op2 dc 0 ac 1
Rp2 op2 vcm 100
Rn2 on2 vcm 100

.control
set units=degrees

* supply current from a transient
tran 0.1n 20n
let ibal = -i(Vdd0)[length(time) - 1]
let ibal_ma = ibal * 1e3
echo "balun_ma = $&ibal_ma"

* input match over the band
ac lin 21 2.3g 2.5g
let s11 = 2 * v(rf0) - 1
let s11db = db(s11)
let s11_max_db = vecmax(s11db)
let s11b = 2 * v(rf1) - 1
let s11b_max_db = vecmax(db(s11b))
echo "s11_max_db = $&s11_max_db"
echo "s11_inv_max_db = $&s11b_max_db"

* path gains against the available source voltage, at 2.4 GHz
let k = 10
let gcg = v(op0)[k] / 0.5
let gcs = -v(on0)[k] / 0.5
let cg_db = db(gcg)
let cs_db = db(gcs)
let path_gain_err_db = db(gcg / gcs)
let path_phase_err_deg = ph(gcg / gcs)
echo "cg_gain_db = $&cg_db"
echo "cs_gain_db = $&cs_db"
echo "path_gain_err_db = $&path_gain_err_db"
echo "path_phase_err_deg = $&path_phase_err_deg"

* differential output and the 180 degree step
let vd0 = (v(op0)[k] - v(on0)[k]) / 0.5
let vd1 = (v(op1)[k] - v(on1)[k]) / 0.5
let diff_gain_db = db(vd0)
let diff_phase_deg = ph(vd0)
let ratio = -vd1 / vd0
let step_gain_err_db = db(ratio)
let step_phase_err_deg = ph(ratio)
echo "diff_gain_db = $&diff_gain_db"
echo "diff_phase_deg = $&diff_phase_deg"
echo "step_gain_err_db = $&step_gain_err_db"
echo "step_phase_err_deg = $&step_phase_err_deg"

* output source impedance with the 100 ohm test load removed
let yout = 1 / v(op2)[k] - 0.01
let rout = 1 / real(yout)
let cout_ff = imag(yout) / (2 * pi * frequency[k]) * 1e15
echo "out_r_ohm = $&rout"
echo "out_c_ff = $&cout_ff"
.endc
.end
