* run at tt, 1.2 V, 27 C
.temp 27
.include cells.spice
vsp sp 0 dc 0 ac 0.5
vsn sn 0 dc 0 ac 0.5 180
rsp sp IN_P 50
rsn sn IN_N 50
xdut IN_P IN_N I_P I_N Q_P Q_N 0 ppf3
cip I_P 0 100f
cin I_N 0 100f
cqp Q_P 0 100f
cqn Q_N 0 100f
.control
set num_threads=1
ac lin 3 1e9 2e9
.endc
.end
