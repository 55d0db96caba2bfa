* gmc_lpf stand-in for the start-up bench test: every probed inner node charges from VDD through R into 1 pF
.subckt gmc_lpf IN_P IN_N OUT_P OUT_N VDD VSS
R_VDDF VDD VDDF {tau_r}
C_VDDF VDDF VSS 1p
R_PASS VDD PASS_GATE {tau_r}
C_PASS PASS_GATE VSS 1p
R_LOCK VDD LOCK_OUT {tau_r}
C_LOCK LOCK_OUT VSS 1p
R_N1_P VDD N1_P {tau_r}
C_N1_P N1_P VSS 1p
R_N1_N VDD N1_N {tau_r}
C_N1_N N1_N VSS 1p
R_GATE_P VDD GATE_P {tau_r}
C_GATE_P GATE_P VSS 1p
R_GATE_N VDD GATE_N {tau_r}
C_GATE_N GATE_N VSS 1p

* The outputs follow VDD at once
R_OUT_P VDD OUT_P 1
R_OUT_N VDD OUT_N 1
.ends gmc_lpf
