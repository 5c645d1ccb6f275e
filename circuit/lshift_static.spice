* dvdd to vdd level shifter for a static pin
.subckt lshift_static DVDD VDD VSS A Y YB

* pull-downs
* xmn3 has its gate on DVDD and its source on A, so it conducts for A low and takes the place
* of an input inverter. The driver of A sinks the charge of Y when A falls, about 0.15 pC.
xmn2 YB A VSS VSS sg13_hv_nmos w=1u l=0.45u  ; flips the pair at ss, -40 C, 3.6 V down to 0.4 um
xmn3 Y DVDD A VSS sg13_hv_nmos w=1u l=0.45u  ; same as xmn2

* cross-coupled loads, which also drive the outputs high
xmp2 YB Y VDD VDD sg13_hv_pmos w=0.3u l=2u  ; long so that a 1 um pull-down wins, yet under 10 ns into a control gate at ss hot
xmp3 Y YB VDD VDD sg13_hv_pmos w=0.3u l=2u  ; same as xmp2
.ends
