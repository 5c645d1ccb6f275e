anafold ota_ac: open-loop differential gain of the OTA with its CMFB, amplification phase
.include $ROOT/bench/held.inc

vdd VDD 0 {vdd}
vcmo VCMO 0 1.2
vref VREF 0 1.8
vinp INP 0 1.2
vinn INN 0 1.2
vp1 P1 0 0
vp1b P1B 0 {vdd}
vp2 P2 0 {vdd}
vp2b P2B 0 0

* The gates take the test signal over nodes that 1 F holds at AC ground. At DC those nodes
* follow the outputs less half the target, so the outputs sit at the target (0 V and the two
* swing ends). Those paths are noiseless and drop out of the AC analysis above a few kHz.
* VCMFB follows VB + VOC - VCMO, the steady state of the dynamic CMFB, at DC and at AC: no
* capacitor holds its servo, so the common-mode loop stays closed at the 1 Hz of the gain
* readings, as the CMFB capacitors keep it closed in the amplification phase, and those
* capacitors take over above a few kHz. With one output near a rail the two halves' output
* resistances differ, and the closed loop lets the weaker half set the differential gain.
* VCMFB takes 100 Mohm rather than more, because switch leakage at 125 C would move it.
.subckt openloop VDD VCMO VREF INP INN P1 P1B P2 P2B OUTP OUTN target=0
xs VDD 0 VCMO VREF INP INN OUTP OUTN XP XN XPS XNS VCMFB VCMFB P1 P1B P2 P2B stage_held
vacp XP XPD dc 0 ac 0.5
vacn XN XND dc 0 ac 0.5 180
ep EP 0 VOL = 'v(OUTP) - target/2'
en EN 0 VOL = 'v(OUTN) + target/2'
ef EF 0 VOL = 'v(xs.vb) + (v(OUTP) + v(OUTN))/2 - v(VCMO)'
rp EP XPD 1meg noisy=0
rn EN XND 1meg noisy=0
rf EF EFF 1meg noisy=0
rfg EFF VCMFB 100meg noisy=0
cxp XPD 0 1
cxn XND 0 1

* the sampler's input nodes sit at VCMO, so Cf loads each output without closing the loop
rxps XPS VCMO 1 noisy=0
rxns XNS VCMO 1 noisy=0
.ends

xmid VDD VCMO VREF INP INN P1 P1B P2 P2B OUTPM OUTNM openloop target=0
xhigh VDD VCMO VREF INP INN P1 P1B P2 P2B OUTPH OUTNH openloop target=1.2
xlow VDD VCMO VREF INP INN P1 P1B P2 P2B OUTPL OUTNL openloop target=-1.2

.control
set num_threads=1
op
print v(OUTPM) v(OUTNM) v(OUTPH) v(OUTNH) v(OUTPL) v(OUTNL)
ac dec 10 1 1g
let am = v(OUTPM) - v(OUTNM)
let ah = v(OUTPH) - v(OUTNH)
let al = v(OUTPL) - v(OUTNL)
meas ac gain_db find vdb(am) at=1
meas ac gain_high_db find vdb(ah) at=1
meas ac gain_low_db find vdb(al) at=1
let gmag = mag(am)
meas ac ugf_hz when gmag=1
.endc
.end
