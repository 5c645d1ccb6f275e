.subckt units D G VSS
XB D G VSS VSS sg13_hv_nmos w=2u l=0.5u ng=2
XA D G VSS VSS sg13_hv_nmos w=4u l=0.5u ng=4
.ends
