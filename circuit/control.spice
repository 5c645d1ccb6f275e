* switch control for the sampling and test switches

* gate cells of the control block, sized at each instance
.subckt control_inv A Y VDD VSS wn=0.5u wp=1.2u lnmos=0.45u lpmos=0.45u fingersn=1 fingersp=1
xmn Y A VSS VSS sg13_hv_nmos w={wn} l={lnmos} ng={fingersn}  ; set by the instance
xmp Y A VDD VDD sg13_hv_pmos w={wp} l={lpmos} ng={fingersp}  ; set by the instance
.ends

.subckt control_tg A Y VDD VSS wn=0.5u wp=1.2u
xmn Y VDD A VSS sg13_hv_nmos w={wn} l=0.45u  ; set by the instance
xmp Y VSS A VDD sg13_hv_pmos w={wp} l=0.45u  ; set by the instance
.ends

.subckt control_nand2 A B Y VDD VSS wn=0.8u wp=1.2u
xmna Y A mid VSS sg13_hv_nmos w={wn} l=0.45u  ; set by the instance
xmnb mid B VSS VSS sg13_hv_nmos w={wn} l=0.45u  ; set by the instance
xmpa Y A VDD VDD sg13_hv_pmos w={wp} l=0.45u  ; set by the instance
xmpb Y B VDD VDD sg13_hv_pmos w={wp} l=0.45u  ; set by the instance
.ends

.subckt control_nand3 A B C Y VDD VSS wn=1u wp=1.2u
xmna Y A mid1 VSS sg13_hv_nmos w={wn} l=0.45u  ; set by the instance
xmnb mid1 B mid2 VSS sg13_hv_nmos w={wn} l=0.45u  ; set by the instance
xmnc mid2 C VSS VSS sg13_hv_nmos w={wn} l=0.45u  ; set by the instance
xmpa Y A VDD VDD sg13_hv_pmos w={wp} l=0.45u  ; set by the instance
xmpb Y B VDD VDD sg13_hv_pmos w={wp} l=0.45u  ; set by the instance
xmpc Y C VDD VDD sg13_hv_pmos w={wp} l=0.45u  ; set by the instance
.ends

.subckt control_nor2 A B Y VDD VSS wn=0.5u wp=2u lpmos=0.45u
xmna Y A VSS VSS sg13_hv_nmos w={wn} l=0.45u  ; set by the instance
xmnb Y B VSS VSS sg13_hv_nmos w={wn} l=0.45u  ; set by the instance
xmpa mid A VDD VDD sg13_hv_pmos w={wp} l={lpmos}  ; set by the instance
xmpb Y B mid VDD sg13_hv_pmos w={wp} l={lpmos}  ; set by the instance
.ends

.subckt control_nor3 A B C Y VDD VSS wn=0.5u wp=2.4u lpmos=0.45u
xmna Y A VSS VSS sg13_hv_nmos w={wn} l=0.45u  ; set by the instance
xmnb Y B VSS VSS sg13_hv_nmos w={wn} l=0.45u  ; set by the instance
xmnc Y C VSS VSS sg13_hv_nmos w={wn} l=0.45u  ; set by the instance
xmpa mid1 A VDD VDD sg13_hv_pmos w={wp} l={lpmos}  ; set by the instance
xmpb mid2 B mid1 VDD sg13_hv_pmos w={wp} l={lpmos}  ; set by the instance
xmpc Y C mid2 VDD sg13_hv_pmos w={wp} l={lpmos}  ; set by the instance
.ends

* mode register bit, master open while men is high and slave while sen is high
.subckt control_reg D Q QB MEN MENB SEN SENB VDD VSS
xmn1 m MEN D VSS sg13_hv_nmos w=0.5u l=0.45u  ; minimum switch
xmp1 m MENB D VDD sg13_hv_pmos w=1.2u l=0.45u  ; minimum switch
xm2 m mb VDD VSS control_inv wn=0.5u wp=1.2u  ; minimum gate
xm3 mb mf VDD VSS control_inv wn=0.5u wp=1.2u  ; minimum gate
xmn4 m MENB mf VSS sg13_hv_nmos w=0.5u l=0.45u  ; minimum switch
xmp4 m MEN mf VDD sg13_hv_pmos w=1.2u l=0.45u  ; minimum switch
xsn1 s SEN mb VSS sg13_hv_nmos w=0.5u l=0.45u  ; minimum switch
xsp1 s SENB mb VDD sg13_hv_pmos w=1.2u l=0.45u  ; minimum switch
xs2 s Q VDD VSS control_inv wn=0.5u wp=1.2u  ; minimum gate, decode and one inverter
xs3 Q QB VDD VSS control_inv wn=0.5u wp=1.2u  ; minimum gate, decode and the feedback switch
xsn4 s SENB QB VSS sg13_hv_nmos w=0.5u l=0.45u  ; minimum switch
xsp4 s SEN QB VDD sg13_hv_pmos w=1.2u l=0.45u  ; minimum switch
.ends

.subckt control VDD VSS PHI1 PHI2 CFG0 CFG1 TSEL0 TSEL1 HOLD GAIN0 GAIN1 CDS P1E P1EB P2 P2B
+ P1C P1CB P1O P1OB BO BOB BC BCB CO COB CC CCB
+ SIP SIPB SCP SCPB SRP SRPB SIN SINB SCN SCNB SRN SRNB
+ FIP FIPB FCP FCPB FRP FRPB FIN FINB FCN FCNB FRN FRNB SP SPB SN SNB

* hold split
* hold1 leads hold2 on the rising edge and trails it on the falling edge, so a hold edge
* never presents both phase requests at once
xhd1 HOLD hd1 VDD VSS control_inv wn=0.3u wp=0.6u lnmos=1u lpmos=1u  ; long devices for about 1 ns of skew
xhd2 hd1 hd2 VDD VSS control_inv wn=0.3u wp=0.6u lnmos=1u lpmos=1u  ; same as xhd1
xhd3 hd2 hd3 VDD VSS control_inv wn=0.3u wp=0.6u lnmos=1u lpmos=1u  ; same as xhd1
xhd4 hd3 hd4 VDD VSS control_inv wn=0.3u wp=0.6u lnmos=1u lpmos=1u  ; same as xhd1
xh1 HOLD hd4 hold1b VDD VSS control_nor2 wn=0.5u wp=2u  ; minimum gate, one load
xh2 HOLD hd4 hold2b VDD VSS control_nand2 wn=0.8u wp=1.2u  ; minimum gate, one load
xh3 hold2b hold2 VDD VSS control_inv wn=0.5u wp=1.2u  ; minimum gate, one load

* phase requests
xr1 PHI1 hold1b req1b VDD VSS control_nand2 wn=0.9u wp=1.4u  ; drives xg1
xr2 PHI2 hold2 req2b VDD VSS control_nor2 wn=1u wp=4u  ; drives xg2 and xk1

* cross-coupled phase gates
xg1 req1b busy2 gate1 VDD VSS control_nor2 wn=0.95u wp=3.6u  ; drives the p1e, p1c and p1o chains, the delay and the busy gate
xg2 req2b busy1 gate2 VDD VSS control_nor2 wn=1.35u wp=5.1u  ; drives the p2 chain, the group buffer and the busy gate

* phase 1 busy until p1e, p1c, p1o and every selection output are low
* the detectors switch near the nmos threshold, so a runt left by a hold edge that would
* still half turn on a switch keeps the other phase off
xb1a gate1 late1 P1E idle1a VDD VSS control_nor3 wn=2u wp=0.3u lpmos=1u  ; weak pmos stack puts the threshold near vth
xb1b SIP SCP SRP idle1b VDD VSS control_nor3 wn=2u wp=0.3u lpmos=1u  ; same as xb1a
xb1c SIN SCN SRN idle1c VDD VSS control_nor3 wn=2u wp=0.3u lpmos=1u  ; same as xb1a
xb1d idle1a idle1b idle1c active1 VDD VSS control_nand3 wn=1u wp=1.2u  ; minimum gate, one load
* the mode outputs have detectors of their own
* the output used at gain two without cds sits on the pmos next to each detector output, so
* those detectors release as quickly as xb1a to xb1c
xb1g P1O P1C idle1d VDD VSS control_nor2 wn=2u wp=0.3u lpmos=1u  ; same as xb1a
xb1h FIP FRP FCP idle1e VDD VSS control_nor3 wn=2u wp=0.3u lpmos=1u  ; same as xb1a
xb1i FIN FRN FCN idle1f VDD VSS control_nor3 wn=2u wp=0.3u lpmos=1u  ; same as xb1a
xb1j idle1d idle1e idle1f active1_mode VDD VSS control_nand3 wn=1.5u wp=0.3u  ; low threshold, releases ahead of xb1d
* the resistor holds busy1 for about 1 ns after phase 1 ends, the nmos asserts it at once
* xb1m holds keep1n low against the resistor until the mode outputs are low as well
xb1n keep1n active1 VSS VSS sg13_hv_nmos w=1u l=0.45u  ; discharges xcb1 in about 0.2 ns
xb1p keep1p active1 VDD VDD sg13_hv_pmos w=3u l=0.45u  ; on-resistance well below xrb1
xb1m keep1n active1_mode VSS VSS sg13_hv_nmos w=1u l=0.45u  ; same as xb1n, a few kohm against xrb1
xrb1 keep1p keep1n VSS rppd w=0.5u l=40u  ; 20 kohm, release delay with xcb1
xcb1 keep1n VSS cap_cmim w=6.15u l=6.15u  ; 57 fF, release delay with xrb1 and the gates on keep1n
xb1f keep1n busy1 VDD VSS control_inv wn=0.85u wp=2u  ; drives xg2

* phase 2 busy until p2 and every group output are low
xb2a gate2 P2 idle2 VDD VSS control_nor2 wn=2u wp=0.3u lpmos=1u  ; as xb1a
xb2b idle2 active2 VDD VSS control_inv wn=0.5u wp=1.2u  ; minimum gate, one load
xb2e BC BO idle2b VDD VSS control_nor2 wn=2u wp=0.3u lpmos=1u  ; as xb1a
xb2f CO CC idle2c VDD VSS control_nor2 wn=2u wp=0.3u lpmos=1u  ; as xb1a
xb2g idle2b idle2c active2_mode VDD VSS control_nand2 wn=1u wp=0.3u  ; as xb1j
xb2n keep2n active2 VSS VSS sg13_hv_nmos w=1u l=0.45u  ; as xb1n
xb2p keep2p active2 VDD VDD sg13_hv_pmos w=3u l=0.45u  ; as xb1p
xb2m keep2n active2_mode VSS VSS sg13_hv_nmos w=1u l=0.45u  ; as xb1m
xrb2 keep2p keep2n VSS rppd w=0.5u l=40u  ; as xrb1
xcb2 keep2n VSS cap_cmim w=6.2u l=6.2u  ; 58 fF, as xcb1
xb2d keep2n busy2 VDD VSS control_inv wn=0.65u wp=1.55u  ; drives xg1 and xk2

* p1e and p2 drivers
* the pass gate matches the delay of the inverter beside it so each pair crosses together
xe1 gate1 p1n VDD VSS control_inv wn=1u wp=2.5u  ; drives the inverter and pass gate below
xe2 p1n p1u VDD VSS control_inv wn=1u wp=2.5u  ; fan-out of four into the driver
xe3 p1n p1v VDD VSS control_tg wn=1u wp=2.5u  ; delay match to xe2
xe4 p1v P1E VDD VSS control_inv wn=3u wp=8u fingersn=2 fingersp=2  ; 1 ns edges into 300 fF at ss cold
xe5 p1u P1EB VDD VSS control_inv wn=3u wp=8u fingersn=2 fingersp=2  ; same as xe4
xf1 gate2 p2n VDD VSS control_inv wn=1u wp=2.5u  ; as xe1
xf2 p2n p2u VDD VSS control_inv wn=1u wp=2.5u  ; as xe2
xf3 p2n p2v VDD VSS control_tg wn=1u wp=2.5u  ; as xe3
xf4 p2v P2 VDD VSS control_inv wn=3u wp=8u fingersn=2 fingersp=2  ; as xe4
xf5 p2u P2B VDD VSS control_inv wn=3u wp=8u fingersn=2 fingersp=2  ; as xe4
xcw1 gate1 VSS cparasitic c=5f  ; feedback wiring
xcw2 gate2 VSS cparasitic c=5f  ; feedback wiring

* top-plate drivers
* each nand stands in for xe1 at a third of the load, so p1c and p1o keep the timing of p1e
xo1 gate1 cdsqb p1cn VDD VSS control_nand2 wn=0.6u wp=0.8u  ; drives the inverter and pass gate below
xo2 p1cn p1cu VDD VSS control_inv wn=0.4u wp=1u  ; fan-out of three into the driver
xo3 p1cn p1cv VDD VSS control_tg wn=0.4u wp=1u  ; delay match to xo2
xo4 p1cv P1C VDD VSS control_inv wn=1.2u wp=3u  ; 1 ns edges into 100 fF at ss cold
xo5 p1cu P1CB VDD VSS control_inv wn=1.2u wp=3u  ; same as xo4
xo6 gate1 cdsq p1on VDD VSS control_nand2 wn=0.6u wp=0.8u  ; as xo1
xo7 p1on p1ou VDD VSS control_inv wn=0.4u wp=1u  ; as xo2
xo8 p1on p1ov VDD VSS control_tg wn=0.4u wp=1u  ; as xo3
xo9 p1ov P1O VDD VSS control_inv wn=1.2u wp=3u  ; as xo4
xo10 p1ou P1OB VDD VSS control_inv wn=1.2u wp=3u  ; as xo4

* group drivers for phase 2
* a buffer of gate2 of its own spares the p2 chain the load of the four nands; each nand drives
* its switches' pmos gates itself and one inverter the nmos gates, so the nmos turns off last
* and the busy detectors, which watch the nmos gates, see the later edge
xg2n gate2 g2n VDD VSS control_inv wn=0.5u wp=1.25u  ; small, a light load on gate2
xg2q g2n g2q VDD VSS control_inv wn=1.5u wp=4u  ; fan-out of about five into the four nands
xbo1 g2q gain_fourb BOB VDD VSS control_nand2 wn=3u wp=4u  ; 1 ns edges into 150 fF at ss cold, and one inverter
xbo2 BOB BO VDD VSS control_inv wn=1.5u wp=4u  ; 1 ns edges into 150 fF at ss cold
xbc1 g2q gain_four BCB VDD VSS control_nand2 wn=3u wp=4u  ; as xbo1
xbc2 BCB BC VDD VSS control_inv wn=1.5u wp=4u  ; as xbo2
xco1 g2q gain_one COB VDD VSS control_nand2 wn=3u wp=4u  ; as xbo1
xco2 COB CO VDD VSS control_inv wn=1.5u wp=4u  ; as xbo2
xcc1 g2q gain_oneb CCB VDD VSS control_nand2 wn=3u wp=4u  ; as xbo1
xcc2 CCB CC VDD VSS control_inv wn=1.5u wp=4u  ; as xbo2

* delayed phase 1
* same fast rise as p1e, released about 2 ns after it through the resistor
xd1n late1n gate1 VSS VSS sg13_hv_nmos w=2u l=0.45u  ; discharges xcd1 in about 0.3 ns
xd1p late1p gate1 VDD VDD sg13_hv_pmos w=3u l=0.45u  ; on-resistance well below xrd1
xrd1 late1p late1n VSS rppd w=0.5u l=40u  ; 20 kohm, delay with xcd1
xcd1 late1n VSS cap_cmim w=8u l=8u  ; 96 fF, delay with xrd1 and the input of xd2
xd2 late1n late1 VDD VSS control_inv wn=3u wp=7.5u  ; twelve selection gates, each its switch's pmos driver, and wiring
xcw3 late1 VSS cparasitic c=10f  ; wiring to the selection gates

* configuration decode
xc1 CFG0 cfg0b VDD VSS control_inv wn=0.5u wp=1.2u  ; minimum gate
xc2 CFG1 cfg1b VDD VSS control_inv wn=0.5u wp=1.2u  ; minimum gate
xc3 cfg0b cfg0d VDD VSS control_inv wn=0.5u wp=1.2u  ; minimum gate
xc4 CFG1 CFG0 use_in VDD VSS control_nor2 wn=0.5u wp=2u  ; minimum gate
xc5 cfg1b CFG0 use_refp VDD VSS control_nor2 wn=0.5u wp=2u  ; minimum gate
xc6 cfg1b cfg0b use_refn VDD VSS control_nor2 wn=0.5u wp=2u  ; minimum gate
xc7 use_in use_refn use_cmn VDD VSS control_nor2 wn=0.5u wp=2u  ; minimum gate
xc8 use_cmn use_cmnb VDD VSS control_inv wn=0.5u wp=1.2u  ; minimum gate

* mode register
* the master follows the pins and closes when the phase-2 request falls
* the slave copies it once p2 is low and shuts when busy2 lets phase 1 start, so the mode
* changes only between a phase 2 and the next phase 1, and never while hold keeps phase 2 on
* the slave is shut and the master open at any operating point, so an .ic on g0q, g1q and cdsq sets the register
xk1 req2b req2 VDD VSS control_inv wn=0.3u wp=0.6u  ; small, req2b starts phase 2
xk2 busy2 busy2b VDD VSS control_inv wn=0.3u wp=0.6u  ; small, busy2 starts phase 1
xk3 req2 busy2b window VDD VSS control_nor2 wn=0.5u wp=2u  ; minimum gate
xk4 sen window men VDD VSS control_nor2 wn=0.5u wp=2u  ; minimum gate, six switch gates
xk5 men menb VDD VSS control_inv wn=0.5u wp=1.2u  ; minimum gate, six switch gates
xk6 men P2 busy2b sen VDD VSS control_nor3 wn=0.5u wp=2.4u  ; minimum gate, six switch gates
xk7 sen senb VDD VSS control_inv wn=0.5u wp=1.2u  ; minimum gate, six switch gates
xq1 GAIN0 g0q g0qb men menb sen senb VDD VSS control_reg
xq2 GAIN1 g1q g1qb men menb sen senb VDD VSS control_reg
xq3 CDS cdsq cdsqb men menb sen senb VDD VSS control_reg

* gain decode
xm1 g1q g0qb gain_four VDD VSS control_nor2 wn=0.5u wp=2u  ; minimum gate
xm2 g1qb g0q gain_one VDD VSS control_nor2 wn=0.5u wp=2u  ; minimum gate
xm3 gain_four gain_fourb VDD VSS control_inv wn=0.5u wp=1.2u  ; minimum gate
xm4 gain_one gain_oneb VDD VSS control_inv wn=0.5u wp=1.2u  ; minimum gate
xm5 gain_four gain_one gain_two VDD VSS control_nor2 wn=0.5u wp=2u  ; minimum gate
xm6 gain_two gain_twob VDD VSS control_inv wn=0.5u wp=1.2u  ; minimum gate

* groups a and b select as group c at gains four and one, and reset to vcmo at gain two
xa1 CFG1 CFG0 gain_two ab_in VDD VSS control_nor3 wn=0.5u wp=2.4u  ; minimum gate
xa2 cfg1b CFG0 gain_two ab_refp VDD VSS control_nor3 wn=0.5u wp=2.4u  ; minimum gate
xa3 cfg1b cfg0b gain_two ab_refn VDD VSS control_nor3 wn=0.5u wp=2.4u  ; minimum gate
xa4 cfg0b gain_twob ab_cp VDD VSS control_nand2 wn=0.8u wp=1.2u  ; minimum gate
xa5 use_cmnb gain_twob ab_cn VDD VSS control_nand2 wn=0.8u wp=1.2u  ; minimum gate

* selection gates
xs1 late1 use_in SIPB VDD VSS control_nand2 wn=1.6u wp=2u  ; drives SIPB: 1 ns edges into 50 fF at ss cold, and one inverter
xs2 late1 cfg0d SCPB VDD VSS control_nand2 wn=1.6u wp=2u  ; same as xs1
xs3 late1 use_refp SRPB VDD VSS control_nand2 wn=1.6u wp=2u  ; same as xs1
xs4 late1 use_in SINB VDD VSS control_nand2 wn=1.6u wp=2u  ; same as xs1
xs5 late1 use_cmn SCNB VDD VSS control_nand2 wn=1.6u wp=2u  ; same as xs1
xs6 late1 use_refn SRNB VDD VSS control_nand2 wn=1.6u wp=2u  ; same as xs1
xs7 late1 ab_in FIPB VDD VSS control_nand2 wn=2u wp=2.4u  ; drives FIPB: 1 ns edges into 60 fF at ss cold, and one inverter
xs8 late1 ab_cp FCPB VDD VSS control_nand2 wn=2u wp=2.4u  ; same as xs7
xs9 late1 ab_refp FRPB VDD VSS control_nand2 wn=2u wp=2.4u  ; same as xs7
xs10 late1 ab_in FINB VDD VSS control_nand2 wn=2u wp=2.4u  ; same as xs7
xs11 late1 ab_cn FCNB VDD VSS control_nand2 wn=2u wp=2.4u  ; same as xs7
xs12 late1 ab_refn FRNB VDD VSS control_nand2 wn=2u wp=2.4u  ; same as xs7

* selection drivers
* the gate of each selection switch pair: the nand above drives the pmos gate itself and one
* inverter the nmos gate, so the nmos turns off last and the busy detectors, which watch the
* nmos gates, see the later edge; these switches open after the top plates, so their pair need
* not cross together
xsip1 SIPB SIP VDD VSS control_inv wn=0.8u wp=2u  ; 1 ns edges into 50 fF at ss cold
xscp1 SCPB SCP VDD VSS control_inv wn=0.8u wp=2u  ; as xsip1
xsrp1 SRPB SRP VDD VSS control_inv wn=0.8u wp=2u  ; as xsip1
xsin1 SINB SIN VDD VSS control_inv wn=0.8u wp=2u  ; as xsip1
xscn1 SCNB SCN VDD VSS control_inv wn=0.8u wp=2u  ; as xsip1
xsrn1 SRNB SRN VDD VSS control_inv wn=0.8u wp=2u  ; as xsip1

* group a and b selection drivers
xfip1 FIPB FIP VDD VSS control_inv wn=1u wp=2.4u  ; 1 ns edges into 60 fF at ss cold
xfcp1 FCPB FCP VDD VSS control_inv wn=1u wp=2.4u  ; as xfip1
xfrp1 FRPB FRP VDD VSS control_inv wn=1u wp=2.4u  ; as xfip1
xfin1 FINB FIN VDD VSS control_inv wn=1u wp=2.4u  ; as xfip1
xfcn1 FCNB FCN VDD VSS control_inv wn=1u wp=2.4u  ; as xfip1
xfrn1 FRNB FRN VDD VSS control_inv wn=1u wp=2.4u  ; as xfip1

* test multiplexer decode
* each output has one select input direct and the other inverted, so the one that turns
* off always switches a stage ahead of the one that turns on
xt1 TSEL0 tsel0b VDD VSS control_inv wn=0.5u wp=1.2u  ; minimum gate
xt2 TSEL1 tsel1b VDD VSS control_inv wn=0.5u wp=1.2u  ; minimum gate
xt3 tsel0b TSEL1 spn VDD VSS control_nor2 wn=0.5u wp=2u  ; minimum gate
xt4 tsel1b TSEL0 snn VDD VSS control_nor2 wn=0.5u wp=2u  ; minimum gate
xt5 spn spa VDD VSS control_inv wn=0.5u wp=1.2u  ; minimum gate
xt6 spa SP VDD VSS control_inv wn=0.6u wp=1.5u  ; 1 ns edges into 30 fF at ss cold
xt7 spn SPB VDD VSS control_inv wn=0.6u wp=1.5u  ; same as xt6
xt8 snn sna VDD VSS control_inv wn=0.5u wp=1.2u  ; minimum gate
xt9 sna SN VDD VSS control_inv wn=0.6u wp=1.5u  ; same as xt6
xt10 snn SNB VDD VSS control_inv wn=0.6u wp=1.5u  ; same as xt6
.ends
