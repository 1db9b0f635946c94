* Supply current of each block at code 255
.options method=gear reltol=1e-4 rshunt=1e12
vdd vdd 0 {vdd}

* one supply branch per block
vbias vdd vdd_bias 0
vbalun vdd vdd_balun 0
vcore vdd vdd_core 0
vdac vdd vdd_dac 0
vbuf vdd vdd_buf 0
vdet vdd vdd_det 0

* analog core wired as in the shifter, code 255, detector clocked
vrf src 0 dc 0 sin(0 35.57m 2.4G)
rsrc src rf_in 50
cblock rf_out load 100p
rload load 0 50
vstrobe strobe 0 pulse(0 {vdd} 0 100p 100p 12.4n 25n)
vzero zero 0 0
vinv invert 0 0
XBIAS vdd_bias 0 ib_balun ib_buffer ib_dac ib_lo ib_rf ib_spare bias
XBALUN rf_in invert in_p in_n vdd_balun 0 ib_balun balun
XAP in_p in_n out_p out_n itune vdd_core 0 allpass
XDAC dvdd dvdd dvdd dvdd dvdd dvdd dvdd dvdd itune vdd_dac 0 ib_dac dac
vcode dvdd 0 {vdd}
XBUF out_p out_n rf_out vdd_buf 0 ib_buffer buffer
XDET in_p in_n out_p out_n strobe comp zero vdd_det 0 ib_lo ib_rf detector

.control
tran 20p 100n 0 20p
foreach block bias balun core dac buf det
  meas tran i_$block avg i(v$block) from=50n to=100n
end
meas tran i_all avg i(vdd) from=50n to=100n
meas tran supply find v(vdd) at=50n
let p_bias = i_bias * supply * 1000
echo "power_bias_mw = $&p_bias"
let p_balun = i_balun * supply * 1000
echo "power_balun_mw = $&p_balun"
let p_core = i_core * supply * 1000
echo "power_core_mw = $&p_core"
let p_dac = i_dac * supply * 1000
echo "power_dac_mw = $&p_dac"
let p_buf = i_buf * supply * 1000
echo "power_buf_mw = $&p_buf"
let p_det = i_det * supply * 1000
echo "power_det_mw = $&p_det"
let p = -i_all * supply * 1000
echo "power_total_mw = $&p"
.endc
.end
