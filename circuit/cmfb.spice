.subckt cmfb VDD VSS OUTP OUTN VCMO VCMFB VB VBT VK1 VK2 VBN P1 P1B P2 P2B

* divider capacitors, precharged to VCMO and VB in phase 1; two units each
XCP1 HP X cap_cmim w=8.15u l=8.15u ; 0.2 pF a side, five times the kick of the VCMFB switch
XCP2 HP X cap_cmim w=8.15u l=8.15u
XCN1 HN X cap_cmim w=8.15u l=8.15u
XCN2 HN X cap_cmim w=8.15u l=8.15u

* tracking capacitors, ratio C'/C = 0.5 for a third of the error left each cycle
XCTP OUTP VCMFB cap_cmim w=8.15u l=8.15u ; 0.1 pF, one unit
XCTN OUTN VCMFB cap_cmim w=8.15u l=8.15u

* phase 1 precharge
XS1N HP P1 VCMO VSS sg13_hv_nmos w=1u l=0.45u ; VCMO mainly through the nmos
XS1P HP P1B VCMO VDD sg13_hv_pmos w=1u l=0.45u
XS2N HN P1 VCMO VSS sg13_hv_nmos w=1u l=0.45u
XS2P HN P1B VCMO VDD sg13_hv_pmos w=1u l=0.45u
XS3N X P1 VB VSS sg13_hv_nmos w=0.5u l=0.45u ; VB near VDD - 1 V, carried by the pmos
XS3P X P1B VB VDD sg13_hv_pmos w=1u l=0.45u

* phase 2 averaging
XS4N HP P2 OUTP VSS sg13_hv_nmos w=1u l=0.45u
XS4P HP P2B OUTP VDD sg13_hv_pmos w=2u l=0.45u
XS5N HN P2 OUTN VSS sg13_hv_nmos w=1u l=0.45u
XS5P HN P2B OUTN VDD sg13_hv_pmos w=2u l=0.45u
* the nmos cannot conduct at VB and nothing cancels the pmos charge, so keep it minimum
XS6P X P2B VCMFB VDD sg13_hv_pmos w=0.5u l=0.45u

* VB replica of one OTA half at one sixth of its current
XR0 RT VBT VDD VDD sg13_hv_pmos w=10u l=1u ng=1 ; 12.8 uA at tt, tail share of one input device
XR1 RF VCMO RT VDD sg13_hv_pmos w=40u l=0.5u ng=4 ; input device at VCMO, pair density
XR9 RF VBN VSS VSS sg13_hv_nmos w=64u l=4u ng=4 ; 31 uA, sink density, 256 um2 for VB sigma
XR7 VB VK2 RF VSS sg13_hv_nmos w=26.7u l=1u ng=3 ; nmos cascode at OTA density
XR5 VB VK1 RT3 VDD sg13_hv_pmos w=13.3u l=0.5u ng=2 ; pmos cascode at OTA density
XR3 RT3 VB VDD VDD sg13_hv_pmos w=26.7u l=2u ng=3 ; diode top source gives VB, 53 um2

.ends
