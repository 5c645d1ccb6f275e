.subckt pair VDD VSS INP INN OUTP OUTN
XM1 OUTP INP TAIL VDD sg13_hv_pmos w=30u l=0.5u ng=3 ; input unit
XM2 OUTN INN TAIL VDD sg13_hv_pmos w=30u
+ l=0.5u ng=3
XC1 OUTP OUTN cap_cmim w=8u l=8u
.ends
