* load of the pair
.subckt load VDD VSS OUTP OUTN BIAS
XM3 OUTP BIAS VSS VSS sg13_hv_nmos w=10u l=2u $ sink
XM4 OUTN BIAS VSS VSS sg13_hv_nmos w=10u l=2u
XR1 VDD BIAS VSS rppd w=1u l=20u b=0
XCW OUTP VSS cparasitic c=10f
.ends
