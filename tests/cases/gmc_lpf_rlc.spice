* gmc_lpf stand-in for the bench tests: a series R-L into C on each side, f0 3 GHz and Q 0.85 with the bench's 50 ohm and 100 fF
.subckt gmc_lpf IN_P IN_N OUT_P OUT_N VDD VSS
R_P IN_P MID_P 158
L_P MID_P OUT_P 9.381591n
C_P OUT_P VSS 200f
R_N IN_N MID_N 158
L_N MID_N OUT_N 9.381591n
C_N OUT_N VSS 200f

* 1 kohm from VDD to VSS, VDDF at nine tenths of VDD
R_TOP VDD VDDF 100
R_BOTTOM VDDF VSS 900
.ends gmc_lpf
