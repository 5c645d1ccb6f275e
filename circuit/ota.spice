.subckt ota VDD VSS XP XN OUTP OUTN VCMFB VBT VK1 VK2 VBN

* tail
XM0 TAIL VBT VDD VDD sg13_hv_pmos w=120u l=1u ng=12 ; 154 uA at tt, twelve copies of the bias diode

* input pair, eight units a side: the 3 nm length draw of each unit averages out
* over the units, and the gate area stays within the 0.35 pF input-node budget
XM1A FP XP TAIL VDD sg13_hv_pmos w=30u l=0.5u ng=3 ; 9.6 uA, moderate inversion for gm near 1.1 mS a side
XM1B FP XP TAIL VDD sg13_hv_pmos w=30u l=0.5u ng=3
XM1C FP XP TAIL VDD sg13_hv_pmos w=30u l=0.5u ng=3
XM1D FP XP TAIL VDD sg13_hv_pmos w=30u l=0.5u ng=3
XM1E FP XP TAIL VDD sg13_hv_pmos w=30u l=0.5u ng=3
XM1F FP XP TAIL VDD sg13_hv_pmos w=30u l=0.5u ng=3
XM1G FP XP TAIL VDD sg13_hv_pmos w=30u l=0.5u ng=3
XM1H FP XP TAIL VDD sg13_hv_pmos w=30u l=0.5u ng=3
XM2A FN XN TAIL VDD sg13_hv_pmos w=30u l=0.5u ng=3
XM2B FN XN TAIL VDD sg13_hv_pmos w=30u l=0.5u ng=3
XM2C FN XN TAIL VDD sg13_hv_pmos w=30u l=0.5u ng=3
XM2D FN XN TAIL VDD sg13_hv_pmos w=30u l=0.5u ng=3
XM2E FN XN TAIL VDD sg13_hv_pmos w=30u l=0.5u ng=3
XM2F FN XN TAIL VDD sg13_hv_pmos w=30u l=0.5u ng=3
XM2G FN XN TAIL VDD sg13_hv_pmos w=30u l=0.5u ng=3
XM2H FN XN TAIL VDD sg13_hv_pmos w=30u l=0.5u ng=3

* top sources under common-mode control, four units a side
XM3A TN VCMFB VDD VDD sg13_hv_pmos w=40u l=2u ng=4 ; 27 uA, 2 um for offset and output resistance
XM3B TN VCMFB VDD VDD sg13_hv_pmos w=40u l=2u ng=4
XM3C TN VCMFB VDD VDD sg13_hv_pmos w=40u l=2u ng=4
XM3D TN VCMFB VDD VDD sg13_hv_pmos w=40u l=2u ng=4
XM4A TP VCMFB VDD VDD sg13_hv_pmos w=40u l=2u ng=4
XM4B TP VCMFB VDD VDD sg13_hv_pmos w=40u l=2u ng=4
XM4C TP VCMFB VDD VDD sg13_hv_pmos w=40u l=2u ng=4
XM4D TP VCMFB VDD VDD sg13_hv_pmos w=40u l=2u ng=4

* pmos cascodes
XM5 OUTN VK1 TN VDD sg13_hv_pmos w=80u l=0.5u ng=8 ; 108 uA, low overdrive for the 1.8 V swing end
XM6 OUTP VK1 TP VDD sg13_hv_pmos w=80u l=0.5u ng=8

* nmos cascodes
XM7 OUTN VK2 FN VSS sg13_hv_nmos w=160u l=1u ng=16 ; 108 uA, low overdrive for the 0.6 V swing end
XM8 OUTP VK2 FP VSS sg13_hv_nmos w=160u l=1u ng=16

* sinks at 1.2 times the tail, so a full slew never cuts a cascode off; four units a side
XM9A FN VBN VSS VSS sg13_hv_nmos w=96u l=4u ng=8 ; 46 uA, 4 um and 1536 um2 a side for offset
XM9B FN VBN VSS VSS sg13_hv_nmos w=96u l=4u ng=8
XM9C FN VBN VSS VSS sg13_hv_nmos w=96u l=4u ng=8
XM9D FN VBN VSS VSS sg13_hv_nmos w=96u l=4u ng=8
XM10A FP VBN VSS VSS sg13_hv_nmos w=96u l=4u ng=8
XM10B FP VBN VSS VSS sg13_hv_nmos w=96u l=4u ng=8
XM10C FP VBN VSS VSS sg13_hv_nmos w=96u l=4u ng=8
XM10D FP VBN VSS VSS sg13_hv_nmos w=96u l=4u ng=8

.ends
