* run at ff, 1.32 V, 120 C, res bcs, cap bcs
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ff
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_ff
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_bcs
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_bcs
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_ff
.include $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_bondpad.lib
.option seed=1 
.temp 120
.param vdd=1.32
.include cells.spice
vdd VDD 0 dc {vdd}
vcm cm 0 dc {vdd/2}
vsp sp cm dc 0 ac 0.5
vsn sn cm dc 0 ac 0.5 180
rsp sp IN_P 50
rsn sn IN_N 50
xdut IN_P IN_N OUT_P OUT_N VDD 0 gmc_lpf
.param load=100f
cop OUT_P 0 {load}
con OUT_N 0 {load}
.control
set num_threads=1
op
let idd_ma = -1000 * i(vdd)
let vddf_v = v(xdut.VDDF)
let lock_error_mv = 1000 * abs(v(xdut.LOCK_OUT) - v(xdut.LOCK_CM))
let offset_mv = 1000 * (v(OUT_P) - v(OUT_N))
print idd_ma
print vddf_v
print lock_error_mv
print offset_mv
ac lin 215 10e6 2.15e9
let gain = db(v(OUT_P) - v(OUT_N))
let relative = gain - gain[0]
let ripple_db = vecmax(relative) - vecmin(relative)
print ripple_db
ac dec 50 10e6 40e9
let gain = db(v(OUT_P) - v(OUT_N))
let relative = gain - gain[0]
meas ac f3db_hz when relative=-3 fall=1
let f3db_ghz = f3db_hz / 1e9
print f3db_ghz
let phase = 180 / pi * cph(v(OUT_P) - v(OUT_N))
meas ac f0_hz when phase=-90 fall=1
let f0_ghz = f0_hz / 1e9
print f0_ghz
set wr_singlescale
set wr_vecnames
wrdata gmc_lpf_ac_curves.txt gain phase
.endc
.param vdd=1.32
.param signoff_spare0=0 signoff_spare1=0 signoff_spare2=0 signoff_spare3=0 signoff_spare4=0 signoff_spare5=0 signoff_spare6=0 signoff_spare7=0 signoff_spare8=0 signoff_spare9=0 signoff_spare10=0 signoff_spare11=0 signoff_spare12=0 signoff_spare13=0 signoff_spare14=0 signoff_spare15=0 signoff_spare16=0 signoff_spare17=0 signoff_spare18=0 signoff_spare19=0 signoff_spare20=0 signoff_spare21=0 signoff_spare22=0 signoff_spare23=0 signoff_spare24=0 signoff_spare25=0 signoff_spare26=0 signoff_spare27=0 signoff_spare28=0 signoff_spare29=0 signoff_spare30=0 signoff_spare31=0 signoff_spare32=0 signoff_spare33=0 signoff_spare34=0 signoff_spare35=0 signoff_spare36=0 signoff_spare37=0 signoff_spare38=0 signoff_spare39=0 signoff_spare40=0 signoff_spare41=0 signoff_spare42=0 signoff_spare43=0 signoff_spare44=0 signoff_spare45=0 signoff_spare46=0 signoff_spare47=0 signoff_spare48=0 signoff_spare49=0 signoff_spare50=0 signoff_spare51=0 signoff_spare52=0 signoff_spare53=0 signoff_spare54=0 signoff_spare55=0 signoff_spare56=0 signoff_spare57=0 signoff_spare58=0 signoff_spare59=0 signoff_spare60=0 signoff_spare61=0 signoff_spare62=0 signoff_spare63=0 signoff_spare64=0 signoff_spare65=0 signoff_spare66=0 signoff_spare67=0 signoff_spare68=0 signoff_spare69=0 signoff_spare70=0 signoff_spare71=0 signoff_spare72=0 signoff_spare73=0 signoff_spare74=0 signoff_spare75=0 signoff_spare76=0 signoff_spare77=0 signoff_spare78=0 signoff_spare79=0 signoff_spare80=0 signoff_spare81=0 signoff_spare82=0 signoff_spare83=0 signoff_spare84=0 signoff_spare85=0 signoff_spare86=0 signoff_spare87=0 signoff_spare88=0 signoff_spare89=0 signoff_spare90=0 signoff_spare91=0 signoff_spare92=0 signoff_spare93=0 signoff_spare94=0 signoff_spare95=0 signoff_spare96=0 signoff_spare97=0 signoff_spare98=0 signoff_spare99=0
.end
