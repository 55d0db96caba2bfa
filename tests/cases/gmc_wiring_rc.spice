* gmc_lpf, extracted by Magic with wire resistance
.subckt gmc_lpf IN_P IN_N OUT_P OUT_N VDD VSS
X0 GATE_P__label7xt0 IN_P__label1xt0 cap_cmim l=18u w=18u
X1 GATE_P__label7xt1 INPUT_BIAS__label9xt0 VSS__label0xt3 rppd l=1100u w=0.5u b=0 postsim=1
X2 GATE_N.t0 IN_N.t0 cap_cmim l=18u w=18u
X3 GATE_N.t1 INPUT_BIAS__label9xt1 VSS__label0xt4 rppd l=1100u w=0.5u b=0 postsim=1
X4 N1_P__label3xt0 GATE_P__label7xt2 VSS__label0xt5 VSS__label0xt5 sg13_lv_nmos ad=1.2p pd=6.4u as=1.4p
+ ps=7.2u w=37.5u l=0.13u ng=19
X5 N1_P__label3xt1 GATE_P__label7xt3 VDDF__label8xt0 VDDF__label8xt0 sg13_lv_pmos w=41.25u l=0.13u ng=21
X6 N1_N.t0 GATE_N.t2 VSS__label0xt6 VSS__label0xt6 sg13_lv_nmos w=37.5u l=0.13u ng=19
X7 N1_N.t1 GATE_N.t3 VDDF__label8xt1 VDDF__label8xt1 sg13_lv_pmos w=41.25u l=0.13u ng=21
X8 OUT_P__label5xt0 N1_P__label3xt2 VSS__label0xt7 VSS__label0xt7 sg13_lv_nmos w=37.5u l=0.13u ng=19
X9 OUT_P__label5xt1 N1_P__label3xt3 VDDF__label8xt2 VDDF__label8xt2 sg13_lv_pmos w=41.25u l=0.13u ng=21
X10 OUT_N__label6xt0 N1_N.t2 VSS__label0xt8 VSS__label0xt8 sg13_lv_nmos w=37.5u l=0.13u ng=19
X11 OUT_N__label6xt1 N1_N.t3 VDDF__label8xt3 VDDF__label8xt3 sg13_lv_pmos w=41.25u l=0.13u ng=21
Rw0 GATE_P GATE_P__label7xt0 1.25
Rw1 GATE_P__label7xt0 GATE_P__label7xn4 3.5
Rw2 N1_P N1_P__label3xt0 0.75
Rw3 N1_P__label3xt0 N1_P__label3xn12 2.25
Rw4 N1_N N1_N.t0 0.75
Rw5 N1_N.t0 N1_N.n12 2.25
Rw6 OUT_P OUT_P__label5xt0 0.5
Rw7 OUT_N OUT_N__label6xt0 0.5
Rw8 VSS VSS__label0xt3 1.5
Cw0 GATE_P__label7xt0 VSS 5e-15
Cw1 GATE_P__label7xn4 VSS__label0xt3 3.5e-15
Cw2 IN_P__label1xt0 GATE_P__label7xt1 3e-15
Cw3 GATE_N.t0 VSS 9.25e-15
Cw4 GATE_N.t1 IN_N.t0 3e-15
Cw5 N1_P__label3xt0 VSS 6e-15
Cw6 N1_P__label3xn12 VSS__label0xt5 4e-15
Cw7 N1_P.t3 N1_N__label4xt1 2e-15
Cw8 N1_P__label3xt0 OUT_P__label5xt0 1.5e-15
Cw9 VDDF__label8xt2 N1_P 1.5e-15
Cw10 N1_P__label3xt0 N1_P__label3xn12 8e-16
Cw11 N1_N.n12 0 11e-15
Cw12 N1_N.t1 OUT_N__label6xt1 1.5e-15
Cw13 N1_N VDDF__label8xt3 2e-15
Cw14 OUT_P__label5xt0 VSS 3.25e-15
Cw15 OUT_P__label5xt1 VSS 3e-15
Cw16 OUT_P OUT_N.t2 2e-15
Cw17 OUT_N__label6xt0 VSS 7e-15
Cw18 N1_P_TAP__label3xt9 VSS 40e-15
Cw19 VDDF__label8xt0 VSS 512e-15
Rfloat0 net_70_98_41_28 0 1e15
.ends gmc_lpf
