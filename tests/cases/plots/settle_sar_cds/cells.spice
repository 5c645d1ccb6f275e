* The cells of bench settle_sar
* ota, extracted by Magic
.subckt ota VDD VSS XP XN OUTP OUTN VCMFB VBT VK1 VK2 VBN
.ends
* cmfb, extracted by Magic
.subckt cmfb VDD VSS OUTP OUTN VCMO VCMFB VB VBT VK1 VK2 VBN P1 P1B P2 P2B
.ends
* bias
.subckt bias VDD VSS VBT VK1 VK2 VBN
.ends
