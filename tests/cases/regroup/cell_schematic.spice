.subckt cell VDD VSS IN OUT BIAS BIAS2
XM1 OUT IN MID VSS sg13_hv_nmos w=6u l=0.5u ng=3
XM2 MID BIAS VSS VSS sg13_hv_nmos w=8u l=1u ng=4
XM3 OUT BIAS2 VDD VDD sg13_hv_pmos w=8u l=2u ng=2
XC1 OUT VSS cap_cmim w=5u l=5u
.ends
