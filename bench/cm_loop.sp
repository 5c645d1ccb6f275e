anafold cm_loop: common-mode loop gain in each phase, Middlebrook double injection at VCMFB
.include $ROOT/bench/held.inc

vdd VDD 0 {vdd}

* one copy of the stage held in each phase, with its own references
.subckt cmloop VDD P1 P1B P2 P2B
vcmo0 VCMO0 0 1.2
rcmo VCMO0 VCMO 1k
vref0 VREF0 0 1.8
rref VREF0 VREF 1k
vinp INP0 0 1.2
vinn INN0 0 1.2
rinp INP0 INP 200
rinn INN0 INN 200
xs VDD 0 VCMO VREF INP INN OUTP OUTN XP XN XPS XNS VCMFBO VCMFBS P1 P1B P2 P2B stage_held
rxp XP XPS 1m noisy=0
rxn XN XNS 1m noisy=0

* break at the top-source gates: O is the OTA side, S the CMFB side
vbrk VCMFBO VCMFBS dc 0 ac 1
iinj 0 VCMFBO dc 0 ac 0

* DC paths for the floating nodes, filtered by 1 F so they drop out of the AC analysis
ep EP 0 OUTP 0 1
en EN 0 OUTN 0 1
ef EF 0 VOL = 'v(xs.vb) + (v(OUTP) + v(OUTN))/2 - v(VCMO)'
rp EP EPF 1meg noisy=0
rn EN ENF 1meg noisy=0
rf EF EFF 1meg noisy=0
cp EPF 0 1
cn ENF 0 1
cf EFF 0 1
rpg EPF XPS 100meg noisy=0
rng ENF XNS 100meg noisy=0
rfg EFF VCMFBS 100meg noisy=0
.ends

vlo LO 0 0
vhi HI 0 {vdd}
xph1 VDD HI LO LO HI cmloop
xph2 VDD LO HI HI LO cmloop

.control
set num_threads=1
ac dec 20 100k 1g
let tv1 = -v(xph1.vcmfbs)/v(xph1.vcmfbo)
let tv2 = -v(xph2.vcmfbs)/v(xph2.vcmfbo)
alter @v.xph1.vbrk[acmag] = 0
alter @v.xph2.vbrk[acmag] = 0
alter @i.xph1.iinj[acmag] = 1
alter @i.xph2.iinj[acmag] = 1
ac dec 20 100k 1g

* the loop gain of each phase from the two runs
.include $ROOT/bench/loop_gain.inc
let ti1 = i(v.xph1.vbrk)/(1 - i(v.xph1.vbrk))
let ti2 = i(v.xph2.vbrk)/(1 - i(v.xph2.vbrk))
let va1 = ac1.tv1
let va2 = ac1.tv2
let t1 = loopgain(va1, ti1)
let t2 = loopgain(va2, ti2)
let m1 = mag(t1)
let m2 = mag(t2)
let p1 = 180/pi*cph(t1)
let p2 = 180/pi*cph(t2)
meas ac fc1_hz when m1=1
meas ac fc2_hz when m2=1
meas ac ph1_deg find p1 at=fc1_hz
meas ac ph2_deg find p2 at=fc2_hz
let pm_phase1_deg = 180 + ph1_deg
let pm_phase2_deg = 180 + ph2_deg
let pm_deg = pm_phase1_deg
if pm_phase2_deg < pm_phase1_deg
  let pm_deg = pm_phase2_deg
end
print pm_phase1_deg pm_phase2_deg pm_deg
.endc
.end
