.subckt sampler VDD VSS INP INN VREF VCMO XP XN OUTP OUTN PA PB PC NA NB NC
+ P1C P1CB P1O P1OB P2 P2B BO BOB BC BCB CO COB CC CCB
+ SIP SIPB SCP SCPB SRP SRPB SIN SINB SCN SCNB SRN SRNB
+ FIP FIPB FCP FCPB FRP FRPB FIN FINB FCN FCNB FRN FRNB

* group A, three 0.25 pF units a side, feedback in every gain
XCAP1 XP PA cap_cmim w=12.87u l=12.87u ; half the area of the old 0.5 pF unit
XCAP2 XP PA cap_cmim w=12.87u l=12.87u
XCAP3 XP PA cap_cmim w=12.87u l=12.87u
XCAN1 XN NA cap_cmim w=12.87u l=12.87u
XCAN2 XN NA cap_cmim w=12.87u l=12.87u
XCAN3 XN NA cap_cmim w=12.87u l=12.87u

* group B, one unit a side, feedback at gains one and two
XCBP1 XP PB cap_cmim w=12.87u l=12.87u
XCBN1 XN NB cap_cmim w=12.87u l=12.87u

* group C, eight units a side, samples in every gain
XCCP1 XP PC cap_cmim w=12.87u l=12.87u
XCCP2 XP PC cap_cmim w=12.87u l=12.87u
XCCP3 XP PC cap_cmim w=12.87u l=12.87u
XCCP4 XP PC cap_cmim w=12.87u l=12.87u
XCCP5 XP PC cap_cmim w=12.87u l=12.87u
XCCP6 XP PC cap_cmim w=12.87u l=12.87u
XCCP7 XP PC cap_cmim w=12.87u l=12.87u
XCCP8 XP PC cap_cmim w=12.87u l=12.87u
XCCN1 XN NC cap_cmim w=12.87u l=12.87u
XCCN2 XN NC cap_cmim w=12.87u l=12.87u
XCCN3 XN NC cap_cmim w=12.87u l=12.87u
XCCN4 XN NC cap_cmim w=12.87u l=12.87u
XCCN5 XN NC cap_cmim w=12.87u l=12.87u
XCCN6 XN NC cap_cmim w=12.87u l=12.87u
XCCN7 XN NC cap_cmim w=12.87u l=12.87u
XCCN8 XN NC cap_cmim w=12.87u l=12.87u

* group C phase 1 input selection
XSIPN PC SIP INP VSS sg13_hv_nmos w=10u l=0.45u ng=2 ; 2 pF tracks to 0.05% well inside phase 1
XSIPP PC SIPB INP VDD sg13_hv_pmos w=20u l=0.45u ng=2
XSCPN PC SCP VCMO VSS sg13_hv_nmos w=10u l=0.45u ng=2
XSCPP PC SCPB VCMO VDD sg13_hv_pmos w=10u l=0.45u ng=2
XSRPN PC SRP VREF VSS sg13_hv_nmos w=4u l=0.45u ; VREF up to VDD - 0.9 V, carried by the pmos
XSRPP PC SRPB VREF VDD sg13_hv_pmos w=20u l=0.45u ng=2
XSINN NC SIN INN VSS sg13_hv_nmos w=10u l=0.45u ng=2
XSINP NC SINB INN VDD sg13_hv_pmos w=20u l=0.45u ng=2
XSCNN NC SCN VCMO VSS sg13_hv_nmos w=10u l=0.45u ng=2
XSCNP NC SCNB VCMO VDD sg13_hv_pmos w=10u l=0.45u ng=2
XSRNN NC SRN VREF VSS sg13_hv_nmos w=4u l=0.45u
XSRNP NC SRNB VREF VDD sg13_hv_pmos w=20u l=0.45u ng=2

* groups A and B phase 1 selection
* the same time constant as group C at gains one and four, the reset to VCMO at gain two
XFIPAN PA FIP INP VSS sg13_hv_nmos w=4u l=0.45u ; 0.75 pF, three eighths of group C
XFIPAP PA FIPB INP VDD sg13_hv_pmos w=8u l=0.45u
XFCPAN PA FCP VCMO VSS sg13_hv_nmos w=4u l=0.45u
XFCPAP PA FCPB VCMO VDD sg13_hv_pmos w=4u l=0.45u
XFRPAN PA FRP VREF VSS sg13_hv_nmos w=2u l=0.45u
XFRPAP PA FRPB VREF VDD sg13_hv_pmos w=8u l=0.45u
XFINAN NA FIN INN VSS sg13_hv_nmos w=4u l=0.45u
XFINAP NA FINB INN VDD sg13_hv_pmos w=8u l=0.45u
XFCNAN NA FCN VCMO VSS sg13_hv_nmos w=4u l=0.45u
XFCNAP NA FCNB VCMO VDD sg13_hv_pmos w=4u l=0.45u
XFRNAN NA FRN VREF VSS sg13_hv_nmos w=2u l=0.45u
XFRNAP NA FRNB VREF VDD sg13_hv_pmos w=8u l=0.45u
XFIPBN PB FIP INP VSS sg13_hv_nmos w=1.5u l=0.45u ; 0.25 pF, one eighth of group C
XFIPBP PB FIPB INP VDD sg13_hv_pmos w=3u l=0.45u
XFCPBN PB FCP VCMO VSS sg13_hv_nmos w=1.5u l=0.45u
XFCPBP PB FCPB VCMO VDD sg13_hv_pmos w=1.5u l=0.45u
XFRPBN PB FRP VREF VSS sg13_hv_nmos w=1u l=0.45u
XFRPBP PB FRPB VREF VDD sg13_hv_pmos w=3u l=0.45u
XFINBN NB FIN INN VSS sg13_hv_nmos w=1.5u l=0.45u
XFINBP NB FINB INN VDD sg13_hv_pmos w=3u l=0.45u
XFCNBN NB FCN VCMO VSS sg13_hv_nmos w=1.5u l=0.45u
XFCNBP NB FCNB VCMO VDD sg13_hv_pmos w=1.5u l=0.45u
XFRNBN NB FRN VREF VSS sg13_hv_nmos w=1u l=0.45u
XFRNBP NB FRNB VREF VDD sg13_hv_pmos w=3u l=0.45u

* phase 2, bottom plates to the output of their side
* group A is in the loop in every gain and alone at gain four, so it keeps the old Cf switch
XAOPN PA P2 OUTP VSS sg13_hv_nmos w=10u l=0.45u ng=2 ; in the loop, 0.75 pF
XAOPP PA P2B OUTP VDD sg13_hv_pmos w=20u l=0.45u ng=2
XAONN NA P2 OUTN VSS sg13_hv_nmos w=10u l=0.45u ng=2
XAONP NA P2B OUTN VDD sg13_hv_pmos w=20u l=0.45u ng=2
XBOPN PB BO OUTP VSS sg13_hv_nmos w=4u l=0.45u ; a third of group A's switch for a third of its charge
XBOPP PB BOB OUTP VDD sg13_hv_pmos w=8u l=0.45u
XBONN NB BO OUTN VSS sg13_hv_nmos w=4u l=0.45u
XBONP NB BOB OUTN VDD sg13_hv_pmos w=8u l=0.45u
XCOPN PC CO OUTP VSS sg13_hv_nmos w=10u l=0.45u ng=2 ; gain one only, a feedback factor of 0.9 leaves margin
XCOPP PC COB OUTP VDD sg13_hv_pmos w=20u l=0.45u ng=2
XCONN NC CO OUTN VSS sg13_hv_nmos w=10u l=0.45u ng=2
XCONP NC COB OUTN VDD sg13_hv_pmos w=20u l=0.45u ng=2

* phase 2, bottom plates to VCMO, inside the loop so kept low in resistance
XCCPN PC CC VCMO VSS sg13_hv_nmos w=20u l=0.45u ng=2 ; 2 pF at every gain but one
XCCPP PC CCB VCMO VDD sg13_hv_pmos w=20u l=0.45u ng=2
XCCNN NC CC VCMO VSS sg13_hv_nmos w=20u l=0.45u ng=2
XCCNP NC CCB VCMO VDD sg13_hv_pmos w=20u l=0.45u ng=2
XBCPN PB BC VCMO VSS sg13_hv_nmos w=2.5u l=0.45u ; gain four only, one eighth of group C's switch
XBCPP PB BCB VCMO VDD sg13_hv_pmos w=2.5u l=0.45u
XBCNN NB BC VCMO VSS sg13_hv_nmos w=2.5u l=0.45u
XBCNP NB BCB VCMO VDD sg13_hv_pmos w=2.5u l=0.45u

* top plates to VCMO on the early phase 1, small for low charge injection
XTPN XP P1C VCMO VSS sg13_hv_nmos w=2u l=0.45u
XTPP XP P1CB VCMO VDD sg13_hv_pmos w=2u l=0.45u
XTNN XN P1C VCMO VSS sg13_hv_nmos w=2u l=0.45u
XTNP XN P1CB VCMO VDD sg13_hv_pmos w=2u l=0.45u

* with CDS the top plates go to the outputs instead, the same size so the injection matches
XTOPN XP P1O OUTP VSS sg13_hv_nmos w=2u l=0.45u
XTOPP XP P1OB OUTP VDD sg13_hv_pmos w=2u l=0.45u
XTONN XN P1O OUTN VSS sg13_hv_nmos w=2u l=0.45u
XTONP XN P1OB OUTN VDD sg13_hv_pmos w=2u l=0.45u

* output short in phase 1 so the outputs cannot rail, open with CDS
XOSN OUTP P1C OUTN VSS sg13_hv_nmos w=10u l=0.45u ng=2
XOSP OUTP P1CB OUTN VDD sg13_hv_pmos w=20u l=0.45u ng=2

* wiring
XCXP XP VSS cparasitic c=40f
XCXN XN VSS cparasitic c=40f
XCAPW PA VSS cparasitic c=10f
XCANW NA VSS cparasitic c=10f
XCBPW PB VSS cparasitic c=5f
XCBNW NB VSS cparasitic c=5f
XCCPW PC VSS cparasitic c=30f
XCCNW NC VSS cparasitic c=30f
.ends
