* the stage held in one phase, for AC and noise analyses; switch gates are static levels
.include $ROOT/circuit/bias.spice
.include $ROOT/circuit/sampler.spice
.include $ROOT/circuit/testmux.spice
.subckt stage_held VDD VSS VCMO VREF INP INN OUTP OUTN XPO XNO XPS XNS VCMFBO VCMFBS P1 P1B P2 P2B
xbias VDD VSS VBT VK1 VK2 VBN bias
xota VDD VSS XPO XNO OUTP OUTN VCMFBO VBT VK1 VK2 VBN ota
xcm VDD VSS OUTP OUTN VCMO VCMFBS VB VBT VK1 VK2 VBN P1 P1B P2 P2B cmfb
xsmp VDD VSS INP INN VREF VCMO XPS XNS OUTP OUTN BP BN FP FN P1 P1B P2 P2B
+ P1 P1B VSS VDD VSS VDD P1 P1B VSS VDD VSS VDD sampler
xmux VDD VSS OUTP OUTN TOUT VSS VDD VSS VDD testmux
xsarp OUTP VSS cap_cmim w=36.5u l=36.5u
xsarn OUTN VSS cap_cmim w=36.5u l=36.5u
xcop OUTP VSS cparasitic c=30f
xcon OUTN VSS cparasitic c=30f
xcv VCMFBO VSS cparasitic c=10f
xcb VB VSS cparasitic c=10f
.ends
