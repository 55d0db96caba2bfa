v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ppf3 symbol testbench: one net per pin, and R and C loads from sg13g2_pr across each output pair} -120 -260 0 0 0.3 0.3 {}
C {ppf3.sym} 0 0 0 0 {name=x1}
C {ipin.sym} -80 -20 0 0 {name=p1 lab=in_p_net}
C {ipin.sym} -80 20 0 0 {name=p2 lab=in_n_net}
C {lab_pin.sym} 80 -40 0 1 {name=p3 sig_type=std_logic lab=i_p_net}
C {lab_pin.sym} 80 -20 0 1 {name=p4 sig_type=std_logic lab=i_n_net}
C {lab_pin.sym} 80 20 0 1 {name=p5 sig_type=std_logic lab=q_p_net}
C {lab_pin.sym} 80 40 0 1 {name=p6 sig_type=std_logic lab=q_n_net}
C {iopin.sym} 0 80 1 0 {name=p7 lab=vss_net}
C {sg13g2_pr/rppd.sym} 380 -150 0 0 {name=R1
w=1.0e-6
l=3.6e-6
model=rppd
body=vss_net
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 380 -180 0 0 {name=p8 sig_type=std_logic lab=i_p_net}
C {lab_pin.sym} 380 -120 0 0 {name=p9 sig_type=std_logic lab=i_n_net}
C {sg13g2_pr/cap_cmim.sym} 200 -150 0 0 {name=C1
model=cap_cmim
w=7.0e-6
l=7.0e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 200 -180 0 0 {name=p10 sig_type=std_logic lab=i_p_net}
C {lab_pin.sym} 200 -120 0 0 {name=p11 sig_type=std_logic lab=i_n_net}
C {sg13g2_pr/rppd.sym} 380 150 0 0 {name=R2
w=1.0e-6
l=3.6e-6
model=rppd
body=vss_net
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 380 120 0 0 {name=p12 sig_type=std_logic lab=q_p_net}
C {lab_pin.sym} 380 180 0 0 {name=p13 sig_type=std_logic lab=q_n_net}
C {sg13g2_pr/cap_cmim.sym} 200 150 0 0 {name=C2
model=cap_cmim
w=7.0e-6
l=7.0e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 200 120 0 0 {name=p14 sig_type=std_logic lab=q_p_net}
C {lab_pin.sym} 200 180 0 0 {name=p15 sig_type=std_logic lab=q_n_net}
