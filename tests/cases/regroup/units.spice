.subckt units_flat D G VSS
C0 D G 1f
.ends
