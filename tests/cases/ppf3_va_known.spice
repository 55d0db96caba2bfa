* ppf3 of ideal elements in the Verilog-A model's topology, every value known
* Each capacitor has its series resistor RC to a plate node s<stage>_c<phase>;
* s1_b0 and s1_b2 carry no shunt, because C10 and C12 already go to VSS.
.subckt ppf3 IN_P IN_N I_P I_N Q_P Q_N VSS
* stage 1
R10 IN_P s1_b0 120
RC10 s1_b0 s1_c0 0.5
C10 s1_c0 VSS 600f
R11 VSS s1_b1 110
RC11 s1_b1 s1_c1 1.5
C11 s1_c1 IN_N 580f
R12 IN_N s1_b2 125
RC12 s1_b2 s1_c2 2.0
C12 s1_c2 VSS 590f
R13 VSS s1_b3 115
RC13 s1_b3 s1_c3 0.8
C13 s1_c3 IN_P 610f
* stage 2
R20 s1_b0 s2_b0 360
RC20 s2_b0 s2_c0 3.0
C20 s2_c0 s1_b1 300f
R21 s1_b1 s2_b1 380
RC21 s2_b1 s2_c1 1.0
C21 s2_c1 s1_b2 310f
R22 s1_b2 s2_b2 370
RC22 s2_b2 s2_c2 2.5
C22 s2_c2 s1_b3 305f
R23 s1_b3 s2_b3 350
RC23 s2_b3 s2_c3 0.6
C23 s2_c3 s1_b0 295f
* stage 3
R30 s2_b0 I_P 950
RC30 I_P s3_c0 1.2
C30 s3_c0 s2_b1 200f
R31 s2_b1 Q_P 930
RC31 Q_P s3_c1 4.0
C31 s3_c1 s2_b2 195f
R32 s2_b2 I_N 960
RC32 I_N s3_c2 0.7
C32 s3_c2 s2_b3 205f
R33 s2_b3 Q_N 940
RC33 Q_N s3_c3 2.2
C33 s3_c3 s2_b0 198f
* shunts to VSS
CSH_IN_P IN_P VSS 8f
CSH_IN_N IN_N VSS 6f
CSH_s1_b1 s1_b1 VSS 15f
CSH_s1_b3 s1_b3 VSS 17f
CSH_s2_b0 s2_b0 VSS 20f
CSH_s2_b1 s2_b1 VSS 16f
CSH_s2_b2 s2_b2 VSS 14f
CSH_s2_b3 s2_b3 VSS 21f
CSH_I_P I_P VSS 5f
CSH_Q_P Q_P VSS 4f
CSH_I_N I_N VSS 6f
CSH_Q_N Q_N VSS 3f
.ends ppf3
