.subckt sampler VDD VSS INP INN VREF VCMO XP XN OUTP OUTN BP BN FP FN P1E P1EB P2 P2B
+ SIP SIPB SCP SCPB SRP SRPB SIN SINB SCN SCNB SRN SRNB

* sampling capacitors, four 0.5 pF units a side, top plate on the OTA input
XCSP1 XP BP cap_cmim w=18.2u l=18.2u
XCSP2 XP BP cap_cmim w=18.2u l=18.2u
XCSP3 XP BP cap_cmim w=18.2u l=18.2u
XCSP4 XP BP cap_cmim w=18.2u l=18.2u
XCSN1 XN BN cap_cmim w=18.2u l=18.2u
XCSN2 XN BN cap_cmim w=18.2u l=18.2u
XCSN3 XN BN cap_cmim w=18.2u l=18.2u
XCSN4 XN BN cap_cmim w=18.2u l=18.2u

* feedback capacitors, two units a side, so the gain is a ratio of equal units
XCFP1 XP FP cap_cmim w=18.2u l=18.2u
XCFP2 XP FP cap_cmim w=18.2u l=18.2u
XCFN1 XN FN cap_cmim w=18.2u l=18.2u
XCFN2 XN FN cap_cmim w=18.2u l=18.2u

* phase 1 input selection, bottom plates
XSIPN BP SIP INP VSS sg13_hv_nmos w=10u l=0.45u ng=2 ; 2 pF tracks to 0.05% well inside phase 1
XSIPP BP SIPB INP VDD sg13_hv_pmos w=20u l=0.45u ng=2
XSCPN BP SCP VCMO VSS sg13_hv_nmos w=10u l=0.45u ng=2
XSCPP BP SCPB VCMO VDD sg13_hv_pmos w=10u l=0.45u ng=2
XSRPN BP SRP VREF VSS sg13_hv_nmos w=4u l=0.45u ; VREF near VDD - 1 V, carried by the pmos
XSRPP BP SRPB VREF VDD sg13_hv_pmos w=20u l=0.45u ng=2
XSINN BN SIN INN VSS sg13_hv_nmos w=10u l=0.45u ng=2
XSINP BN SINB INN VDD sg13_hv_pmos w=20u l=0.45u ng=2
XSCNN BN SCN VCMO VSS sg13_hv_nmos w=10u l=0.45u ng=2
XSCNP BN SCNB VCMO VDD sg13_hv_pmos w=10u l=0.45u ng=2
XSRNN BN SRN VREF VSS sg13_hv_nmos w=4u l=0.45u
XSRNP BN SRNB VREF VDD sg13_hv_pmos w=20u l=0.45u ng=2

* phase 2 bottom plates to VCMO, inside the loop so kept low in resistance
XB2PN BP P2 VCMO VSS sg13_hv_nmos w=20u l=0.45u ng=2
XB2PP BP P2B VCMO VDD sg13_hv_pmos w=20u l=0.45u ng=2
XB2NN BN P2 VCMO VSS sg13_hv_nmos w=20u l=0.45u ng=2
XB2NP BN P2B VCMO VDD sg13_hv_pmos w=20u l=0.45u ng=2

* top plates to VCMO on the early phase 1, small for low charge injection
XTPN XP P1E VCMO VSS sg13_hv_nmos w=2u l=0.45u
XTPP XP P1EB VCMO VDD sg13_hv_pmos w=2u l=0.45u
XTNN XN P1E VCMO VSS sg13_hv_nmos w=2u l=0.45u
XTNP XN P1EB VCMO VDD sg13_hv_pmos w=2u l=0.45u

* feedback capacitor reset, then closed around the OTA in phase 2
XRPN FP P1E VCMO VSS sg13_hv_nmos w=4u l=0.45u
XRPP FP P1EB VCMO VDD sg13_hv_pmos w=4u l=0.45u
XRNN FN P1E VCMO VSS sg13_hv_nmos w=4u l=0.45u
XRNP FN P1EB VCMO VDD sg13_hv_pmos w=4u l=0.45u
XFPN FP P2 OUTP VSS sg13_hv_nmos w=10u l=0.45u ng=2 ; in the loop, 1 pF
XFPP FP P2B OUTP VDD sg13_hv_pmos w=20u l=0.45u ng=2
XFNN FN P2 OUTN VSS sg13_hv_nmos w=10u l=0.45u ng=2
XFNP FN P2B OUTN VDD sg13_hv_pmos w=20u l=0.45u ng=2

* output short in phase 1 so the outputs cannot rail
XOSN OUTP P1E OUTN VSS sg13_hv_nmos w=10u l=0.45u ng=2
XOSP OUTP P1EB OUTN VDD sg13_hv_pmos w=20u l=0.45u ng=2

* wiring
XCXP XP VSS cparasitic c=40f
XCXN XN VSS cparasitic c=40f
XCBP BP VSS cparasitic c=30f
XCBN BN VSS cparasitic c=30f
.ends
