* ppf3 reversed: written from diequad.spice.ppf_netlist(first_cut()) with each cap_cmim
* moved from a(i+1) to a(i-1), so the capacitors join the phases in the opposite sense
.subckt ppf3 IN_P IN_N I_P I_N Q_P Q_N VSS
* stage 1: R 107.9 ohm with stacks and wires, C 599.9 fF
XR10 IN_P s1_b0 VSS rppd w=2.600u l=0.780u
XR11 VSS s1_b1 VSS rppd w=2.600u l=0.780u
XR12 IN_N s1_b2 VSS rppd w=2.600u l=0.780u
XR13 VSS s1_b3 VSS rppd w=2.600u l=0.780u
XC10 s1_b0 VSS cap_cmim w=19.945u l=19.945u
XC11 s1_b1 IN_P cap_cmim w=19.945u l=19.945u
XC12 s1_b2 VSS cap_cmim w=19.945u l=19.945u
XC13 s1_b3 IN_N cap_cmim w=19.945u l=19.945u
* stage 2: R 281.8 ohm with stacks and wires, C 399.9 fF
XR20 s1_b0 s2_b0 VSS rppd w=1.500u l=1.350u
XR21 s1_b1 s2_b1 VSS rppd w=1.500u l=1.350u
XR22 s1_b2 s2_b2 VSS rppd w=1.500u l=1.350u
XR23 s1_b3 s2_b3 VSS rppd w=1.500u l=1.350u
XC20 s2_b0 s1_b3 cap_cmim w=16.275u l=16.275u
XC21 s2_b1 s1_b0 cap_cmim w=16.275u l=16.275u
XC22 s2_b2 s1_b1 cap_cmim w=16.275u l=16.275u
XC23 s2_b3 s1_b2 cap_cmim w=16.275u l=16.275u
* stage 3: R 654.4 ohm with stacks and wires, C 300.0 fF
XR30 s2_b0 I_P VSS rppd w=1.000u l=2.265u
XR31 s2_b1 Q_P VSS rppd w=1.000u l=2.265u
XR32 s2_b2 I_N VSS rppd w=1.000u l=2.265u
XR33 s2_b3 Q_N VSS rppd w=1.000u l=2.265u
XC30 I_P s2_b3 cap_cmim w=14.090u l=14.090u
XC31 Q_P s2_b0 cap_cmim w=14.090u l=14.090u
XC32 I_N s2_b1 cap_cmim w=14.090u l=14.090u
XC33 Q_N s2_b2 cap_cmim w=14.090u l=14.090u
.ends ppf3
