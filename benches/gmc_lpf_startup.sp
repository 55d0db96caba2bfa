gmc_lpf start-up bench: VDD ramps from 0 V in 1 us, and every node must reach its operating point

vdd VDD 0 dc {vdd} pwl(0 0 1u {vdd})
vcm cm 0 dc {vdd/2} pwl(0 0 1u {vdd/2})
rsp cm IN_P 50
rsn cm IN_N 50

xdut IN_P IN_N OUT_P OUT_N VDD 0 gmc_lpf

cop OUT_P 0 100f
con OUT_N 0 100f

.control
set num_threads=1

* Operating point with the full supply
op
let vddf_op = v(xdut.VDDF)
let pass_op = v(xdut.PASS_GATE)
let lock_op = v(xdut.LOCK_OUT)
let n1p_op = v(xdut.N1_P)
let n1n_op = v(xdut.N1_N)
let outp_op = v(OUT_P)
let outn_op = v(OUT_N)
let gatep_op = v(xdut.GATE_P)
let gaten_op = v(xdut.GATE_N)

* Start from zero supply; the input gates settle through the bias rppd last
tran 10n 20u
meas tran vddf_end find v(xdut.VDDF) at=20u
meas tran pass_end find v(xdut.PASS_GATE) at=20u
meas tran lock_end find v(xdut.LOCK_OUT) at=20u
meas tran n1p_end find v(xdut.N1_P) at=20u
meas tran n1n_end find v(xdut.N1_N) at=20u
meas tran outp_end find v(OUT_P) at=20u
meas tran outn_end find v(OUT_N) at=20u
meas tran gatep_end find v(xdut.GATE_P) at=20u
meas tran gaten_end find v(xdut.GATE_N) at=20u

* Largest distance from the operating point at the end, in mV
let gap = vector(9)
let gap[0] = abs(vddf_end - op1.vddf_op)
let gap[1] = abs(pass_end - op1.pass_op)
let gap[2] = abs(lock_end - op1.lock_op)
let gap[3] = abs(n1p_end - op1.n1p_op)
let gap[4] = abs(n1n_end - op1.n1n_op)
let gap[5] = abs(outp_end - op1.outp_op)
let gap[6] = abs(outn_end - op1.outn_op)
let gap[7] = abs(gatep_end - op1.gatep_op)
let gap[8] = abs(gaten_end - op1.gaten_op)
let settle_mv = 1000 * vecmax(gap)
print settle_mv
.endc

.end
