* Bias reference start-up on a supply ramp
.options method=gear reltol=1e-4

* supply ramp from zero over 1 us
Vdd vdd 0 pwl(0 0 100n 0 1.1u {vdd})
Vss vss 0 0

Xref vdd vss ib_balun nb_buffer ib_dac nb_lo nb_rf nb_spare bias

* consumer diodes, one leg of each core through a current probe
Vprobe ib_dac nb_dac 0
Vprobe_main ib_balun nb_balun 0
XDbalun nb_balun nb_balun vss vss sg13_lv_nmos w=2u l=0.5u ng=1
XDbuffer nb_buffer nb_buffer vss vss sg13_lv_nmos w=2u l=0.5u ng=1
XDdac nb_dac nb_dac vss vss sg13_lv_nmos w=2u l=0.5u ng=1
XDlo nb_lo nb_lo vss vss sg13_lv_nmos w=2u l=0.5u ng=1
XDrf nb_rf nb_rf vss vss sg13_lv_nmos w=2u l=0.5u ng=1
XDspare nb_spare nb_spare vss vss sg13_lv_nmos w=2u l=0.5u ng=1

.control
tran 1n 4u
let idac = i(Vprobe)
let imain = i(Vprobe_main)
let ifinal = idac[length(idac) - 1]
let mfinal = imain[length(imain) - 1]
let isupply = -i(Vdd)
let ptotal = isupply[length(isupply) - 1]
echo "startup: final currents $&ifinal A from the replica core, $&mfinal A from the main core, supply $&ptotal A"

* report no figure unless both cores have started
if (ifinal < 10e-6) | (mfinal < 10e-6)
  echo "startup: FAIL, a reference core did not start"
  quit 1
end

* find the last sample of either leg outside its 5 % window
let err = abs(idac - ifinal) - 0.05 * ifinal
let errmain = abs(imain - mfinal) - 0.05 * mfinal
let t90 = 1.0e-6
let tlast = 0
let k = 0
while k < length(err)
  if (err[k] > 0) | (errmain[k] > 0)
    let tlast = time[k]
  end
  let k = k + 1
end
let start = (tlast - t90) * 1e9
if start < 0
  let start = 0
end
echo "start_ns = $&start"
.endc
.end
