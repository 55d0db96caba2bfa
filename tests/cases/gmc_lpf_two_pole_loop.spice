* gmc_lpf stand-in for the loop-gain test: VDDF follows -100 times VDDF_SENSE through poles at 1 MHz and 50 MHz
.subckt gmc_lpf IN_P IN_N OUT_P OUT_N VDD VSS
E_GAIN FIRST VSS VDDF_SENSE VSS -100
R_FIRST FIRST POLE1 1k
C_FIRST POLE1 VSS 159.154943p
E_BUFFER SECOND VSS POLE1 VSS 1
R_SECOND SECOND VDDF 1k
C_SECOND VDDF VSS 3.18309886p
R_LOAD_P IN_P OUT_P 1k
R_LOAD_N IN_N OUT_N 1k
R_SUPPLY VDD VSS 1k
.ends gmc_lpf
