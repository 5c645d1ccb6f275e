anafold model phases: delay from the clock and HOLD pins to the switch phases, with the switch blocks as load
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/circuit/anafold.spice
.option method=gear reltol=1e-4 klu

vdd VDD 0 {vdd}
vdvdd DVDD 0 {dvdd}
vcmo VCMO 0 1.2
vref VREF 0 1.8
vinp INP 0 1.2
vinn INN 0 1.2
voutp OUTP 0 1.2
voutn OUTN 0 1.2

* the top cell without the OTA, whose gate and top-source nets go to VCMO and VB through 1 Mohm
XL1 DVDD VDD 0 PHI1 PHI1H PHI1HB lshift
XL2 DVDD VDD 0 PHI2 PHI2H PHI2HB lshift
XL3 DVDD VDD 0 CFG0 CFG0H CFG0HB lshift_static
XL4 DVDD VDD 0 CFG1 CFG1H CFG1HB lshift_static
XL5 DVDD VDD 0 TSEL0 TSEL0H TSEL0HB lshift_static
XL6 DVDD VDD 0 TSEL1 TSEL1H TSEL1HB lshift_static
XL7 DVDD VDD 0 HOLD HOLDH HOLDHB lshift_static
XL8 DVDD VDD 0 GAIN0 GAIN0H GAIN0HB lshift_static
XL9 DVDD VDD 0 GAIN1 GAIN1H GAIN1HB lshift_static
XL10 DVDD VDD 0 CDS CDSH CDSHB lshift_static
XCTL VDD 0 PHI1H PHI2H CFG0H CFG1H TSEL0H TSEL1H HOLDH GAIN0H GAIN1H CDSH P1E P1EB P2 P2B
+ P1C P1CB P1O P1OB BO BOB BC BCB CO COB CC CCB
+ SIP SIPB SCP SCPB SRP SRPB SIN SINB SCN SCNB SRN SRNB
+ FIP FIPB FCP FCPB FRP FRPB FIN FINB FCN FCNB FRN FRNB SP SPB SN SNB control
XBIAS VDD 0 VBT VK1 VK2 VBN bias
XSMP VDD 0 INP INN VREF VCMO XP XN OUTP OUTN PA PB PC NA NB NC
+ P1C P1CB P1O P1OB P2 P2B BO BOB BC BCB CO COB CC CCB
+ SIP SIPB SCP SCPB SRP SRPB SIN SINB SCN SCNB SRN SRNB
+ FIP FIPB FCP FCPB FRP FRPB FIN FINB FCN FCNB FRN FRNB sampler
XCM VDD 0 OUTP OUTN VCMO VCMFB VB VBT VK1 VK2 VBN P1E P1EB P2 P2B cmfb
XMUX VDD 0 OUTP OUTN TOUT SP SPB SN SNB testmux
rxp XP VCMO 1meg
rxn XN VCMO 1meg
rcmfb VCMFB VB 1meg
rtout TOUT 0 1meg

* pins through the rig's source resistance, 1 ns edges
rphi1 PHI1S PHI1 100
rphi2 PHI2S PHI2 100
rhold HOLDS HOLD 100
rcfg0 CFG0S CFG0 100
rcfg1 CFG1S CFG1 100
rtsel0 TSEL0S TSEL0 100
rtsel1 TSEL1S TSEL1 100
vcfg0 CFG0S 0 0
vcfg1 CFG1S 0 0
vtsel0 TSEL0S 0 0
vtsel1 TSEL1S 0 0
vgain0 GAIN0 0 0
vgain1 GAIN1 0 0
vcds CDS 0 0

* one clock cycle, then HOLD raised and released inside a phase 1
vphi1 PHI1S 0 PWL(0 {dvdd} 20n {dvdd} 21n 0 65n 0 66n {dvdd})
vphi2 PHI2S 0 PWL(0 0 25n 0 26n {dvdd} 60n {dvdd} 61n 0)
vhold HOLDS 0 PWL(0 0 100n 0 101n {dvdd} 130n {dvdd} 131n 0)

.meas tran phi1_fall when v(PHI1)='dvdd/2' fall=1
.meas tran p1_fall when v(P1E)='vdd/2' fall=1
.meas tran phi2_rise when v(PHI2)='dvdd/2' rise=1
.meas tran p2_rise when v(P2)='vdd/2' rise=1
.meas tran phi2_fall when v(PHI2)='dvdd/2' fall=1
.meas tran p2_fall when v(P2)='vdd/2' fall=1
.meas tran phi1_rise when v(PHI1)='dvdd/2' rise=1
.meas tran p1_rise when v(P1E)='vdd/2' rise=1
.meas tran hold_rise when v(HOLD)='dvdd/2' rise=1
.meas tran hold_p1_fall when v(P1E)='vdd/2' fall=2
.meas tran hold_p2_rise when v(P2)='vdd/2' rise=2
.meas tran hold_fall when v(HOLD)='dvdd/2' fall=1
.meas tran hold_p2_fall when v(P2)='vdd/2' fall=2
.meas tran hold_p1_rise when v(P1E)='vdd/2' rise=2

* the mode register starts at gain two without CDS
.ic v(XCTL.g0q) = 0 v(XCTL.g1q) = 0 v(XCTL.cdsq) = 0

.control
set num_threads=1
save v(PHI1) v(PHI2) v(HOLD) v(P1E) v(P2)
tran 0.2n 150n
.endc
.end
