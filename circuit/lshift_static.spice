* dvdd to vdd level shifter for a static pin
.subckt lshift_static DVDD VDD VSS A Y YB

* input inverter on dvdd
* pmos bulk on its own source, dvdd, because a 2 V back bias would leave it too weak at 1.08 V
xmn1 ab A VSS VSS sg13_hv_nmos w=1u l=0.45u  ; drives one pull-down gate
xmp1 ab A DVDD DVDD sg13_hv_pmos w=3u l=0.45u  ; wide because it sees only 0.3 V overdrive at 1.08 V, -40 C

* pull-downs
xmn2 nb A VSS VSS sg13_hv_nmos w=4u l=0.45u ng=2  ; must overpower the load pmos with only 0.36 V overdrive at ss cold
xmn3 np ab VSS VSS sg13_hv_nmos w=4u l=0.45u ng=2  ; same as xmn2

* cross-coupled loads
xmp2 nb np VDD VDD sg13_hv_pmos w=0.3u l=0.6u  ; long and narrow so the pull-down wins at ss cold, 3.6 V
xmp3 np nb VDD VDD sg13_hv_pmos w=0.3u l=0.6u  ; same as xmp2

* output inverters
xmn4 Y nb VSS VSS sg13_hv_nmos w=0.6u l=0.45u  ; one control input and wiring
xmp4 Y nb VDD VDD sg13_hv_pmos w=1.5u l=0.45u  ; balanced with xmn4
xmn5 YB np VSS VSS sg13_hv_nmos w=0.6u l=0.45u  ; same as xmn4
xmp5 YB np VDD VDD sg13_hv_pmos w=1.5u l=0.45u  ; same as xmp4
.ends
