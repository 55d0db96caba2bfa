* gmc_lpf, extracted by Magic
.subckt gmc_lpf IN_P IN_N OUT_P OUT_N VDD VSS
X0 GATE_P IN_P cap_cmim l=18u w=18u
X1 GATE_P INPUT_BIAS VSS rppd l=1100u w=0.5u
X2 GATE_N IN_N cap_cmim l=18u w=18u
X3 GATE_N INPUT_BIAS VSS rppd l=1100u w=0.5u
X4 N1_P GATE_P VSS VSS sg13_lv_nmos ad=1.2p pd=6.4u as=1.4p ps=7.2u w=37.5u l=0.13u ng=19
X5 N1_P GATE_P VDDF VDDF sg13_lv_pmos ad=1.3p pd=7u as=1.5p ps=7.8u w=41.25u l=0.13u ng=21
X6 N1_N GATE_N VSS VSS sg13_lv_nmos w=37.5u l=0.13u ng=19
X7 N1_N GATE_N VDDF VDDF sg13_lv_pmos w=41.25u l=0.13u ng=21
X8 OUT_P N1_P VSS VSS sg13_lv_nmos w=37.5u l=0.13u ng=19
X9 OUT_P N1_P VDDF VDDF sg13_lv_pmos w=41.25u l=0.13u ng=21
X10 OUT_N N1_N VSS VSS sg13_lv_nmos w=37.5u l=0.13u ng=19
X11 OUT_N N1_N VDDF VDDF sg13_lv_pmos w=41.25u l=0.13u ng=21
C0 GATE_P VSS 8.5f
C1 IN_P GATE_P 3f
C2 VSS GATE_N 9.25f
C3 GATE_N IN_N 3f
C4 N1_P VSS 10f
C5 N1_P N1_N 2f
C6 N1_P OUT_P 1.5f
C7 VDDF N1_P 1.5f
C8 N1_N VSS 11f
C9 N1_N OUT_N 1.5f
C10 N1_N VDDF 2f
C11 OUT_P VSS 6.25f
C12 OUT_P OUT_N 2f
C13 OUT_N VSS 7f
C14 N1_P_TAP VSS 40f
C15 VDDF VSS 512f
C16 INPUT_BIAS VSS 4.75f
.ends gmc_lpf
.end
