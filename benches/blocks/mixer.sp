* Mixer switch bias and on resistance
vsup vdd 0 {vdd}
vlp lo_p 0 0
vln lo_n 0 0
vrp rf_p 0 0
vrn rf_n 0 0
xmix lo_p lo_n rf_p rf_n if_p if_n vdd 0 mixer
cifp if_p 0 1p
cifn if_n 0 1p

* replica switch, gate at vg plus an assumed 0.15 V LO peak
vgate gr 0 0
vdr dr 0 10m
XMS dr gr 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

.options method=gear reltol=1e-4
.control
op
let vg = v(xmix.vg)
echo "mixer_vg_v = $&vg"
let vgon = vg + 0.15
alter vgate dc = $&vgon
op
let ron = 10m / (-i(vdr))
echo "mixer_ron_ohm = $&ron"
.endc
.end
