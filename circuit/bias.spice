.subckt bias VDD VSS VBT VK1 VK2 VBN

* constant-gm core
xref VBT VBT VDD VDD sg13_hv_pmos w=10u l=1u ; tail unit replica at 12.8 uA, gives VBT
xgm1 VBN VBT degen VDD sg13_hv_pmos w=10u l=1u ; gm device, four tail units for a ratio of 4
xgm2 VBN VBT degen VDD sg13_hv_pmos w=10u l=1u ; gm device unit
xgm3 VBN VBT degen VDD sg13_hv_pmos w=10u l=1u ; gm device unit
xgm4 VBN VBT degen VDD sg13_hv_pmos w=10u l=1u ; gm device unit
* The reference runs 30% above the first cut, so that the slew current at ss_cold also covers a
* SAR DAC that comes back holding the previous sample.
xres VDD degen VSS rppd w=1u l=33.7u b=0 ; about 8.7 kohm, trimmed for 12.8 uA in a tail unit at 1.1 V
xcore_cas VBT VK2 core_foot VSS sg13_hv_nmos w=19u l=1u ; ota cascode density, 160u at 105 uA
xcore_sink core_foot VBN VSS VSS sg13_hv_nmos w=26.7u l=4u ; same as the sink replica
xbn_cas VBN VK2 bn_foot VSS sg13_hv_nmos w=19u l=1u ; ota cascode density, 160u at 105 uA
xbn_sink bn_foot VBN VSS VSS sg13_hv_nmos w=26.7u l=4u ; 384u sink at 182 uA scaled to 12.8 uA

* nmos cascode gate
xk2_src VK2 VBT VDD VDD sg13_hv_pmos w=10u l=1u ; tail unit, 12.8 uA
xk2_cas VK2 VK2 k2_mid VSS sg13_hv_nmos w=19u l=1u ; ota cascode density, cancels the cascode vgs
xk2_tri k2_mid VK2 VSS VSS sg13_hv_nmos w=3.5u l=3u ; triode, sets sink vds about 90 mV above vdsat at tt

* pmos cascode gate
xk1_cas VK1 VK2 k1_foot VSS sg13_hv_nmos w=19u l=1u ; ota cascode density
xk1_sink k1_foot VBN VSS VSS sg13_hv_nmos w=26.7u l=4u ; same as the sink replica, 12.8 uA
xk1_pcas VK1 VK1 k1_mid VDD sg13_hv_pmos w=9.5u l=0.5u ; pmos cascode density, 80u at 105 uA
xk1_tri k1_mid VK1 VDD VDD sg13_hv_pmos w=2u l=1u ; triode, sets top source vsd about 0.1 V above vdsat

* start-up
xsu_pull kick VSS VDD VDD sg13_hv_pmos w=0.5u l=80u ; long, about 0.6 uA static
xsu_cas kick VK2 su_foot VSS sg13_hv_nmos w=4u l=1u ; sense, sinks many times the pull-up current
xsu_sense su_foot VBN VSS VSS sg13_hv_nmos w=4u l=1u ; sense, conducts only with VBN and VK2 up
xsu_kick VBT kick VSS VSS sg13_hv_nmos w=1u l=1u ; small, a brief pull on VBT is enough to start the core
.ends
