ppf3 ac bench: 100 ohm differential source into 100 fF per output

* Source: 50 ohm from each input to +Vs/2 and -Vs/2, Vs = 1 V
vsp sp 0 dc 0 ac 0.5
vsn sn 0 dc 0 ac 0.5 180
rsp sp IN_P 50
rsn sn IN_N 50

xdut IN_P IN_N I_P I_N Q_P Q_N 0 ppf3

* Loads
cip I_P 0 100f
cin I_N 0 100f
cqp Q_P 0 100f
cqn Q_N 0 100f

.control
set num_threads=1
* 0.95 GHz to 2.15 GHz in 10 MHz steps, so 1.5 GHz is a point of its own
ac lin 121 0.95e9 2.15e9

let vi = v(I_P) - v(I_N)
let vq = v(Q_P) - v(Q_N)
let ratio = vi / vq

* Amplitude error and signed phase error of V_I against V_Q
let amp = mag(ratio)
let amp_db = 20 * log10(amp)
let phase_deg = 180 / pi * ph(-1 * j(ratio))
let amp_imbalance_db = vecmax(abs(amp_db))
let phase_error_deg = vecmax(abs(phase_deg))

* Image rejection with an ideal LO, from the Ka-band paper's equation 5
let cos_err = cos(pi / 180 * phase_deg)
let irr = 10 * log10((amp * amp + 2 * amp * cos_err + 1) / (amp * amp - 2 * amp * cos_err + 1))
let irr_min_dbc = vecmin(irr)

* Loss at 1.5 GHz (point 55) against the open-circuit source voltage
let at = 55
let fcheck = real(frequency[at])
if abs(fcheck - 1.5e9) > 1
  echo "ppf3_ac: point $&at is not 1.5 GHz"
  quit 1
end
let vmin = (mag(vi[at]) + mag(vq[at]) - abs(mag(vi[at]) - mag(vq[at]))) / 2
let loss_db = -20 * log10(vmin)

print amp_imbalance_db
print phase_error_deg
print irr_min_dbc
print loss_db

* Curves for the datasheet, one file per run folder
set wr_singlescale
set wr_vecnames
wrdata ppf3_ac_curves.txt amp_db phase_deg
.endc

.end
