inverter on a 0.85 V tuned supply, input at its balance point and at the source common mode
* Run with the kit's cornerMOSlv.lib section mos_tt added after this title line and
* psp103.osdi loaded from a .spiceinit in the run folder.

vt vt 0 dc 0.85
vin in 0 dc 0.6 ac 1
xn out in 0 0 sg13_lv_nmos w=2u l=0.13u
xp out in vt vt sg13_lv_pmos w=4u l=0.13u
vout out vo dc 0
vo vo 0 dc 0.43

* Same bias on the NMOS and the PMOS alone, for the split of gm
xn2 on in 0 0 sg13_lv_nmos w=2u l=0.13u
von on vo dc 0
xp2 op in vt vt sg13_lv_pmos w=4u l=0.13u
vop op vo dc 0

.control
set num_threads=1
foreach vi 0.43 0.60 0.66
  alter vin dc=$vi
  op
  echo "vin = $vi"
  print i(vout) i(von) i(vop)
  ac lin 1 1e6 1e6
  print mag(i(vout)) mag(i(von)) mag(i(vop))
end
.endc
.end
