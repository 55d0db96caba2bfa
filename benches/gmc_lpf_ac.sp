gmc_lpf ac bench: 100 ohm differential source at VDD/2 into a capacitor on each output

* Source: 50 ohm from each input to VDD/2 + Vs/2 and VDD/2 - Vs/2, Vs = 1 V
vdd VDD 0 dc {vdd}
vcm cm 0 dc {vdd/2}
vsp sp cm dc 0 ac 0.5
vsn sn cm dc 0 ac 0.5 180
rsp sp IN_P 50
rsn sn IN_N 50

xdut IN_P IN_N OUT_P OUT_N VDD 0 gmc_lpf

* Loads, 100 fF each unless a run sets another
.param load=100f
cop OUT_P 0 {load}
con OUT_N 0 {load}

.control
set num_threads=1

* Quiescent current, the tuned supply, the lock and the output offset
op
let idd_ma = -1000 * i(vdd)
let vddf_v = v(xdut.VDDF)
let lock_error_mv = 1000 * abs(v(xdut.LOCK_OUT) - v(xdut.LOCK_CM))
let offset_mv = 1000 * (v(OUT_P) - v(OUT_N))
print idd_ma
print vddf_v
print lock_error_mv
print offset_mv

* Ripple from 10 MHz to 2.15 GHz in steps of 10 MHz, both ends included
ac lin 215 10e6 2.15e9
let gain = db(v(OUT_P) - v(OUT_N))
let relative = gain - gain[0]
let ripple_db = vecmax(relative) - vecmin(relative)
print ripple_db

* -3 dB point against the gain at 10 MHz, the first point: the first fall through -3 dB
ac dec 50 10e6 40e9
let gain = db(v(OUT_P) - v(OUT_N))
let relative = gain - gain[0]
meas ac f3db_hz when relative=-3 fall=1
let f3db_ghz = f3db_hz / 1e9
print f3db_ghz

* f0 where the phase passes -90 deg
let phase = 180 / pi * cph(v(OUT_P) - v(OUT_N))
meas ac f0_hz when phase=-90 fall=1
let f0_ghz = f0_hz / 1e9
print f0_ghz

* Curves for the datasheet, one file per run folder
set wr_singlescale
set wr_vecnames
wrdata gmc_lpf_ac_curves.txt gain phase
.endc

.end
