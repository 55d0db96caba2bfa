gmc_lpf loop gain: the supply loop broken at the supply of the replica and the lock's common-mode inverter
* Written for tests/test_gmc_lpf.py, which moves those two PMOS sources to VDDF_SENSE.
* The inductor closes the loop at DC and opens it for the injected signal.

vdd VDD 0 dc {vdd}
vcm cm 0 dc {vdd/2}
rsp cm IN_P 50
rsn cm IN_N 50
xdut IN_P IN_N OUT_P OUT_N VDD 0 gmc_lpf
cop OUT_P 0 100f
con OUT_N 0 100f
lbreak xdut.VDDF xdut.VDDF_SENSE 1k
cinject inject xdut.VDDF_SENSE 1
vinject inject 0 dc 0 ac 1

.control
set num_threads=1
ac dec 50 1e3 10e9
let loop = -v(xdut.VDDF) / v(xdut.VDDF_SENSE)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
let dc_gain_db = loop_db[0]
print dc_gain_db
meas ac unity_hz when loop_db=0 fall=1
meas ac unity_deg find loop_deg when loop_db=0 fall=1
let margin_deg = 180 + unity_deg
print margin_deg
.endc
.end
