.subckt anafold VDD VSS DVDD INP INN VCMO VREF OUTP OUTN TOUT PHI1 PHI2 CFG0 CFG1 TSEL0 TSEL1 HOLD
+ GAIN0 GAIN1 CDS

* drawn core first, so that its mismatch draws do not move when a later block changes
XOTA VDD VSS XP XN OUTP OUTN VCMFB VBT VK1 VK2 VBN ota

XCM VDD VSS OUTP OUTN VCMO VCMFB VB VBT VK1 VK2 VBN P1E P1EB P2 P2B cmfb

XBIAS VDD VSS VBT VK1 VK2 VBN bias

XSMP VDD VSS INP INN VREF VCMO XP XN OUTP OUTN PA PB PC NA NB NC
+ P1C P1CB P1O P1OB P2 P2B BO BOB BC BCB CO COB CC CCB
+ SIP SIPB SCP SCPB SRP SRPB SIN SINB SCN SCNB SRN SRNB
+ FIP FIPB FCP FCPB FRP FRPB FIN FINB FCN FCNB FRN FRNB sampler

XMUX VDD VSS OUTP OUTN TOUT SP SPB SN SNB testmux

* level shifters, the clock pair and the eight static pins
XL1 DVDD VDD VSS PHI1 PHI1H PHI1HB lshift
XL2 DVDD VDD VSS PHI2 PHI2H PHI2HB lshift
XL3 DVDD VDD VSS CFG0 CFG0H CFG0HB lshift_static
XL4 DVDD VDD VSS CFG1 CFG1H CFG1HB lshift_static
XL5 DVDD VDD VSS TSEL0 TSEL0H TSEL0HB lshift_static
XL6 DVDD VDD VSS TSEL1 TSEL1H TSEL1HB lshift_static
XL7 DVDD VDD VSS HOLD HOLDH HOLDHB lshift_static
XL8 DVDD VDD VSS GAIN0 GAIN0H GAIN0HB lshift_static
XL9 DVDD VDD VSS GAIN1 GAIN1H GAIN1HB lshift_static
XL10 DVDD VDD VSS CDS CDSH CDSHB lshift_static

XCTL VDD VSS PHI1H PHI2H CFG0H CFG1H TSEL0H TSEL1H HOLDH GAIN0H GAIN1H CDSH P1E P1EB P2 P2B
+ P1C P1CB P1O P1OB BO BOB BC BCB CO COB CC CCB
+ SIP SIPB SCP SCPB SRP SRPB SIN SINB SCN SCNB SRN SRNB
+ FIP FIPB FCP FCPB FRP FRPB FIN FINB FCN FCNB FRN FRNB SP SPB SN SNB control

* wiring between the drawn cells
XCOP OUTP VSS cparasitic c=30f
XCON OUTN VSS cparasitic c=30f
XCV VCMFB VSS cparasitic c=10f
XCB VB VSS cparasitic c=10f
.ends
