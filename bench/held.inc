* the stage held in one phase, for AC and noise analyses; switch gates are static levels
.include $ROOT/circuit/bias.spice
.include $ROOT/circuit/sampler.spice
.include $ROOT/circuit/testmux.spice
.subckt stage_held VDD VSS VCMO VREF INP INN OUTP OUTN XPO XNO XPS XNS VCMFBO VCMFBS P1 P1B P2 P2B
xbias VDD VSS VBT VK1 VK2 VBN bias
xota VDD VSS XPO XNO OUTP OUTN VCMFBO VBT VK1 VK2 VBN ota
xcm VDD VSS OUTP OUTN VCMO VCMFBS VB VBT VK1 VK2 VBN P1 P1B P2 P2B cmfb
* gain two without CDS
xsmp VDD VSS INP INN VREF VCMO XPS XNS OUTP OUTN PA PB PC NA NB NC
+ P1 P1B VSS VDD P2 P2B P2 P2B VSS VDD VSS VDD P2 P2B
+ P1 P1B VSS VDD VSS VDD P1 P1B VSS VDD VSS VDD
+ VSS VDD P1 P1B VSS VDD VSS VDD P1 P1B VSS VDD sampler
xmux VDD VSS OUTP OUTN TOUT VSS VDD VSS VDD testmux
xsarp OUTP VSS cap_cmim w=36.5u l=36.5u
xsarn OUTN VSS cap_cmim w=36.5u l=36.5u
xcop OUTP VSS cparasitic c=30f
xcon OUTN VSS cparasitic c=30f
xcv VCMFBO VSS cparasitic c=10f
xcb VB VSS cparasitic c=10f
.ends

* the same stage in any mode: gain 1, 2 or 4, cds 0 or 1, and sar 0 to take the SAR load off
.subckt stage_mode VDD VSS VCMO VREF INP INN OUTP OUTN XPO XNO XPS XNS VCMFBO VCMFBS P1 P1B P2 P2B
+ gain=2 cds=0 sar=1
xbias VDD VSS VBT VK1 VK2 VBN bias
xota VDD VSS XPO XNO OUTP OUTN VCMFBO VBT VK1 VK2 VBN ota
xcm VDD VSS OUTP OUTN VCMO VCMFBS VB VBT VK1 VK2 VBN P1 P1B P2 P2B cmfb

* sampler gates of each mode in port order: top plates and output short, phase-2
* bottom plates, then the phase-1 inputs of group C and of groups A and B
.if (cds == 1)
* top plates to the outputs in phase 1, output short open
.if (gain == 1)
xsmp VDD VSS INP INN VREF VCMO XPS XNS OUTP OUTN PA PB PC NA NB NC
+ VSS VDD P1 P1B P2 P2B P2 P2B VSS VDD P2 P2B VSS VDD
+ P1 P1B VSS VDD VSS VDD P1 P1B VSS VDD VSS VDD
+ P1 P1B VSS VDD VSS VDD P1 P1B VSS VDD VSS VDD sampler
.elseif (gain == 4)
xsmp VDD VSS INP INN VREF VCMO XPS XNS OUTP OUTN PA PB PC NA NB NC
+ VSS VDD P1 P1B P2 P2B VSS VDD P2 P2B VSS VDD P2 P2B
+ P1 P1B VSS VDD VSS VDD P1 P1B VSS VDD VSS VDD
+ P1 P1B VSS VDD VSS VDD P1 P1B VSS VDD VSS VDD sampler
.else
xsmp VDD VSS INP INN VREF VCMO XPS XNS OUTP OUTN PA PB PC NA NB NC
+ VSS VDD P1 P1B P2 P2B P2 P2B VSS VDD VSS VDD P2 P2B
+ P1 P1B VSS VDD VSS VDD P1 P1B VSS VDD VSS VDD
+ VSS VDD P1 P1B VSS VDD VSS VDD P1 P1B VSS VDD sampler
.endif
.else
* top plates to VCMO in phase 1, output short on
.if (gain == 1)
xsmp VDD VSS INP INN VREF VCMO XPS XNS OUTP OUTN PA PB PC NA NB NC
+ P1 P1B VSS VDD P2 P2B P2 P2B VSS VDD P2 P2B VSS VDD
+ P1 P1B VSS VDD VSS VDD P1 P1B VSS VDD VSS VDD
+ P1 P1B VSS VDD VSS VDD P1 P1B VSS VDD VSS VDD sampler
.elseif (gain == 4)
xsmp VDD VSS INP INN VREF VCMO XPS XNS OUTP OUTN PA PB PC NA NB NC
+ P1 P1B VSS VDD P2 P2B VSS VDD P2 P2B VSS VDD P2 P2B
+ P1 P1B VSS VDD VSS VDD P1 P1B VSS VDD VSS VDD
+ P1 P1B VSS VDD VSS VDD P1 P1B VSS VDD VSS VDD sampler
.else
xsmp VDD VSS INP INN VREF VCMO XPS XNS OUTP OUTN PA PB PC NA NB NC
+ P1 P1B VSS VDD P2 P2B P2 P2B VSS VDD VSS VDD P2 P2B
+ P1 P1B VSS VDD VSS VDD P1 P1B VSS VDD VSS VDD
+ VSS VDD P1 P1B VSS VDD VSS VDD P1 P1B VSS VDD sampler
.endif
.endif

xmux VDD VSS OUTP OUTN TOUT VSS VDD VSS VDD testmux
.if (sar == 1)
xsarp OUTP VSS cap_cmim w=36.5u l=36.5u
xsarn OUTN VSS cap_cmim w=36.5u l=36.5u
.endif
xcop OUTP VSS cparasitic c=30f
xcon OUTN VSS cparasitic c=30f
xcv VCMFBO VSS cparasitic c=10f
xcb VB VSS cparasitic c=10f
.ends
