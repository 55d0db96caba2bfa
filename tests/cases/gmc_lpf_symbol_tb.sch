v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gmc_lpf symbol testbench: one net per pin, and a cap_cmim load from sg13g2_pr on each output} -120 -260 0 0 0.3 0.3 {}
C {gmc_lpf.sym} 0 0 0 0 {name=x1}
C {ipin.sym} -80 -20 0 0 {name=p1 lab=in_p_net}
C {ipin.sym} -80 20 0 0 {name=p2 lab=in_n_net}
C {lab_pin.sym} 80 -10 0 1 {name=p3 sig_type=std_logic lab=out_p_net}
C {lab_pin.sym} 80 10 0 1 {name=p4 sig_type=std_logic lab=out_n_net}
C {iopin.sym} 0 -60 3 0 {name=p5 lab=vdd_net}
C {iopin.sym} 0 60 1 0 {name=p6 lab=vss_net}
C {sg13g2_pr/cap_cmim.sym} 240 -100 0 0 {name=C1
model=cap_cmim
w=8.0e-6
l=8.0e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 240 -130 0 0 {name=p7 sig_type=std_logic lab=out_p_net}
C {lab_pin.sym} 240 -70 0 0 {name=p8 sig_type=std_logic lab=vss_net}
C {sg13g2_pr/cap_cmim.sym} 240 100 0 0 {name=C2
model=cap_cmim
w=8.0e-6
l=8.0e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 240 70 0 0 {name=p9 sig_type=std_logic lab=out_n_net}
C {lab_pin.sym} 240 130 0 0 {name=p10 sig_type=std_logic lab=vss_net}
