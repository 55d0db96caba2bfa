ppf3 band-2 ac bench: 100 ohm differential source into 100 fF per output, 1.1 GHz to 2.5 GHz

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

* Loss at the geometric centre of the band, sqrt(1.1 GHz * 2.5 GHz)
ac lin 1 1.6583123951777e9 1.6583123951777e9
set centre_plot = $curplot
let fcentre = sqrt(1.1e9 * 2.5e9)
let fcheck = vecmax(real(frequency))
if length(frequency) <> 1 or abs(fcheck - fcentre) > 1
  echo "ppf3_band2_ac: the loss point is not the band centre"
  quit 1
end

* ngspice keeps a one-point analysis as scalars, which can't be indexed
let vi = v(I_P) - v(I_N)
let vq = v(Q_P) - v(Q_N)
let vmin = (mag(vi) + mag(vq) - abs(mag(vi) - mag(vq))) / 2
let loss_db = -20 * log10(vmin)

* 1.1 GHz to 2.5 GHz in 121 points, as the sizer sweeps a band
ac lin 121 1.1e9 2.5e9
let fcheck = real(frequency[120])
if abs(real(frequency[0]) - 1.1e9) > 1 or abs(fcheck - 2.5e9) > 1
  echo "ppf3_band2_ac: the sweep does not run from 1.1 GHz to 2.5 GHz"
  quit 1
end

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

print amp_imbalance_db
print phase_error_deg
print irr_min_dbc

* Curves, one file per run folder
set wr_singlescale
set wr_vecnames
wrdata ppf3_band2_ac_curves.txt amp_db phase_deg

setplot $centre_plot
print loss_db
.endc

.end
