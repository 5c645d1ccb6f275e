* stage copies for the model bench, each held in one phase with static switch levels

* open loop in the amplification phase, the sampler's input nodes at VCMO so that Cf loads
* each output; drive goes to the gates, load into the outputs
* The DC paths of the floating nodes are those of the ota_ac bench: 1 F holds XP and XN at AC
* ground; the VCMFB servo acts at AC too, so the common-mode loop is closed at the 1 Hz of the
* gain readings, and its 100 Mohm keeps it out of the analysis above a few kHz.
.subckt openloop VDD VCMO VREF INP INN LO HI target=0 drive=0 load=0
xs VDD 0 VCMO VREF INP INN OUTP OUTN XP XN XPS XNS VCMFB VCMFB LO HI HI LO stage_held
vacp XP XPD dc 0 ac {drive}
vacn XN XND dc 0 ac {drive} 180
iop 0 OUTP dc 0 ac {load}
ion 0 OUTN dc 0 ac {load} 180
ep EP 0 VOL = 'v(OUTP) - target/2'
en EN 0 VOL = 'v(OUTN) + target/2'
ef EF 0 VOL = 'v(xs.vb) + (v(OUTP) + v(OUTN))/2 - v(VCMO)'
rp EP XPD 1meg noisy=0
rn EN XND 1meg noisy=0
rf EF EFF 1meg noisy=0
rfg EFF VCMFB 100meg noisy=0
cxp XPD 0 1
cxn XND 0 1
vxps XPS VCMO 0
vxns XNS VCMO 0
.ends

* outputs held at VCMO, gates apart by vid: the output current at full drive is the slew current
.subckt forced VDD VCMO VREF INP INN LO HI vid=0
xs VDD 0 VCMO VREF INP INN OUTP OUTN XP XN XPS XNS VCMFB VCMFB LO HI HI LO stage_held
vop OUTP 0 1.2
von OUTN 0 1.2
vgp XP 0 {1.2 + vid/2}
vgn XN 0 {1.2 - vid/2}
ef VCMFB 0 VOL = 'v(xs.vb)'
rxps XPS VCMO 1 noisy=0
rxns XNS VCMO 1 noisy=0
.ends

* loop closed through Cf in the amplification phase, as the held stage of the test mode;
* a current into OUTP reads the output resistance
.subckt closed VDD VCMO VREF INP INN LO HI
xs VDD 0 VCMO VREF INP INN OUTP OUTN XP XN XP XN VCMFB VCMFB LO HI HI LO stage_held
iout 0 OUTP dc 0 ac 1
ep EP 0 OUTP 0 1
en EN 0 OUTN 0 1
ef EF 0 VOL = 'v(xs.vb) + (v(OUTP) + v(OUTN))/2 - v(VCMO)'
rp EP EPF 1meg noisy=0
rn EN ENF 1meg noisy=0
rf EF EFF 1meg noisy=0
cp EPF 0 1
cn ENF 0 1
cf EFF 0 1
rpg EPF XP 100meg noisy=0
rng ENF XN 100meg noisy=0
rfg EFF VCMFB 100meg noisy=0
.ends

* common-mode loop broken at the top-source gates, in each phase one copy with the voltage
* injected and one with the current
.subckt cmloop VDD VCMO VREF INP INN P1 P1B P2 P2B vac=0 iac=0
xs VDD 0 VCMO VREF INP INN OUTP OUTN XP XN XP XN VCMFBO VCMFBS P1 P1B P2 P2B stage_held
vbrk VCMFBO VCMFBS dc 0 ac {vac}
iinj 0 VCMFBO dc 0 ac {iac}
ep EP 0 OUTP 0 1
en EN 0 OUTN 0 1
ef EF 0 VOL = 'v(xs.vb) + (v(OUTP) + v(OUTN))/2 - v(VCMO)'
rp EP EPF 1meg noisy=0
rn EN ENF 1meg noisy=0
rf EF EFF 1meg noisy=0
cp EPF 0 1
cn ENF 0 1
cf EFF 0 1
rpg EPF XP 100meg noisy=0
rng ENF XN 100meg noisy=0
rfg EFF VCMFBS 100meg noisy=0
.ends

* sampler alone, P side probed: XP held by vx, and the AC source on the input, the output or XP
.subckt plates VDD LO HI P1 P1B P2 P2B inac=0 outac=0 xac=0
vin IN 0 dc 1.2 ac {inac}
vout OUT 0 dc 1.2 ac {outac}
vx X 0 dc 1.2 ac {xac}
vcm CM 0 1.2
vn N 0 1.2
vrf RF 0 1.8
xs VDD 0 IN N RF CM X N OUT N PA PB PC NA NB NC
+ P1 P1B LO HI P2 P2B P2 P2B LO HI LO HI P2 P2B
+ P1 P1B LO HI LO HI P1 P1B LO HI LO HI
+ LO HI P1 P1B LO HI LO HI P1 P1B LO HI sampler
.ends

* the same in the amplification phase at a gain of four: group A on the output, B and C on VCMO
.subckt plates_four VDD LO HI inac=0 outac=0 xac=0
vin IN 0 dc 1.2 ac {inac}
vout OUT 0 dc 1.2 ac {outac}
vx X 0 dc 1.2 ac {xac}
vcm CM 0 1.2
vn N 0 1.2
vrf RF 0 1.8
xs VDD 0 IN N RF CM X N OUT N PA PB PC NA NB NC
+ LO HI LO HI HI LO LO HI HI LO LO HI HI LO
+ LO HI LO HI LO HI LO HI LO HI LO HI
+ LO HI LO HI LO HI LO HI LO HI LO HI sampler
.ends

* test multiplexer, OUTP gate on, 10 mV across it at three output levels
.subckt muxon VDD LO HI level=1.2
vo OUT 0 {level}
vt TOUT 0 {level - 0.01}
vn N 0 {level}
xm VDD 0 OUT N TOUT HI LO LO HI testmux
.ends
